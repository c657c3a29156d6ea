#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_flow.tcl   Calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

namespace eval flow {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

# Worst slack of an OpenSTA report_checks listing, over its max and min
# paths. Every path must end in a slack line whose sign agrees with its
# verdict, and both path types must be present.
proc flow::worst_slack {text} {
    variable number
    set starts 0
    set types  {}
    set slacks {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Startpoint:} $line]} {
            incr starts
        } elseif {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> type]} {
            if {$type ni {min max}} {
                error "unknown path type '$type'"
            }
            lappend types $type
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line -> verdict]} {
            if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*$" $line -> value]} {
                error "unreadable slack line '[string trim $line]'"
            }
            if {($verdict eq "MET") != ($value >= 0)} {
                error "slack $value disagrees with its verdict $verdict"
            }
            lappend slacks $value
        }
    }
    if {$starts == 0} {
        error "no timing paths in the report"
    }
    if {[llength $types] != $starts || [llength $slacks] != $starts} {
        error "$starts paths, [llength $types] path types and [llength $slacks] slacks"
    }
    foreach type {max min} {
        if {$type ni $types} {
            error "no $type path in the report"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Violations left by the last detailed_route run of the route log
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)} $text]
    if {[llength $counts] == 0} {
        error "no violation count from detailed routing"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is digit -strict $count]} {
        error "unreadable violation count '$count'"
    }
    return $count
}

# Nets that break the antenna rules, from check_antennas
proc flow::antenna_violations {text} {
    set counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.} $text]
    if {[llength $counts] != 2} {
        error "expected one antenna net count, found [expr {[llength $counts] / 2}]"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "unreadable antenna count '$count'"
    }
    return $count
}

# check_setup prints nothing when every path is constrained
proc flow::setup_clean {text} {
    if {![regexp {== check_setup\n(.*?)== report_checks} $text -> section]} {
        error "no check_setup section in the report"
    }
    if {[string trim $section] ne ""} {
        error "check_setup found problems: [string trim $section]"
    }
    return 1
}

# Text between two section markers of an OpenROAD log
proc flow::section {text first next} {
    if {![regexp "== $first\n(.*?)(?:== $next|\$)" $text -> body]} {
        error "no $first section in the report"
    }
    return $body
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

proc flow::read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Runs a command with its output in a log, and fails with the log's tail.
proc flow::step {name log args} {
    puts "flow: $name"
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [read_file $log]] \n] end-20 end]
        error "$name failed, see $log\n[join $tail \n]"
    }
}

proc flow::main {} {
    global env

    if {![file exists rtl/wakeband_cal.sv]} {
        error "run from the project root"
    }
    if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not point to OpenROAD-flow-scripts"
    }

    # Under sign-off the flow works in the bench's own folder, so that the
    # build of make flow, which the gate-level bench reads, is left alone.
    set root    [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }
    set config  [file join $root flow config.mk]
    set sdc     [file join $root flow wakeband_cal.sdc]
    set results [file join $work results ihp-sg13g2 wakeband_cal base]
    set logs    [file join $work logs ihp-sg13g2 wakeband_cal base]
    set libs    [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set runs    [expr {[info exists env(SIGNOFF_DIR)] ? [file normalize $env(SIGNOFF_DIR)] : $work}]

    # Fresh run folder
    foreach folder {results logs objects reports} {
        file delete -force [file join $work $folder]
    }
    foreach name {wakeband_cal_routed.v wakeband_cal_routed.odb wakeband_cal_routed.spef} {
        file delete -force [file join $work $name]
    }
    file mkdir $work $runs

    step "count targets" [file join $runs flow_targets.log] \
        make --no-print-directory build/logic/target.inc

    # ORFS writes the totCap file of its extraction into its working folder.
    step "ORFS synthesis to final" [file join $runs flow_orfs.log] \
        make --no-print-directory -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish

    foreach name {6_final.v 6_final.odb 6_final.spef} {
        if {![file exists [file join $results $name]]} {
            error "ORFS left no $name"
        }
    }
    file copy -force [file join $results 6_final.v]    [file join $work wakeband_cal_routed.v]
    file copy -force [file join $results 6_final.odb]  [file join $work wakeband_cal_routed.odb]
    file copy -force [file join $results 6_final.spef] [file join $work wakeband_cal_routed.spef]

    # Timing at each Liberty corner
    set env(FLOW_ODB)  [file join $work wakeband_cal_routed.odb]
    set env(FLOW_SPEF) [file join $work wakeband_cal_routed.spef]
    set env(FLOW_SDC)  $sdc
    set figures {}
    foreach {corner lib} {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } {
        set env(FLOW_LIBERTY) [file join $libs $lib]
        set log [file join $runs flow_sta_$corner.log]
        step "timing at $corner" $log openroad -no_init -no_splash -threads 2 -exit \
            [file join $root flow corner_sta.tcl]
        set text [read_file $log]
        setup_clean $text
        lappend figures slack_${corner}_ns [worst_slack [section $text report_checks electrical]]
    }

    # Routing and antenna violations
    set log [file join $runs flow_antennas.log]
    step "antenna check" $log openroad -no_init -no_splash -threads 2 -exit \
        [file join $root flow antennas.tcl]
    set drc      [route_violations [read_file [file join $logs 5_2_route.log]]]
    set antennas [antenna_violations [read_file $log]]
    lappend figures violations [expr {$drc + $antennas}]

    puts "flow: $drc routing and $antennas antenna violations"
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "run_flow.tcl: $message"
        exit 1
    }
}
