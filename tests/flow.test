# ----------------------------------------------------------------------------
# flow.test   Figures read from the OpenROAD flow's reports
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] flow run_flow.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_case {name} {
    global cases
    set chan [open [file join $cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

# One report_checks path in OpenSTA's layout, with its type and slack
proc path {type slack verdict} {
    return [string map [list TYPE $type SLACK $slack VERDICT $verdict] {Startpoint: cal_sync[0]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by gclk)
Endpoint: cal_sync[1]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by gclk)
Path Group: gclk
Path Type: TYPE

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock gclk (rise edge)
   0.6450    0.6450   clock network delay (propagated)
   0.2606    0.9056 v cal_sync[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
             0.9056   data arrival time
-------------------------------------------------------------
             SLACK   slack (VERDICT)

}]
}

set slow_log   [read_case flow_sta_slow.log]
set slow_paths [flow::section $slow_log report_checks electrical]
set route_log  [read_case flow_route.log]
set antenna_log [read_case flow_antennas.log]

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

test slack-1.1 {routed report at the slow corner, nine paths} -body {
    flow::worst_slack $slow_paths
} -result 0.2741

test slack-1.2 {setup worse than hold, max path first} -body {
    flow::worst_slack "[path max -0.5120 VIOLATED][path min 0.3000 MET]"
} -result -0.5120

test slack-1.3 {setup worse than hold, min path first} -body {
    flow::worst_slack "[path min 0.3000 MET][path max -0.5120 VIOLATED]"
} -result -0.5120

test slack-1.4 {hold worse than setup, max path first} -body {
    flow::worst_slack "[path max 2.0000 MET][path min 0.1500 MET]"
} -result 0.1500

test slack-1.5 {hold worse than setup, min path first} -body {
    flow::worst_slack "[path min 0.1500 MET][path max 2.0000 MET]"
} -result 0.1500

test slack-1.6 {negative hold slack keeps its sign} -body {
    flow::worst_slack "[path max 15258.2000 MET][path min -0.0420 VIOLATED]"
} -result -0.0420

test slack-2.1 {empty report} -body {
    flow::worst_slack ""
} -returnCodes error -result {no timing paths in the report}

test slack-2.2 {no paths found} -body {
    flow::worst_slack "No paths found.\n"
} -returnCodes error -result {no timing paths in the report}

test slack-2.3 {max paths only} -body {
    flow::worst_slack "[path max 2.0000 MET][path max 0.5000 MET]"
} -returnCodes error -result {no min path in the report}

test slack-2.4 {slack that is not a number} -body {
    flow::worst_slack "[path max 2.0000 MET][path min 0.15x0 MET]"
} -returnCodes error -result {unreadable slack line '0.15x0   slack (MET)'}

test slack-2.5 {slack whose sign disagrees with its verdict} -body {
    flow::worst_slack "[path max 2.0000 MET][path min -0.1500 MET]"
} -returnCodes error -result {slack -0.1500 disagrees with its verdict MET}

test slack-2.6 {path cut before its slack} -body {
    set cut [path min 0.1500 MET]
    set cut [string range $cut 0 [string first "data arrival" $cut]]
    flow::worst_slack "[path max 2.0000 MET]$cut"
} -returnCodes error -result {2 paths, 2 path types and 1 slacks}

test slack-2.7 {routed report cut in its third path} -body {
    set at [string first "Path Group: fclk" $slow_paths]
    flow::worst_slack [string range $slow_paths 0 $at]
} -returnCodes error -result {3 paths, 2 path types and 2 slacks}

test slack-2.8 {unknown path type} -body {
    flow::worst_slack "[path max 2.0000 MET][path typ 0.1500 MET]"
} -returnCodes error -result {unknown path type 'typ'}

# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

test setup-1.1 {clean check_setup} -body {
    flow::setup_clean $slow_log
} -result 1

test setup-2.1 {check_setup with unconstrained endpoints} -body {
    flow::setup_clean [string map {"== check_setup\n" "== check_setup\nWarning: There are 2 unconstrained endpoints.\n"} $slow_log]
} -returnCodes error -result {check_setup found problems: Warning: There are 2 unconstrained endpoints.}

test setup-2.2 {no check_setup section} -body {
    flow::setup_clean $slow_paths
} -returnCodes error -result {no check_setup section in the report}

test section-1.1 {section ends at its own next marker} -body {
    flow::section "== a\nfirst\n== c\nsecond\n== b\nthird\n" a b
} -result "first\n== c\nsecond\n"

test section-2.1 {missing section} -body {
    flow::section "== check_setup\n" report_checks electrical
} -returnCodes error -result {no report_checks section in the report}

# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

test route-1.1 {routed log, last of four iterations} -body {
    flow::route_violations $route_log
} -result 0

test route-1.2 {violations left after clean iterations} -body {
    flow::route_violations [string map {"violations = 0." "violations = 12."} $route_log]
} -result 12

test route-1.3 {clean first iteration, violations in the last} -body {
    flow::route_violations [string map {"violations = 160." "violations = 0." "violations = 0." "violations = 3."} $route_log]
} -result 3

test route-2.1 {no detailed routing in the log} -body {
    flow::route_violations [string map {DRT-0199 DRT-0000} $route_log]
} -returnCodes error -result {no violation count from detailed routing}

test route-2.2 {unreadable count} -body {
    flow::route_violations [string map {"violations = 0." "violations = some."} $route_log]
} -returnCodes error -result {unreadable violation count 'some'}

test antenna-1.1 {clean check} -body {
    flow::antenna_violations $antenna_log
} -result 0

test antenna-1.2 {net count, not pin count} -body {
    flow::antenna_violations [string map {"0 net" "3 net" "0 pin" "5 pin"} $antenna_log]
} -result 3

test antenna-2.1 {no antenna check} -body {
    flow::antenna_violations [string map {ANT-0002 ANT-0000} $antenna_log]
} -returnCodes error -result {expected one antenna net count, found 0}

test antenna-2.2 {two checks in one log} -body {
    flow::antenna_violations $antenna_log$antenna_log
} -returnCodes error -result {expected one antenna net count, found 2}

test antenna-2.3 {unreadable count} -body {
    flow::antenna_violations [string map {"0 net" "no net"} $antenna_log]
} -returnCodes error -result {unreadable antenna count 'no'}

cleanupTests
