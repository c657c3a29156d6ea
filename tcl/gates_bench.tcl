#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gates_bench.tcl   Routed calibration logic on kit cells in ngspice
# ----------------------------------------------------------------------------

namespace eval gates_bench {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Register-to-register hold paths taken from the flow's report
    variable path_count 5

    # A data edge belongs to the clock edge it follows by less than this
    variable window_s 100e-9

    variable stdcell_lib sg13g2_stdcell_typ_1p20V_25C.lib
}

proc gates_bench::read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc gates_bench::write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

# Total capacitance of every net in fF, coupling included, by the net's
# name in the netlist. SPEF escapes brackets and dollar signs with a
# backslash and may name nets through its name map.
proc gates_bench::spef_loads {text} {
    variable number
    set scale ""
    set names [dict create]
    set loads [dict create]
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            set factor [dict create FF 1.0 PF 1e3 NF 1e6 UF 1e9]
            if {![dict exists $factor [string toupper $unit]] || ![string is double -strict $value]} {
                error "unknown capacitance unit '$value $unit'"
            }
            set scale [expr {$value * [dict get $factor [string toupper $unit]]}]
        } elseif {$line eq "*NAME_MAP"} {
            set section names
        } elseif {[regexp {^\*(PORTS|POWER_NETS|GROUND_NETS)} $line]} {
            set section ""
        } elseif {$section eq "names" && [regexp {^(\*\d+)\s+(\S+)$} $line -> key name]} {
            dict set names $key [string map {\\ ""} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> net total]} {
            set section ""
            if {$scale eq ""} {
                error "*D_NET before *C_UNIT"
            }
            if {![regexp "^$number\$" $total]} {
                error "unreadable capacitance '$total' of net $net"
            }
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            } elseif {[string match {\*[0-9]*} $net]} {
                error "net $net is not in the name map"
            } else {
                set net [string map {\\ ""} $net]
            }
            dict set loads $net [expr {$total * $scale}]
        }
    }
    if {[dict size $loads] == 0} {
        error "no *D_NET in the SPEF"
    }
    return $loads
}

# ----------------------------------------------------------------------------
# Hold paths
# ----------------------------------------------------------------------------

# Flop-to-flop hold checks of an OpenSTA report_checks listing, worst
# first, one for each capture flop, at most COUNT. Each is a dict of
# start, end, clock and slack.
proc gates_bench::hold_paths {text count} {
    variable number
    set paths {}
    set path {}
    set pending ""
    foreach line [split $text \n] {
        if {$pending ne ""} {
            dict set path $pending "[dict get $path $pending] [string trim $line]"
            set pending ""
        }
        if {[regexp {^\s*Startpoint:\s*(\S+)(.*)$} $line -> name rest]} {
            set path [dict create start $name start_kind [string trim $rest]]
            if {[string trim $rest] eq ""} {
                set pending start_kind
            }
        } elseif {[regexp {^\s*Endpoint:\s*(\S+)(.*)$} $line -> name rest]} {
            dict set path end $name
            dict set path end_kind [string trim $rest]
            if {[string trim $rest] eq ""} {
                set pending end_kind
            }
        } elseif {[regexp {^\s*Path Type:\s*(\S+)} $line -> type]} {
            dict set path type $type
        } elseif {[regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)" $line -> slack]} {
            if {![dict exists $path end] || ![dict exists $path type]} {
                error "slack line without its path"
            }
            set flop {^\(rising edge-triggered flip-flop clocked by (\S+)\)$}
            if {[dict get $path type] eq "min"
                    && [regexp $flop [string trim [dict get $path start_kind]] -> launch]
                    && [regexp $flop [string trim [dict get $path end_kind]] -> capture]
                    && $launch eq $capture} {
                lappend paths [dict create start [dict get $path start] end [dict get $path end] \
                    clock $capture slack $slack]
            }
            set path {}
        }
    }
    set picked {}
    set ends {}
    foreach path [lsort -real -index 7 $paths] {
        if {[dict get $path end] in $ends} continue
        lappend ends [dict get $path end]
        lappend picked $path
        if {[llength $picked] == $count} break
    }
    if {[llength $picked] == 0} {
        error "no flop-to-flop hold path in the report"
    }
    return $picked
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Node of each pin of an instance of the cell netlist, by the kit's port
# order
proc gates_bench::instance_pins {netlist cells instance} {
    set ports [dict create]
    foreach line [split [string map [list "\n+" " "] $cells] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell names]} {
            dict set ports [string tolower $cell] [regexp -all -inline {\S+} $names]
        }
    }
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $instance} continue
        set cell [string tolower [lindex $words end]]
        if {![dict exists $ports $cell]} {
            error "instance $instance is of unknown cell $cell"
        }
        set names [dict get $ports $cell]
        set nodes [lrange $words 1 end-1]
        if {[llength $names] != [llength $nodes]} {
            error "instance $instance has [llength $nodes] nodes for [llength $names] pins"
        }
        set pins [dict create]
        foreach name $names node $nodes {
            dict set pins [string toupper $name] $node
        }
        return $pins
    }
    error "no instance $instance in the netlist"
}

