# ----------------------------------------------------------------------------
# gates_bench.test   Figures of the routed logic's kit-cell bench
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases gates]
source [file join [file dirname $here] tcl gates_bench.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_case {name} {
    global cases
    return [gates_bench::read_file [file join $cases $name]]
}

# Waveform as the margin procedure takes it
proc series {times values} {
    return [dict create times $times values $values]
}

proc rounded {values} {
    return [lmap value $values {format %.5g $value}]
}

set spef   [read_case routed.spef]
set report [read_case sta_hold.log]
set data   [gates_bench::read_wrdata [read_case path.dat]]

# A clock edge at 1 ns and a data edge at DATA, with Q read 10 ns on
proc one_edge {data q_after} {
    set times  [list 0 1e-9 [expr {$data - 0.5e-9}] [expr {$data + 0.5e-9}] 11e-9 20e-9]
    set clock  {0 0.7 0.7 0.7 0.7 0.7}
    set moving [list 0 0 0 0.7 0.7 0.7]
    set q      [list 0 0 0 0 $q_after $q_after]
    set times  [linsert $times 1 0.5e-9]
    set clock  [linsert $clock 1 0]
    set moving [linsert $moving 1 0]
    set q      [linsert $q 1 0]
    return [gates_bench::hold_margins [series $times $clock] [series $times $moving] \
        [series $times $q] 100e-9 10e-9 0.7]
}

# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

test spef-1.1 {mapped, escaped and port nets in fF} -body {
    set loads [gates_bench::spef_loads $spef]
    rounded [list [dict get $loads {cal_sync[0]}] [dict get $loads calibrate] [dict get $loads {code[2]}]]
} -result {0.31861 2.4527 2.1092}

test spef-1.2 {capacitance unit of femtofarads} -body {
    set loads [gates_bench::spef_loads [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $spef]]
    rounded [dict get $loads calibrate]
} -result 0.0024527

test spef-2.1 {no nets} -body {
    gates_bench::spef_loads "*C_UNIT 1 PF\n"
} -returnCodes error -result {no *D_NET in the SPEF}

test spef-2.2 {unknown unit} -body {
    gates_bench::spef_loads [string map {"*C_UNIT 1 PF" "*C_UNIT 1 KF"} $spef]
} -returnCodes error -result {unknown capacitance unit '1 KF'}

test spef-2.3 {net before the unit} -body {
    gates_bench::spef_loads [string map {"*C_UNIT 1 PF" ""} $spef]
} -returnCodes error -result {*D_NET before *C_UNIT}

test spef-2.4 {net missing from the name map} -body {
    gates_bench::spef_loads [string map {"*331 calibrate" ""} $spef]
} -returnCodes error -result {net *331 is not in the name map}

test spef-2.5 {capacitance that is not a number} -body {
    gates_bench::spef_loads [string map {"*D_NET *331 0.00245267" "*D_NET *331 0.0024x"} $spef]
} -returnCodes error -result {unreadable capacitance '0.0024x' of net *331}

# ----------------------------------------------------------------------------
# Hold paths
# ----------------------------------------------------------------------------

test paths-1.1 {five worst flop-to-flop hold paths of the fast report} -body {
    lmap path [gates_bench::hold_paths $report 5] {
        list [dict get $path start] [dict get $path end] [dict get $path clock] [dict get $path slack]
    }
} -result {{{cal_sync[0]$_DFF_PN0_} {cal_sync[1]$_DFF_PN0_} gclk 0.1156} {{rst_sync[0]$_DFF_PN0_} {rst_sync[1]$_DFF_PN0_} gclk 0.1161} {{comp_sync[0]$_DFF_PN0_} {comp_sync[1]$_DFF_PN0_} gclk 0.1252} {{gate_sync$_DFF_P_} {gate_open$_DFF_P_} fclk 0.1382} {{comp_sync[1]$_DFF_PN0_} {comp_sync[2]$_DFF_PN0_} gclk 0.1400}}

test paths-1.2 {removal, gating, output and crossing paths left out} -body {
    set ends [lmap path [gates_bench::hold_paths $report 100] {dict get $path end}]
    list [llength $ends] [lsearch -all -inline -glob $ends u_*] [lsearch -all -inline -glob $ends code*] \
        [lsearch -all -inline $ends {gate_sync$_DFF_P_}]
} -result {7 {} {} {}}

test paths-1.3 {one path for each capture flop} -body {
    set twice [string map {{Endpoint: rst_sync[1]$_DFF_PN0_} {Endpoint: cal_sync[1]$_DFF_PN0_}} $report]
    lmap path [gates_bench::hold_paths $twice 2] {dict get $path end}
} -result {{cal_sync[1]$_DFF_PN0_} {comp_sync[1]$_DFF_PN0_}}

test paths-1.4 {max paths left out} -body {
    set max [string map {{Path Type: min} {Path Type: max}} $report]
    gates_bench::hold_paths $max 5
} -returnCodes error -result {no flop-to-flop hold path in the report}

test paths-2.1 {empty report} -body {
    gates_bench::hold_paths "" 5
} -returnCodes error -result {no flop-to-flop hold path in the report}

test paths-2.2 {slack without its path} -body {
    gates_bench::hold_paths "   0.1156   slack (MET)\n" 5
} -returnCodes error -result {slack line without its path}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set cells ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n.subckt sg13g2_and2_1 X A B VDD\n+ VSS\n.ends\n"
set netlist "xcal_sync_1__dff_pn0_ cal_sync_1 clknet_3_6__leaf_gclk cal_sync_0 net100 vdd vss sg13g2_dfrbpq_1\nxu_gclk    gclk clk gate_open vdd vss sg13g2_and2_1\n"

test pins-1.1 {flop pins by the kit's port order} -body {
    gates_bench::instance_pins $netlist $cells [gates_bench::instance_name {cal_sync[1]$_DFF_PN0_}]
} -result {Q cal_sync_1 CLK clknet_3_6__leaf_gclk D cal_sync_0 RESET_B net100 VDD vdd VSS vss}

test pins-1.2 {port list continued on a second line} -body {
    dict get [gates_bench::instance_pins $netlist $cells xu_gclk] B
} -result gate_open

test pins-2.1 {unknown instance} -body {
    gates_bench::instance_pins $netlist $cells xrun
} -returnCodes error -result {no instance xrun in the netlist}

test pins-2.2 {instance of a cell the library lacks} -body {
    gates_bench::instance_pins "xbuf a b vdd vss sg13g2_buf_1\n" $cells xbuf
} -returnCodes error -result {instance xbuf is of unknown cell sg13g2_buf_1}

test pins-2.3 {instance with a node too few} -body {
    gates_bench::instance_pins "xu_gclk gclk clk vdd vss sg13g2_and2_1\n" $cells xu_gclk
} -returnCodes error -result {instance xu_gclk has 4 nodes for 5 pins}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

test wrdata-1.1 {columns by vector name} -body {
    list [lsort [dict keys $data]] [llength [dict get $data time]] [lindex [dict get $data v(q)] end]
} -result {{time v(clk) v(d) v(q)} 12 7.000000000000000e-01}

test wrdata-2.1 {no header} -body {
    gates_bench::read_wrdata " 0 0 0\n"
} -returnCodes error -result {no vector names in the data file}

test wrdata-2.2 {ragged line} -body {
    gates_bench::read_wrdata " time v(a)\n 0 0\n 1\n"
} -returnCodes error -result {line 3 of the data file has 1 values for 2 vectors}

test wrdata-2.3 {value that is not a number} -body {
    gates_bench::read_wrdata " time v(a)\n 0 nan\n"
} -returnCodes error -result {line 2 of the data file holds 'nan'}

test wrdata-2.4 {header alone} -body {
    gates_bench::read_wrdata " time v(a)\n"
} -returnCodes error -result {the data file holds no points}

test crossings-1.1 {rise and fall, interpolated} -body {
    gates_bench::crossings {0 1 2 3 4} {0 0.2 0.6 0.6 0.1} 0.35
} -result {{1.375 rise} {3.5 fall}}

test crossings-1.2 {clock of the case file} -body {
    set edges [gates_bench::crossings [dict get $data time] [dict get $data v(clk)] 0.35]
    list [llength $edges] [rounded [lmap edge $edges {lindex $edge 0}]] \
        [llength [gates_bench::between $edges 0 5e-6 rise]]
} -result {3 {1.0005e-06 2.5e-06 4.0005e-06} 2}

test value-1.1 {interpolated value} -body {
    gates_bench::value_at {0 1 2} {0 0.7 0.7} 0.5
} -result 0.35

test value-2.1 {time after the run} -body {
    gates_bench::value_at {0 1 2} {0 0.7 0.7} 3
} -returnCodes error -result {time 3 lies outside the run}

# ----------------------------------------------------------------------------
# Hold margins
# ----------------------------------------------------------------------------

test margins-1.1 {data 2 ns after the clock of the case file, old data kept} -body {
    set result [gates_bench::hold_margins \
        [series [dict get $data time] [dict get $data v(clk)]] \
        [series [dict get $data time] [dict get $data v(d)]] \
        [series [dict get $data time] [dict get $data v(q)]] 100e-9 1e-6 0.7]
    list [rounded [dict get $result margins]] [dict get $result failures]
} -result {2e-09 0}

test margins-1.2 {data ahead of the clock gives a negative margin} -body {
    set result [one_edge 0.4e-9 0]
    list [rounded [dict get $result margins]] [dict get $result failures]
} -result {-3.5e-10 0}

test margins-1.3 {capture flop taking the new data} -body {
    dict get [one_edge 1.5e-9 0.7] failures
} -result 1

test margins-1.4 {data far from any clock edge left out} -body {
    dict get [one_edge 900e-9 0] margins
} -result {}

# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

test log-1.1 {times echoed by the deck} -body {
    set marks [gates_bench::times [read_case gates.log]]
    list [dict size $marks] [dict get $marks supply] [dict get $marks t_last]
} -result {7 6.500000e-01 3.305176e-04}

test log-1.2 {clean log} -body {
    gates_bench::failure [read_case gates.log]
} -result {}

test log-2.1 {timestep too small voids the run} -body {
    gates_bench::failure "doAnalyses: TRAN:  Timestep too small; time = 0.0002006, timestep = 1.25e-17: trouble with node \"rst\"\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 0.0002006, timestep = 1.25e-17: trouble with node "rst"}

test log-2.2 {error line voids the run} -body {
    gates_bench::failure "Error: measure  t_osc  when(WHEN) : out of interval\n"
} -result {Error: measure  t_osc  when(WHEN) : out of interval}

test log-2.3 {stop behind a progress line and after a singular operating point} -body {
    gates_bench::failure "Warning: singular matrix:  check node xcal.x1.clkpos\nReference value : 7.50000e-05\rdoAnalyses: TRAN:  Timestep too small; time = 7.5015e-05\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 7.5015e-05}

# ----------------------------------------------------------------------------
# Cell netlist with extracted loads and preload by flop name
# ----------------------------------------------------------------------------

set converter [file join [file dirname $here] tools yosys_to_spice.tcl]
set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcell   [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set scratch   [makeDirectory gates_converter]

# Runs the converter on the two-flop case with a loads file, and returns
# the netlist's wire loads and, for each flop, its stored node's level
proc convert {loads values} {
    global converter stdcell scratch cases
    set netlist [file join $scratch tiny.spice]
    set preload [file join $scratch tiny.ic]
    exec tclsh $converter [file join $cases tiny.json] tiny $stdcell $netlist \
        -loads $loads -preload xdut $preload {*}$values
    set wires [regexp -all -inline -line {^cw_\S+\s+\S+\s+vss\s+\S+} [gates_bench::read_file $netlist]]
    set stored [regexp -all -inline {xdut\.(\w+)\.net5\)=\{(\w+)\}} [gates_bench::read_file $preload]]
    return [list [lmap wire $wires {regsub -all {\s+} $wire " "}] \
        [lmap {all flop level} $stored {list $flop $level}]]
}

set loads [file join $cases tiny_loads.txt]

test converter-1.1 {loads by net and by bit in place of the estimate} -body {
    lindex [convert $loads {q=2}] 0
} -result {{cw_clk clk vss 3.5f} {cw_d d vss 1.25f} {cw_q0 q0 vss 2f} {cw_q1 q1 vss 0.5f} {cw_q_n_1 q_n_1 vss 1.75f}}

test converter-1.2 {flop that resets to 1 stores the complement} -body {
    list [lindex [convert $loads {q=2}] 1] [lindex [convert $loads {q=1}] 1]
} -result {{{xq_0__dff_pn0_ 0} {xq_1__dffe_pn1p_ 0}} {{xq_0__dff_pn0_ vdd} {xq_1__dffe_pn1p_ vdd}}}

test converter-2.1 {net without a load} -body {
    set short [makeFile "clk 3.5\nd 1.25\nq\[0\] 2\nq\[1\] 0.5" tiny_short.txt $scratch]
    catch {convert $short {q=2}} message
    string trim $message
} -result {yosys_to_spice.tcl: no load for node q_n_1 in tiny_short.txt}

test converter-2.2 {load for a net the netlist lacks} -body {
    set bogus [makeFile "clk 3.5\nbogus 1" tiny_bogus.txt $scratch]
    catch {convert $bogus {q=2}} message
    string trim $message
} -result {yosys_to_spice.tcl: load for bogus, which is not a net of tiny}

cleanupTests
