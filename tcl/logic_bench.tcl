#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_bench.tcl   Logic bench and reset test around the model
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide logic_bench 1.0

namespace eval logic_bench {
    variable usage {usage: tclsh tcl/logic_bench.tcl --params FILE --targets FILE --out DIR
       [--cases "NAME ..."] [--iverilog COMMAND] [--vvp COMMAND] [--limit SECONDS]}

    variable cases {
        search_typical search_as_given search_17pct_slow search_17pct_fast
        search_20pct_slow search_20pct_fast search_below_range search_above_range
        threshold_coarse_kept threshold_coarse_cleared threshold_fine_kept
        threshold_fine_cleared recalibrate wake_phases calibrate_during_search
        calibrate_high_at_enable calibrate_low_at_enable clock_stuck_low
        clock_stuck_high clock_stops dead_oscillator enable_low enable_low_at_start
    }

    variable sources {model/wakeband_model.sv tests/logic/model_tb.sv rtl/wakeband_cal.sv}
    variable include tests/logic
    variable top     wakeband_model_tb
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc logic_bench::ReadText {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Target counts from the include that mk/logic.mk writes
proc logic_bench::read_targets {path} {
    set found [dict create]
    foreach line [split [ReadText $path] \n] {
        if {![regexp {^\s*\.param\s+(cal_target|cal_target_fine)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path: $name given twice"
        }
        if {![string is digit -strict $value] || $value == 0} {
            error "$path: $name is not a positive whole count: \"$value\""
        }
        dict set found $name [scan $value %d]
    }
    foreach name {cal_target cal_target_fine} {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    return [list [dict get $found cal_target] [dict get $found cal_target_fine]]
}

# The one verdict line of a case, pass or fail
proc logic_bench::verdict {text name} {
    set verdicts {}
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL) (\S+)} $line -> word case]} {
            if {$case ne $name} {
                error "verdict of case $case in the log of $name"
            }
            lappend verdicts [string tolower $word]
        }
    }
    if {[llength $verdicts] == 0} {
        error "case $name has no verdict"
    }
    if {[llength $verdicts] > 1} {
        error "case $name has [llength $verdicts] verdicts"
    }
    return [lindex $verdicts 0]
}

# The count of the reset test, which must agree with its verdict
proc logic_bench::unknown_outputs {text} {
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^unknown_outputs\s*=\s*(.*?)\s*$} $line -> value]} {
            if {![string is digit -strict $value]} {
                error "unknown_outputs is not a count: \"$value\""
            }
            lappend counts [scan $value %d]
        }
    }
    if {[llength $counts] != 1} {
        error "reset test printed unknown_outputs [llength $counts] times"
    }
    set count [lindex $counts 0]
    set word [verdict $text reset]
    if {($word eq "pass") != ($count == 0)} {
        error "reset test says $word with $count unknown outputs"
    }
    return $count
}

# Failures over the outcomes of the cases (pass, fail, crash or none). A
# case that crashed or gave no verdict counts as failed and leaves the bench
# incomplete.
proc logic_bench::tally {outcomes} {
    set failures 0
    set complete 1
    foreach outcome $outcomes {
        switch -exact -- $outcome {
            pass    {}
            fail    {incr failures}
            default {incr failures; set complete 0}
        }
    }
    return [list $failures $complete]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs a command with its output in a log, and returns its exit status,
# 124 for a time-out as timeout(1) gives it.
proc logic_bench::Run {command log limit} {
    set status 0
    if {[catch {exec timeout $limit {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set channel [open $log a]
            puts $channel $message
            close $channel
            set status -1
        }
    }
    return $status
}

# One case, as pass, fail, crash or none, with the reason
proc logic_bench::run_case {vvp image params name log limit} {
    set status [Run [list {*}$vvp -n $image +wakeband_params=$params +case=$name] $log $limit]
    if {$status == 124} {
        return [list crash "no end within $limit s"]
    }
    if {$status != 0} {
        return [list crash "exit status $status"]
    }
    if {[catch {verdict [ReadText $log] $name} word]} {
        return [list none $word]
    }
    return [list $word ""]
}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

proc logic_bench::Fail {message {status 1}} {
    puts stderr "logic_bench.tcl: $message"
    exit $status
}

proc logic_bench::main {arguments} {
    variable usage
    variable cases
    variable sources
    variable include
    variable top
    global env

    set options [dict create --cases $cases --iverilog iverilog --vvp vvp --limit 300]
    if {[llength $arguments] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $arguments {
        if {$option ni {--params --targets --out --cases --iverilog --vvp --limit}} {
            puts stderr $usage
            exit 2
        }
        dict set options $option $value
    }
    foreach option {--params --targets --out} {
        if {![dict exists $options $option]} {
            puts stderr $usage
            exit 2
        }
    }
    set params [file normalize [dict get $options --params]]
    set out    [dict get $options --out]
    set limit  [dict get $options --limit]
    set vvp    [dict get $options --vvp]
    if {![string is digit -strict $limit] || $limit == 0} {
        Fail "limit must be a whole number of seconds: \"$limit\"" 2
    }
    if {![file isfile $params] || ![file readable $params]} {
        Fail "cannot read the parameter file $params"
    }
    if {[catch {read_targets [dict get $options --targets]} targets]} {
        Fail $targets
    }
    lassign $targets target target_fine
    set start [clock seconds]

    # Image
    set pdk   [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    file mkdir [file join $out cases]
    set image [file join $out model_tb.vvp]
    file delete $image
    set command [list {*}[dict get $options --iverilog] -g2012 -I $include -s $top \
        -P $top.TARGET=$target -P $top.TARGET_FINE=$target_fine -o $image {*}$sources \
        -l [file join $cells sg13g2_stdcell.v] -l [file join $cells sg13g2_udp.v]]
    set log [file join $out model_tb.log]
    if {[Run $command $log $limit] != 0 || ![file isfile $image]} {
        Fail "compilation failed, see $log"
    }
    puts "logic bench: TARGET $target, TARGET_FINE $target_fine, parameters $params"

    # Cases
    set outcomes {}
    foreach name [dict get $options --cases] {
        set log [file join $out cases $name.log]
        lassign [run_case $vvp $image $params $name $log $limit] outcome reason
        lappend outcomes $outcome
        if {$reason eq ""} {
            puts "case $name: $outcome"
        } else {
            puts "case $name: $outcome ($reason, see $log)"
        }
    }
    lassign [tally $outcomes] failures complete

    # Reset test
    set log [file join $out cases reset.log]
    lassign [run_case $vvp $image $params reset $log $limit] outcome reason
    set unknown ""
    if {$outcome in {pass fail}} {
        if {[catch {unknown_outputs [ReadText $log]} unknown]} {
            set reason $unknown
            set unknown ""
        }
    }
    if {$unknown eq ""} {
        puts "reset test: not read ($reason, see $log)"
    } else {
        puts "reset test: $outcome"
    }

    puts "failures = $failures"
    if {$unknown ne ""} {
        puts "unknown_outputs = $unknown"
    }
    puts "[llength $outcomes] cases and the reset test in [expr {[clock seconds] - $start}] s"
    if {!$complete || $unknown eq ""} {
        Fail "a run crashed or left no verdict"
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic_bench::main $argv
}