# Instance name that tools/yosys_to_spice.tcl gives a named cell
proc gates_bench::instance_name {cell} {
    return x[string tolower [string map {[ _ ] "" . _ $ _ \\ "" / _ : _} $cell]]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict of vector name and list of values
proc gates_bench::read_wrdata {text} {
    variable number
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "no vector names in the data file"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "line $row of the data file has [llength $values] values for [llength $names] vectors"
        }
        foreach name $names value $values {
            if {![regexp "^$number\$" $value]} {
                error "line $row of the data file holds '$value'"
            }
            dict lappend columns $name $value
        }
    }
    if {$row < 2} {
        error "the data file holds no points"
    }
    return $columns
}

# Crossings of LEVEL as a list of time and direction (rise or fall),
# interpolated between points
proc gates_bench::crossings {times values level} {
    set result {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below_before [expr {$previous_value < $level}]
        set below_now    [expr {$value < $level}]
        if {$below_before != $below_now} {
            set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time)
                / ($value - $previous_value)}]
            lappend result [list $at [expr {$below_now ? "fall" : "rise"}]]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Crossings that lie in [FROM, TO], of one direction or of both (any)
proc gates_bench::between {crossings from to {direction any}} {
    set result {}
    foreach crossing $crossings {
        lassign $crossing at sense
        if {$at >= $from && $at <= $to && ($direction eq "any" || $direction eq $sense)} {
            lappend result $crossing
        }
    }
    return $result
}

