# ----------------------------------------------------------------------------
# layout_rules.test   The drawn block's own LU.b and wide-metal check
# ----------------------------------------------------------------------------
# Each case of tests/cases/layout is written as GDS and checked by
# layout/layout_rules.py; the test reads its exit status and the line of the
# rule the case is drawn for.

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases layout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base layout-rules-test-[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# Runs the check on one case; returns its exit status and the status word of
# each rule, as a dict.
proc check {name} {
    global python root cases scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $::here boxes_gds.py] [file join $cases $name.txt] $gds
    set status 0
    try {
        set text [exec $python [file join $root layout layout_rules.py] $gds]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    file delete $gds
    set result [dict create status $status]
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(pass|FAIL)\s} $line -> rule word]} {
            dict set result $rule $word
        }
    }
    return $result
}

test layout-1.1 {a clean case passes every rule} -body {
    set r [check clean]
    list [dict get $r status] [lsort -unique [lmap rule [dict keys $r] {
        expr {$rule eq "status" ? [continue] : [dict get $r $rule]}}]]
} -result {0 pass}

test layout-1.2 {N+ 20.5 um from a tie breaks LU.b} -body {
    set r [check lu_b]
    list [dict get $r status] [dict get $r LU.b]
} -result {1 FAIL}

test layout-1.3 {N+ at the centre of a 62 um ring breaks LU.b: the hole is not filled} -body {
    set r [check lu_b_ring]
    list [dict get $r status] [dict get $r LU.b]
} -result {1 FAIL}

test layout-2.1 {0.21 um beside a wide Metal1 line breaks M1.e} -body {
    set r [check m1_e]
    list [dict get $r status] [dict get $r M1.e] [dict get $r M1.f]
} -result {1 FAIL pass}

test layout-2.2 {0.23 um beside a wide Metal2 line breaks M2.e} -body {
    set r [check m2_e]
    list [dict get $r status] [dict get $r M2.e]
} -result {1 FAIL}

test layout-2.3 {0.5 um beside a 12 um Metal5 plate over 11 um breaks M5.f} -body {
    set r [check m5_f]
    list [dict get $r status] [dict get $r M5.f]
} -result {1 FAIL}

test layout-2.4 {4 um beside a 6 um TopMetal2 line over 60 um breaks TM2.bR} -body {
    set r [check tm2_br]
    list [dict get $r status] [dict get $r TM2.bR]
} -result {1 FAIL}

test layout-3.1 {a layout with no Activ can't be checked, and that is no pass} -body {
    set r [check no_activ]
    list [dict get $r status] [dict size $r]
} -result {2 1}

cleanupTests
file delete -force $scratch
