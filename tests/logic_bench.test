# ----------------------------------------------------------------------------
# logic_bench.test   Figures of the logic bench and the reset test
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl logic_bench.tcl]
set cases  [file join $here cases logic_bench]
source $script
package require logic_bench 1.0

# Files written at run time go to a private folder outside the checkout.
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base logic-bench-test-[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spill {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Stand-ins for the compiler and the simulator. The simulator prints
# LOGS/CASE.log for +case=CASE, sleeps for LOGS/CASE.sleep seconds if given,
# and exits with LOGS/CASE.status if given.
set compiler [spill [file join $scratch compile.tcl] {
set index [lsearch -exact $argv -o]
set chan [open [lindex $argv [expr {$index + 1}]] w]
puts $chan image
close $chan
}]

set simulator [spill [file join $scratch simulate.tcl] {
set logs [lindex $argv 0]
regexp {\+case=(\S+)} $argv -> name
set chan [open [file join $logs $name.log] r]
puts -nonewline [read $chan]
close $chan
if {[file exists [file join $logs $name.sleep]]} {
    after [expr {1000 * [string trim [read [open [file join $logs $name.sleep]]]]}]
}
if {[file exists [file join $logs $name.status]]} {
    exit [string trim [read [open [file join $logs $name.status]]]]
}
}]

set params [spill [file join $scratch params.txt] "corner tt\n"]

# Writes a folder of logs, {NAME TEXT ...}, with the passing reset log
# unless one is given.
proc logs {folder entries} {
    global scratch cases
    set path [file join $scratch $folder]
    file mkdir $path
    file copy -force [file join $cases reset.log] [file join $path reset.log]
    foreach {name text} $entries {
        spill [file join $path $name] $text
    }
    return $path
}

proc pass_log {name} {
    return "case $name\nPASS $name\n"
}

proc fail_log {name} {
    return "case $name\n  error at 1.000 ms: code 30\nFAIL $name (1 errors)\n"
}

# Returns {status figures stderr} of one front-end run, where figures are
# the lines that hold an equals sign.
proc run_bench {folder names {extra {}}} {
    global script scratch compiler simulator params cases
    set out [file join $scratch out-$folder]
    set error_file [file join $scratch stderr.txt]
    set command [list [info nameofexecutable] $script --params $params \
        --targets [file join $cases target.inc] --out $out --cases $names \
        --iverilog [list [info nameofexecutable] $compiler] \
        --vvp [list [info nameofexecutable] $simulator [file join $scratch $folder]] {*}$extra]
    set chan [open |[list {*}$command 2> $error_file] r]
    set output [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[string match "*=*" $line]} {
            lappend figures $line
        }
    }
    return [list $status $figures [string trim [slurp $error_file]]]
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

test targets-1.1 {both counts of the include} -body {
    logic_bench::read_targets [file join $cases target.inc]
} -result {134 269}

test targets-1.2 {the order of the lines does not swap them} -body {
    logic_bench::read_targets [file join $cases target_reversed.inc]
} -result {134 269}

test targets-1.3 {a missing count fails} -body {
    logic_bench::read_targets [file join $cases target_no_fine.inc]
} -returnCodes error -match glob -result {*no cal_target_fine}

test targets-1.4 {a count that is not whole fails} -body {
    logic_bench::read_targets [file join $cases target_garbled.inc]
} -returnCodes error -match glob -result {*cal_target is not a positive whole count: "13.4"}

test targets-1.5 {a count given twice fails} -body {
    set path [spill [file join $scratch twice.inc] \
        ".param cal_target = 134\n.param cal_target_fine = 269\n.param cal_target = 135\n"]
    logic_bench::read_targets $path
} -returnCodes error -match glob -result {*cal_target given twice}

test targets-1.6 {a missing file fails} -body {
    logic_bench::read_targets [file join $scratch none.inc]
} -returnCodes error -match glob -result {cannot read *}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

test verdict-1.1 {a passing case} -body {
    logic_bench::verdict [slurp [file join $cases search_typical.log]] search_typical
} -result pass

test verdict-1.2 {a failing case} -body {
    logic_bench::verdict [slurp [file join $cases recalibrate.log]] recalibrate
} -result fail

test verdict-1.3 {a log cut short has no verdict} -body {
    logic_bench::verdict "case search_typical, TARGET 134\n  ready 39.733 ms" search_typical
} -returnCodes error -result {case search_typical has no verdict}

test verdict-1.4 {the verdict of another case fails} -body {
    logic_bench::verdict [slurp [file join $cases recalibrate.log]] search_typical
} -returnCodes error -result {verdict of case recalibrate in the log of search_typical}

test verdict-1.5 {two verdicts fail} -body {
    logic_bench::verdict "PASS recalibrate\nFAIL recalibrate (1 errors)\n" recalibrate
} -returnCodes error -result {case recalibrate has 2 verdicts}

test verdict-1.6 {an empty log has no verdict} -body {
    logic_bench::verdict "" recalibrate
} -returnCodes error -result {case recalibrate has no verdict}

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

test reset-1.1 {a clean reset} -body {
    logic_bench::unknown_outputs [slurp [file join $cases reset.log]]
} -result 0

test reset-1.2 {the count of unknown outputs} -body {
    logic_bench::unknown_outputs [slurp [file join $cases reset_unknown.log]]
} -result 4

test reset-1.3 {a count that disagrees with the verdict fails} -body {
    logic_bench::unknown_outputs "unknown_outputs = 2\nPASS reset\n"
} -returnCodes error -result {reset test says pass with 2 unknown outputs}

test reset-1.4 {a failing verdict with no unknown output fails} -body {
    logic_bench::unknown_outputs "unknown_outputs = 0\nFAIL reset (1 errors)\n"
} -returnCodes error -result {reset test says fail with 0 unknown outputs}

test reset-1.5 {a garbled count fails} -body {
    logic_bench::unknown_outputs "unknown_outputs = -1\nFAIL reset (1 errors)\n"
} -returnCodes error -result {unknown_outputs is not a count: "-1"}

test reset-1.6 {a missing count fails} -body {
    logic_bench::unknown_outputs "PASS reset\n"
} -returnCodes error -result {reset test printed unknown_outputs 0 times}

test reset-1.7 {a count printed twice fails} -body {
    logic_bench::unknown_outputs "unknown_outputs = 0\nunknown_outputs = 0\nPASS reset\n"
} -returnCodes error -result {reset test printed unknown_outputs 2 times}

test reset-1.8 {a count with no verdict fails} -body {
    logic_bench::unknown_outputs "unknown_outputs = 0\n"
} -returnCodes error -result {case reset has no verdict}

# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------

test tally-1.1 {every case passed} -body {
    logic_bench::tally {pass pass pass}
} -result {0 1}

test tally-1.2 {failures in either order} -body {
    list [logic_bench::tally {fail pass pass}] [logic_bench::tally {pass pass fail}]
} -result {{1 1} {1 1}}

test tally-1.3 {two failures count twice} -body {
    logic_bench::tally {fail pass fail}
} -result {2 1}

test tally-1.4 {a crash or a missing verdict fails and leaves the bench incomplete} -body {
    list [logic_bench::tally {pass crash}] [logic_bench::tally {none pass}]
} -result {{1 0} {1 0}}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

test front-1.1 {every case passes} -body {
    logs clean [list one.log [pass_log one] two.log [pass_log two]]
    run_bench clean {one two}
} -result {0 {{failures = 0} {unknown_outputs = 0}} {}}

test front-1.2 {a failed case in either place} -body {
    logs first [list one.log [fail_log one] two.log [pass_log two]]
    logs last [list one.log [pass_log one] two.log [fail_log two]]
    list [run_bench first {one two}] [run_bench last {one two}]
} -result {{0 {{failures = 1} {unknown_outputs = 0}} {}} {0 {{failures = 1} {unknown_outputs = 0}} {}}}

test front-1.3 {unknown outputs are counted} -body {
    logs unknown [list one.log [pass_log one] reset.log [slurp [file join $cases reset_unknown.log]]]
    run_bench unknown one
} -result {0 {{failures = 0} {unknown_outputs = 4}} {}}

test front-1.4 {a crashed case fails the bench} -body {
    logs crash [list one.log "case one\n" one.status 1 two.log [pass_log two]]
    run_bench crash {one two}
} -result {1 {{failures = 1} {unknown_outputs = 0}} {logic_bench.tcl: a run crashed or left no verdict}}

test front-1.5 {a case with no verdict fails the bench} -body {
    logs silent [list one.log "case one\n  ready 39.733 ms after enable\n"]
    run_bench silent one
} -result {1 {{failures = 1} {unknown_outputs = 0}} {logic_bench.tcl: a run crashed or left no verdict}}

test front-1.6 {a garbled reset log leaves no figure and fails the bench} -body {
    logs garbled [list one.log [pass_log one] reset.log "unknown_outputs = many\nPASS reset\n"]
    run_bench garbled one
} -result {1 {{failures = 0}} {logic_bench.tcl: a run crashed or left no verdict}}

test front-1.7 {a case that does not end fails the bench} -body {
    logs hang [list one.log [pass_log one] one.sleep 5]
    run_bench hang one {--limit 1}
} -result {1 {{failures = 1} {unknown_outputs = 0}} {logic_bench.tcl: a run crashed or left no verdict}}

test front-1.8 {a missing parameter file fails before any run} -body {
    global script cases scratch
    set chan [open |[list [info nameofexecutable] $script --params [file join $scratch none.txt] \
        --targets [file join $cases target.inc] --out [file join $scratch out-none] 2>@1] r]
    set output [read $chan]
    list [catch {close $chan}] [string match "*cannot read the parameter file*" $output] \
        [string match "*failures*" $output]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