# Value at a time, interpolated
proc gates_bench::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Hold margins of one path: for every crossing of the capture flop's D
# within WINDOW of a rising crossing of its clock pin, the data arrival
# less the clock arrival. The capture flop must keep the old data, so its
# Q read SETTLE after that clock edge counts a failure when it equals the
# new data. Returns a dict of margins and failures.
proc gates_bench::hold_margins {clock data output window settle supply} {
    set times [dict get $clock times]
    set edges [crossings $times [dict get $clock values] [expr {$supply / 2}]]
    set margins  {}
    set failures 0
    foreach crossing [crossings $times [dict get $data values] [expr {$supply / 2}]] {
        lassign $crossing at sense
        set nearest ""
        foreach edge [between $edges [expr {$at - $window}] [expr {$at + $window}] rise] {
            set edge_at [lindex $edge 0]
            if {$nearest eq "" || abs($at - $edge_at) < abs($at - $nearest)} {
                set nearest $edge_at
            }
        }
        if {$nearest eq ""} continue
        lappend margins [expr {$at - $nearest}]
        set level [value_at $times [dict get $output values] [expr {$nearest + $settle}]]
        if {($sense eq "rise") == ($level > $supply / 2)} {
            incr failures
        }
    }
    return [dict create margins $margins failures $failures]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# First line of an ngspice log that voids the run, or "". A singular matrix
# in the operating point is resolved by gmin stepping, so it alone does not.
proc gates_bench::failure {text} {
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp -nocase {timestep too small|aborted|no convergence|^\s*error} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Lines "time NAME = VALUE" that the deck echoes, as a dict
proc gates_bench::times {text} {
    variable number
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp "^time\\s+(\\w+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# CPU seconds of the finished children of this process, from the user and
# system ticks of /proc/self/stat
proc gates_bench::children_cpu {} {
    set stat [read_file /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+1 end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc gates_bench::run {command log} {
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "[lindex $command 0] failed, see $log: $message"
    }
}

proc gates_bench::main {} {
    variable path_count
    variable window_s
    variable stdcell_lib

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set root    [pwd]
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set flow    [file join $root build flow]
    set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set verilog [file join $flow wakeband_cal_routed.v]
    set spef    [file join $flow wakeband_cal_routed.spef]
    set report  [file join $flow flow_sta_fast.log]
    foreach path [list $verilog $spef $report] {
        if {![file exists $path]} {
            error "$path is missing, run make flow"
        }
    }
    foreach path [list $verilog $spef] {
        if {[file mtime $path] < [file mtime [file join $root rtl wakeband_cal.sv]]} {
            error "$path is older than the RTL, run make flow"
        }
    }
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    # Routed netlist with extracted wire loads and the preload
    set json [file join $folder routed.json]
    run [list yosys -q -p "read_liberty -lib [file join $stdcell lib $stdcell_lib];\
        read_verilog $verilog; hierarchy -check -top wakeband_cal; write_json $json"] \
        [file join $folder yosys.log]
    set loads [spef_loads [read_file $spef]]
    set lines {}
    dict for {net load} $loads {
        lappend lines "$net $load"
    }
    write_file [file join $folder loads.txt] "[join $lines \n]\n"
    set cells   [file join $stdcell spice sg13g2_stdcell.spice]
    set netlist [file join $folder wakeband_cal_routed.spice]
    set preload [file join $folder wakeband_cal_routed.ic]
    run [list tclsh [file join $root tools yosys_to_spice.tcl] $json wakeband_cal $cells $netlist \
        -loads [file join $folder loads.txt] \
        -preload xcal $preload state=7 found=1 ready=1 code=37 rst_sync=3] \
        [file join $folder yosys_to_spice.log]

    # The deck connects xcal by position
    set netlist_text [read_file $netlist]
    set ports {calibrate clamp clk comp comp_en enable kick osc ready rst
        code0 code1 code2 code3 code4 code5 vdd vss}
    if {![regexp {\.subckt\s+wakeband_cal\s+([^\n]*(?:\n\+[^\n]*)*)} $netlist_text -> header]
            || [join [regexp -all -inline {[^\s+]+} $header]] ne [join $ports]} {
        error "the routed netlist's ports differ from the deck's"
    }

    # Hold paths and the nodes of their flops
    set cells_text [read_file $cells]
    set text [read_file $report]
    if {![regexp {== hold_paths\n(.*)$} $text -> section]} {
        error "no hold_paths section in $report"
    }
    set paths {}
    foreach path [hold_paths $section $path_count] {
        set capture [instance_pins $netlist_text $cells_text [instance_name [dict get $path end]]]
        dict set path clock_node [dict get $capture CLK]
        dict set path data_node  [dict get $capture D]
        dict set path q_node     [dict get $capture Q]
        lappend paths $path
    }
    set gate [instance_pins $netlist_text $cells_text xu_gclk]

    # Saved vectors, ports by their outer net
    set outputs {code0 code1 code2 code3 code4 code5 rst clamp osc kick comp_en ready}
    set vectors [concat {clk enable calibrate comp} $outputs]
    foreach node {gclk fclk} {
        lappend vectors xcal.$node
    }
    set probe [dict create]
    foreach node [concat [dict get $gate A] [dict get $gate B] \
            [lmap path $paths {list [dict get $path clock_node] [dict get $path data_node] \
            [dict get $path q_node]}]] {
        foreach single $node {
            set vector [expr {$single in $ports ? $single : "xcal.$single"}]
            dict set probe $single $vector
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    set saves [join [lmap vector $vectors {format "v(%s)" $vector}]]

    # Simulation
    set deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) \
        @STDCELL@ $cells @NETLIST@ $netlist @PRELOAD@ $preload @SAVES@ $saves] \
        [read_file [file join $root benches gates.sp]]]
    write_file [file join $folder gates.sp] $deck
    set log [file join $folder gates.log]
    set cpu_before [children_cpu]
    # ngspice writes its data into the working folder. A stopped transient
    # also makes it exit non-zero, and the log says why.
    cd $folder
    set status [catch {exec ngspice -b gates.sp > $log 2>@1} message]
    cd $root
    set cpu [expr {[children_cpu] - $cpu_before}]
    set log_text [read_file $log]
    set line [failure $log_text]
    if {$line ne ""} {
        partial [file join $folder gates.dat] $paths $probe $log_text $cpu
        error "ngspice: $line"
    }
    if {$status} {
        error "ngspice failed, see $log: $message"
    }
    set marks [times $log_text]
    foreach name {supply t_cal t_off t_quiet t_last t_stop tclk} {
        if {![dict exists $marks $name]} {
            error "the deck printed no $name"
        }
    }
    dict with marks {}
    set data [read_wrdata [read_file [file join $folder gates.dat]]]
    set time [dict get $data time]
    set half [expr {$supply / 2}]
    foreach vector $vectors {
        if {![dict exists $data v($vector)]} {
            error "no vector $vector in the data file"
        }
        dict set wave $vector [crossings $time [dict get $data v($vector)] $half]
    }
    analyse $data $wave $marks $outputs $paths $probe [dict get $gate A] [dict get $gate B] $cpu
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Hold margins of every path whose data moved before a run stopped, printed
# as notes and not as figures, since a stopped run judges nothing
proc gates_bench::partial {path paths probe log_text cpu} {
    variable window_s
    set marks [times $log_text]
    if {![file exists $path] || ![dict exists $marks supply] || ![dict exists $marks tclk]} {
        return
    }
    if {[catch {read_wrdata [read_file $path]} data]} {
        return
    }
    set time [dict get $data time]
    puts "partial: run stopped at [format %.3f [expr {[lindex $time end] * 1e6}]] us after [format %.1f $cpu] s"
    foreach path $paths {
        set series {}
        foreach key {clock_node data_node q_node} {
            lappend series [dict create times $time \
                values [dict get $data v([dict get $probe [dict get $path $key]])]]
        }
        if {[catch {hold_margins {*}$series $window_s $window_s [dict get $marks supply]} result]} {
            continue
        }
        set margins [dict get $result margins]
        if {[llength $margins] == 0} continue
        puts [format "partial: %s to %s, %d edges, least margin %.4f ns, %d captures" \
            [dict get $path start] [dict get $path end] [llength $margins] \
            [expr {[tcl::mathfunc::min {*}$margins] * 1e9}] [dict get $result failures]]
    }
}

proc gates_bench::analyse {data wave marks outputs paths probe gate_clock gate_enable cpu} {
    variable window_s
    dict with marks {}
    set time [dict get $data time]
    set low  [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set figures {}

    # Clock gate shut with clk running, and clk stopped
    set clk_shut [llength [between [dict get $wave clk] 0 $t_cal rise]]
    set clk_stopped [llength [between [dict get $wave clk] [expr {$t_last + 1e-6}] $t_stop]]
    set woken [llength [between [dict get $wave xcal.gclk] $t_cal $t_off rise]]
    if {$clk_shut < 2 || $clk_stopped != 0 || $woken < 4} {
        error "the sequence did not run: $clk_shut clk edges with the gate shut,\
            $clk_stopped after the stop, $woken gclk edges after calibrate"
    }
    set shut 0
    set stopped 0
    foreach vector {xcal.gclk xcal.fclk} {
        incr shut    [llength [between [dict get $wave $vector] 0 $t_cal]]
        incr stopped [llength [between [dict get $wave $vector] [expr {$t_last + 1e-6}] $t_stop]]
    }
    lappend figures clk_edges_shut $clk_shut gclk_edges_woken $woken \
        gated_edges_shut $shut gated_edges_stopped $stopped gated_clock_edges [expr {$shut + $stopped}]

    # Reset from enable low
    set reset [dict create code0 0 code1 1 code2 0 code3 1 code4 1 code5 0 \
        rst 1 clamp 1 osc 0 kick 0 comp_en 0 ready 0]
    set falls [between [dict get $wave enable] [expr {$t_off - 1e-6}] [expr {$t_off + 1e-6}] fall]
    if {[llength $falls] != 1} {
        error "enable fell [llength $falls] times at t_off"
    }
    set t_enable [lindex $falls 0 0]
    set before [expr {$t_off - 2e-6}]
    set during [expr {$t_off + 20e-6}]
    set wrong 0
    set moved 0
    set settled $t_enable
    foreach output $outputs {
        set values [dict get $data v($output)]
        set level [value_at $time $values $during]
        set target [expr {[dict get $reset $output] ? $high : $low}]
        if {[dict get $reset $output] ? $level < $high : $level > $low} {
            incr wrong
        }
        if {([value_at $time $values $before] > $supply / 2) != ($level > $supply / 2)} {
            incr moved
        }
        foreach crossing [crossings $time $values $target] {
            set at [lindex $crossing 0]
            if {$at > $t_enable && $at < $during && $at > $settled} {
                set settled $at
            }
        }
    }
    if {$moved < 11} {
        error "only $moved outputs were away from their reset level before enable fell"
    }
    lappend figures reset_moved $moved reset_wrong $wrong \
        reset_ns [format %.3f [expr {($settled - $t_enable) * 1e9}]]

    # Levels between the rails
    set midrail 0
    foreach at [list [expr {$t_cal - 5e-6}] $before $during [expr {$t_stop - 1e-6}]] {
        foreach vector [concat $outputs xcal.gclk xcal.fclk] {
            set level [value_at $time [dict get $data v($vector)] $at]
            if {$level > $low && $level < $high} {
                incr midrail
            }
        }
    }
    lappend figures midrail_levels $midrail

    # Hold paths
    set worst ""
    set edges 0
    set failures 0
    foreach path $paths {
        set series {}
        foreach key {clock_node data_node q_node} {
            set vector [dict get $probe [dict get $path $key]]
            lappend series [dict create times $time values [dict get $data v($vector)]]
        }
        set result [hold_margins {*}$series $window_s $window_s $supply]
        set margins [dict get $result margins]
        set name [string trim [regsub -all {[^a-z0-9]+} [lindex [split [dict get $path end] $] 0] _] _]
        if {[llength $margins] == 0} {
            error "the sequence never moved the data of [dict get $path start] to [dict get $path end]"
        }
        set least [tcl::mathfunc::min {*}$margins]
        lappend figures hold_${name}_ns [format %.4f [expr {$least * 1e9}]]
        if {$worst eq "" || $least < $worst} {
            set worst $least
        }
        incr edges [llength $margins]
        incr failures [dict get $result failures]
    }
    lappend figures hold_margin_ns [format %.4f [expr {$worst * 1e9}]] \
        hold_edges $edges hold_failures $failures

    # Clock gate enable against the clk fall at the AND gate
    set clock_crossings [dict get $wave [dict get $probe $gate_clock]]
    set gating ""
    foreach crossing [dict get $wave [dict get $probe $gate_enable]] {
        set at [lindex $crossing 0]
        set fall ""
        foreach edge [between $clock_crossings [expr {$at - $tclk}] $at fall] {
            set fall [lindex $edge 0]
        }
        set rise [between $clock_crossings [expr {$fall eq "" ? $at : $fall}] $at rise]
        if {$fall eq "" || [llength $rise] > 0} {
            error "gate_open moved at [format %.3e $at] s while clk was high"
        }
        set margin [expr {$at - $fall}]
        if {$gating eq "" || $margin < $gating} {
            set gating $margin
        }
    }
    if {$gating eq ""} {
        error "gate_open never moved"
    }
    lappend figures gating_margin_ns [format %.4f [expr {$gating * 1e9}]] \
        cpu_s [format %.1f $cpu]

    foreach {name value} $figures {
        puts "$name = $value"
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gates_bench::main} message]} {
        puts stderr "gates_bench.tcl: $message"
        exit 1
    }
}
