# ----------------------------------------------------------------------------
# comparator_mismatch.test   Summary of the comparator's mismatch seeds
# ----------------------------------------------------------------------------
# The logs are in tests/cases/comparator_mismatch, written for these tests:
# seeds 1 and 2 are whole and right, seed 3 has a wrong edge count, seed 4
# lacks a trip point, and seeds 5 to 9 hold a figure that is not a number,
# a figure given twice, a value with a unit, a bare result line and nothing.

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set tool  [file join $root tcl comparator_mismatch.tcl]
set cases [file join $here cases comparator_mismatch]
source $tool
package require comparator_mismatch 1.0

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base comparator-mismatch-test-[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc log {seed} {
    return [file join $::cases comparator_mismatch_$seed.log]
}

# Runs the script as a command and returns its exit status, stdout and
# stderr.
proc run {args} {
    set out [file join $::scratch out.txt]
    set err [file join $::scratch err.txt]
    set status [catch {exec [info nameofexecutable] $::tool {*}$args > $out 2> $err}]
    set chan [open $out r]; set stdout [string trim [read $chan]]; close $chan
    set chan [open $err r]; set stderr [string trim [read $chan]]; close $chan
    return [list $status $stdout $stderr]
}

test read-good {a whole log gives its six figures and skips the rest} -body {
    comparator_mismatch::read_log [log 1]
} -result {hys_up 0.003 hys_down -0.002 edges_up_300mv 2.0 edges_down_300mv 2.0 edges_up_drift 20.0 edges_down_drift 20.0}

test read-missing {a missing trip point is left out} -body {
    dict exists [comparator_mismatch::read_log [log 4]] hys_down
} -result 0

test read-not-number {a figure that is not a number is an error} -body {
    comparator_mismatch::read_log [log 5]
} -returnCodes error -match glob -result {*hys_down*not a finite number*}

test read-twice {a figure given twice is an error} -body {
    comparator_mismatch::read_log [log 6]
} -returnCodes error -match glob -result {*hys_up given twice}

test read-unit {a value followed by a unit is an unreadable line} -body {
    comparator_mismatch::read_log [log 7]
} -returnCodes error -match glob -result {*unreadable line*}

test read-bare {a bare result line is an unreadable line} -body {
    comparator_mismatch::read_log [log 8]
} -returnCodes error -match glob -result {*unreadable line*}

test read-empty {an empty log is an error} -body {
    comparator_mismatch::read_log [log 9]
} -returnCodes error -match glob -result {*empty*}

test seed-name {a log not named for its seed is an error} -body {
    comparator_mismatch::seed [file join $cases seed_one.log]
} -returnCodes error -match glob -result {*not named comparator_mismatch_SEED.log}

test summary-good {two right seeds: offset mean and sigma, trip range, none bad} -body {
    lassign [comparator_mismatch::summary tt [list \
        [list 1 [comparator_mismatch::read_log [log 1]]] \
        [list 2 [comparator_mismatch::read_log [log 2]]]]] text bad
    list $bad [lindex [split $text \n] end]
} -result {0 {2 seeds at tt: offset mean -0.50 mV, sigma 1.00 mV, trips from -4.00 mV to +3.00 mV, 0 with a missing figure or a wrong edge count}}

test summary-order {the summary does not depend on the order of the seeds} -body {
    set a [comparator_mismatch::summary tt [list \
        [list 1 [comparator_mismatch::read_log [log 1]]] \
        [list 2 [comparator_mismatch::read_log [log 2]]]]]
    set b [comparator_mismatch::summary tt [list \
        [list 2 [comparator_mismatch::read_log [log 2]]] \
        [list 1 [comparator_mismatch::read_log [log 1]]]]]
    expr {[lindex [split [lindex $a 0] \n] end] eq [lindex [split [lindex $b 0] \n] end]}
} -result 1

test summary-edges {a wrong edge count makes its seed bad} -body {
    lassign [comparator_mismatch::summary tt [list \
        [list 1 [comparator_mismatch::read_log [log 1]]] \
        [list 3 [comparator_mismatch::read_log [log 3]]]]] text bad
    list $bad [lindex [split $text \n] 1]
} -result {1 {seed 3: trip +2.00 mV / -2.00 mV, edges 2/2 at 300 mV, 19/20 on the drift (a figure missing or an edge count wrong)}}

test summary-missing {a missing trip point makes its seed bad and leaves it out of the offset} -body {
    lassign [comparator_mismatch::summary tt [list \
        [list 1 [comparator_mismatch::read_log [log 1]]] \
        [list 4 [comparator_mismatch::read_log [log 4]]]]] text bad
    list $bad [lindex [split $text \n] end]
} -result {1 {2 seeds at tt: offset mean 0.50 mV, sigma 0.00 mV, trips from -2.00 mV to +3.00 mV, 1 with a missing figure or a wrong edge count}}

test summary-none {no logs is an error} -body {
    comparator_mismatch::summary tt {}
} -returnCodes error -result {no logs given}

test command-good {the command exits 0 and prints a line a seed and the summary} -body {
    lassign [run --corner ss_cold [log 1] [log 2]] status stdout stderr
    list $status [llength [split $stdout \n]] $stderr
} -result {0 3 {}}

test command-bad-seed {the command exits 1 when a seed is bad, after printing the summary} -body {
    lassign [run --corner ss_cold [log 1] [log 3]] status stdout stderr
    list $status [string match "*1 with a missing figure or a wrong edge count" $stdout]
} -result {1 1}

test command-garbled {a garbled log fails with one line on stderr and nothing on stdout} -body {
    lassign [run --corner ss_cold [log 1] [log 5]] status stdout stderr
    list $status $stdout [llength [split $stderr \n]]
} -result {1 {} 1}

test command-twice {the same seed given twice is an error} -body {
    lassign [run --corner ss_cold [log 1] [log 1]] status stdout stderr
    list $status $stderr
} -result {1 {comparator_mismatch.tcl: seed 1 given twice}}

test command-usage {no corner is a usage error} -body {
    lassign [run [log 1]] status stdout stderr
    list $status [string match "comparator_mismatch.tcl: usage:*" $stderr]
} -result {1 1}

file delete -force $scratch
cleanupTests
