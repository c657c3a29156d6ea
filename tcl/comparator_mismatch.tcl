#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# comparator_mismatch.tcl   Trip points and edges of the comparator's seeds
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide comparator_mismatch 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require measure 1.0

namespace eval comparator_mismatch {
    variable usage {usage: tclsh tcl/comparator_mismatch.tcl --corner CORNER LOG ...

Summarises the comparator bench (char/comparator_tb.sp) run once for each
mismatch seed. Each LOG is the output of one run, named
comparator_mismatch_SEED.log, whose "result NAME = VALUE" lines hold the
figures. Prints a line for each seed with its trip points about the
reference and its edge counts, then a line with the offset's mean and
sigma over the seeds, the lowest and highest trip point, and the number of
seeds with a missing figure or a wrong edge count. The exit status is 1
when that number is not 0 or on any error, which goes to stderr as one
line.}

    # Each figure read from a log, with the edge count that its input
    # must give, or "" for a trip point.
    variable figures {
        hys_up           ""
        hys_down         ""
        edges_up_300mv   2
        edges_down_300mv 2
        edges_up_drift   20
        edges_down_drift 20
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Returns the seed of a log from its file name.
proc comparator_mismatch::seed {path} {
    if {![regexp {^comparator_mismatch_([0-9]+)\.log$} [file tail $path] -> seed]} {
        error "$path: not named comparator_mismatch_SEED.log"
    }
    return [measure::Count $seed "seed of $path"]
}

# Returns a dict of the figures of one log that the summary reads. A result
# line that is not "result NAME = VALUE", a figure of the summary that is not
# a number, or one given twice, is an error; a figure that is missing is
# left out of the dict.
proc comparator_mismatch::read_log {path} {
    variable figures
    set values [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {![regexp {^result\M} $line]} {
            continue
        }
        if {![regexp {^result\s+(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "$path: unreadable line \"$line\""
        }
        if {![dict exists $figures $name]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name given twice"
        }
        dict set values $name [measure::Number $value "$name in $path"]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# Returns the line of one seed and whether that seed is bad.
proc comparator_mismatch::SeedLine {seed values} {
    variable figures
    set bad 0
    set text {}
    dict for {name count} $figures {
        if {![dict exists $values $name]} {
            set bad 1
            dict set text $name "missing"
        } elseif {$count eq ""} {
            dict set text $name [format %+.2f [expr {1000.0 * [dict get $values $name]}]]
        } else {
            set value [dict get $values $name]
            if {$value != $count} {
                set bad 1
            }
            dict set text $name [format %g $value]
        }
    }
    set line [format "seed %d: trip %s mV / %s mV, edges %s/%s at 300 mV, %s/%s on the drift" \
        $seed [dict get $text hys_up] [dict get $text hys_down] \
        [dict get $text edges_up_300mv] [dict get $text edges_down_300mv] \
        [dict get $text edges_up_drift] [dict get $text edges_down_drift]]
    if {$bad} {
        append line " (a figure missing or an edge count wrong)"
    }
    return [list $line $bad]
}

# Returns the summary lines and the number of bad seeds for a list of
# {seed values} pairs. The offset of a seed is the mid-point of its two
# trip points; a seed without both is left out of the offset and the
# trip range.
proc comparator_mismatch::summary {corner runs} {
    if {[llength $runs] == 0} {
        error "no logs given"
    }
    set lines {}
    set bad 0
    set offsets {}
    set ups {}
    set downs {}
    foreach run $runs {
        lassign $run seed values
        lassign [SeedLine $seed $values] line seed_bad
        lappend lines $line
        incr bad $seed_bad
        if {[dict exists $values hys_up] && [dict exists $values hys_down]} {
            set up   [expr {1000.0 * [dict get $values hys_up]}]
            set down [expr {1000.0 * [dict get $values hys_down]}]
            lappend ups $up
            lappend downs $down
            lappend offsets [expr {($up + $down) / 2.0}]
        }
    }
    set n [llength $offsets]
    if {$n == 0} {
        lappend lines [format "%d seeds at %s: no seed gave both trip points, %d with a missing figure or a wrong edge count" \
            [llength $runs] $corner $bad]
        return [list [join $lines \n] $bad]
    }
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / $n)}]
    lappend lines [format "%d seeds at %s: offset mean %.2f mV, sigma %.2f mV, trips from %+.2f mV to %+.2f mV, %d with a missing figure or a wrong edge count" \
        [llength $runs] $corner $mean $sigma [tcl::mathfunc::min {*}$downs] \
        [tcl::mathfunc::max {*}$ups] $bad]
    return [list [join $lines \n] $bad]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc comparator_mismatch::main {arguments} {
    variable usage
    if {[lindex $arguments 0] ne "--corner" || [llength $arguments] < 3} {
        error $usage
    }
    set corner [lindex $arguments 1]
    if {$corner eq "" || [string match -* $corner]} {
        error "option --corner has no value"
    }
    set runs {}
    set seen [dict create]
    foreach path [lrange $arguments 2 end] {
        set seed [seed $path]
        if {[dict exists $seen $seed]} {
            error "seed $seed given twice"
        }
        dict set seen $seed 1
        lappend runs [list $seed [read_log $path]]
    }
    return [summary $corner $runs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comparator_mismatch::main $argv} result]} {
        puts stderr "comparator_mismatch.tcl: [string map {\n " "} $result]"
        exit 1
    }
    lassign $result text bad
    if {[catch {puts stdout $text; flush stdout} message]} {
        puts stderr "comparator_mismatch.tcl: [string map {\n " "} $message]"
        exit 1
    }
    exit [expr {$bad > 0}]
}
