# ----------------------------------------------------------------------------
# transitions.test   Transition counter for VCD dumps
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set counter [file join [file dirname $here] tcl transitions.tcl]
source $counter
package require transitions 1.0

# Files written at run time go to a private folder outside the checkout.
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base transitions-test-[pid]]
set data    [file join $scratch data]
file delete -force $scratch
file mkdir $data
configure -tmpdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Nets of the dumps: a clock that is also the input pin of a cell below,
# a gated clock, a 4-bit counter, a flag, a parameter, a net inside the
# cell and a net of the testbench outside the scope.
set header {$date today $end
$version Icarus Verilog $end
$timescale TIMESCALE $end
$scope module tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " gclk $end
$var wire 4 # count [3:0] $end
$var reg 1 $ ready $end
$var parameter 32 % WIDTH $end
$scope module u_gate $end
$var wire 1 ! A $end
$var wire 1 & inner $end
$upscope $end
$upscope $end
$var wire 1 ' probe $end
$upscope $end
$enddefinitions $end
}

set initial {0! 0" b0 # 1$ b100 % 0& 0'}

# Writes a dump whose first time is 100 and whose last is 1150 or the
# time of its last event, if later. Each event
# is {time value}, with the time relative to the first, and events at one
# time keep their order.
proc write_dump {name events {timescale 1ns} {first 100}} {
    global data header initial
    set lines [list [string map [list TIMESCALE $timescale] $header]]
    lappend lines "\$comment Show the parameter values. \$end" "\$dumpall" "b100 %" "\$end"
    lappend lines "#$first" "\$dumpvars" {*}$initial "\$end"
    set now $first
    foreach event [lsort -integer -index 0 $events] {
        lassign $event time value
        set time [expr {$first + $time}]
        if {$time != $now} {
            lappend lines "#$time"
            set now $time
        }
        lappend lines $value
    }
    if {$now < $first + 1050} {
        lappend lines "#[expr {$first + 1050}]"
    }
    set path [file join $data $name]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}

# A clock on identifier ! with a change every half period, from half to stop
proc clock_events {half stop} {
    set events {}
    set level 0
    for {set time $half} {$time <= $stop} {incr time $half} {
        set level [expr {1 - $level}]
        lappend events [list $time "$level!"]
    }
    return $events
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc totals {counts} {
    set result {}
    foreach name [lsort -dictionary [dict keys $counts]] {
        lappend result $name [lindex [dict get $counts $name] 1]
    }
    return [join $result " "]
}

proc counts_of {path span {levels one}} {
    totals [transitions::count [transitions::read_vcd $path] tb.dut $span $levels]
}

# Returns {status stdout stderr} of one front-end run.
proc run_counter {args} {
    global counter data
    set error_file [file join $data stderr.txt]
    set chan [open |[list [info nameofexecutable] $counter {*}$args 2> $error_file] r]
    set output [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set chan [open $error_file r]
    set errors [read $chan]
    close $chan
    return [list $status $output $errors]
}

# A failed run must leave one line on stderr and nothing on stdout.
proc counter_fails {args} {
    lassign [run_counter {*}$args] status output errors
    set lines [split [string trimright $errors \n] \n]
    if {$status == 1 && $output eq "" && [llength $lines] == 1} {
        return [list failed [lindex $lines 0]]
    }
    return [list status $status stdout $output stderr $errors]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

set quiet [write_dump quiet.vcd [clock_events 15 1020]]

test count-1.1 {a quiet logic with its clock running} -body {
    counts_of $quiet 1e-6
} -result {clk 66 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 0 ready 0}

test count-1.2 {a pulse counts twice and a lone fall once} -body {
    set path [write_dump pulse.vcd {{200 1\"} {230 0\"} {400 0$}}]
    counts_of $path 1e-6
} -result {clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 2 ready 1}

test count-1.3 {every bit of a vector, short values extended} -body {
    set path [write_dump vector.vcd {{10 {b101 #}} {20 {b110 #}} {30 {bx #}} {40 {b1 #}}}]
    counts_of $path 1e-6
} -result {clk 0 count[0] 4 count[1] 3 count[2] 3 count[3] 2 gclk 0 ready 0}

test count-1.4 {a change at the end of the window counts, a later one not} -body {
    set path [write_dump window.vcd {{1000 1\"} {1001 0\"} {1500 1!}}]
    counts_of $path 1e-6
} -result {clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 1 ready 0}

test count-1.5 {times follow the timescale} -body {
    set path [write_dump scale.vcd {{90 1\"} {110 0\"} {200 1!}} 10ps]
    counts_of $path 1e-9
} -result {clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 1 ready 0}

test count-1.6 {a value listed again is no transition} -body {
    set path [write_dump again.vcd {{10 0\"} {20 {b0000 #}} {30 1$} {40 0\"}}]
    counts_of $path 1e-6
} -result {clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 0 ready 0}

test count-1.7 {all levels name the nets below the scope} -body {
    set path [write_dump levels.vcd {{10 1&} {20 0&} {30 1'}}]
    list [counts_of $path 1e-6 one] [counts_of $path 1e-6 all]
} -result {{clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 0 ready 0} {clk 0 count[0] 0 count[1] 0 count[2] 0 count[3] 0 gclk 0 ready 0 u_gate.A 0 u_gate.inner 2}}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

test front-1.1 {pass with the clock and its pin left out} -body {
    run_counter --vcd $quiet --scope tb.dut --span 1e-6 --clock clk --levels all
} -result [list 0 "result bits = 7
result window_s = 1e-6
result clock_transitions = 66
result transitions = 0
check quiet pass
" ""]

test front-1.2 {fail names every bit that moved} -body {
    set path [write_dump moved.vcd [concat [clock_events 15 1020] {{500 {b10 #}} {600 1&}}]]
    run_counter --vcd $path --scope tb.dut --span 1e-6 --clock clk --levels all
} -result [list 1 "result bits = 7
result window_s = 1e-6
result clock_transitions = 66
result transitions = 2
toggled count\[1\] 1
toggled u_gate.inner 1
check quiet fail
" ""]

test front-1.3 {a clock that never moves fails} -body {
    set path [write_dump stopped.vcd {{1000 {b0 #}}}]
    lindex [run_counter --vcd $path --scope tb.dut --span 1e-6 --clock clk] 0
} -result 1

test front-1.4 {every netlist wire is in the dump} -body {
    set netlist [makeFile "module dut(clk);\n  input clk;\n  wire clk;\n  wire gclk;\n  wire \[3:0\] count;\n  wire ready;\nendmodule\n" good.v]
    lindex [run_counter --vcd $quiet --scope tb.dut --span 1e-6 --clock clk --netlist $netlist] 0
} -result 0

test front-1.5 {a netlist wire missing from the dump} -body {
    set netlist [makeFile "  wire clk;\n  wire _017_;\n  wire \\state\[1\] ;\n" missing.v]
    counter_fails --vcd $quiet --scope tb.dut --span 1e-6 --netlist $netlist
} -result {failed {transitions.tcl: 2 netlist wires are not in the dump, first _017_}}

test front-1.6 {a netlist wire of another width} -body {
    set netlist [makeFile "  wire \[2:0\] count;\n" width.v]
    counter_fails --vcd $quiet --scope tb.dut --span 1e-6 --netlist $netlist
} -result {failed {transitions.tcl: net count has 4 bits in the dump, 3 in the netlist}}

test front-1.7 {a netlist without wires} -body {
    set netlist [makeFile "module dut;\nendmodule\n" empty.v]
    counter_fails --vcd $quiet --scope tb.dut --span 1e-6 --netlist $netlist
} -match glob -result {failed {transitions.tcl: *empty.v: no wire declarations}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

proc garbled {name text} {
    global data
    set path [file join $data $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test input-1.1 {missing file} -body {
    counter_fails --vcd [file join $data no_such.vcd] --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: cannot read *no_such.vcd}}

test input-1.2 {empty file} -body {
    counter_fails --vcd [garbled empty.vcd ""] --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *empty.vcd: file is empty}}

test input-1.3 {header cut short} -body {
    set text [string range [slurp $quiet] 0 200]
    counter_fails --vcd [garbled cut.vcd $text] --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *cut.vcd: *}}

test input-1.4 {no timescale} -body {
    set text [string map {"$timescale 1ns $end" ""} [slurp $quiet]]
    counter_fails --vcd [garbled notime.vcd $text] --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *notime.vcd: no $timescale}}

test input-1.5 {timescale not understood} -body {
    set path [write_dump scale7.vcd {} 7ns]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *scale7.vcd: timescale "7ns" is not understood}}

test input-1.6 {value for an undeclared identifier} -body {
    set path [write_dump undeclared.vcd {{10 1?}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *undeclared.vcd: value for undeclared identifier "?"}}

test input-1.7 {time that is not a number} -body {
    set path [write_dump badtime.vcd {{10 #12a}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *badtime.vcd: time "#12a" is not a whole number}}

test input-1.8 {time going back} -body {
    set path [write_dump back.vcd {{10 #50}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *back.vcd: time goes back from 110 to 50}}

test input-1.9 {dump shorter than the window} -body {
    counter_fails --vcd $quiet --scope tb.dut --span 2e-6
} -result {failed {transitions.tcl: dump ends 1.05e-06 s after its first time, before the 2e-06 s window ends}}

test input-1.10 {scope not in the dump} -body {
    counter_fails --vcd $quiet --scope tb.cal --span 1e-6
} -result {failed {transitions.tcl: no nets in scope tb.cal}}

test input-1.11 {clock not in the scope} -body {
    counter_fails --vcd $quiet --scope tb.dut --span 1e-6 --clock probe
} -result {failed {transitions.tcl: no clock net probe in scope tb.dut}}

test input-1.12 {no $dumpvars block} -body {
    set text [string map {"$dumpvars" "$comment"} [slurp $quiet]]
    counter_fails --vcd [garbled nodump.vcd $text] --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *nodump.vcd: no $dumpvars block}}

test input-1.13 {dump switched off} -body {
    set path [write_dump off.vcd {{10 $dumpoff} {10 x!} {10 $end}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *off.vcd: the dump is switched off at time 110}}

test input-1.14 {value wider than its net} -body {
    set path [write_dump wide.vcd {{10 {b10000 #}}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *wide.vcd: value 10000 is wider than its 4 bits}}

test input-1.15 {value that is not a bit string} -body {
    set path [write_dump digit.vcd {{10 {b102 #}}}]
    counter_fails --vcd $path --scope tb.dut --span 1e-6
} -match glob -result {failed {transitions.tcl: *digit.vcd: value "102" of # is not a bit string}}

test input-1.16 {required option left out} -body {
    lindex [run_counter --vcd $quiet --scope tb.dut] 0
} -result 2

test input-1.17 {span that is not a positive number} -body {
    lrange [run_counter --vcd $quiet --scope tb.dut --span -1e-6] 0 1
} -result {2 {}}

test input-1.18 {unknown level} -body {
    lrange [run_counter --vcd $quiet --scope tb.dut --span 1e-6 --levels some] 0 1
} -result {2 {}}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
