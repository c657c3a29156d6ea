#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise_breakdown.tcl   Output noise of each DDTA block
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide noise_breakdown 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require measure 1.0

namespace eval noise_breakdown {
    variable usage {usage: tclsh tcl/noise_breakdown.tcl --raw FILE --netlist FILE --schematic FILE

Splits the integrated output noise of the noise bench by block. --raw is
the noise2 plot of the run, written by ngspice as an ascii raw file.
--netlist holds subcircuit ddta as simulated (cells.spice of the run) and
--schematic holds it as drawn in the schematic (cells/ddta.spice). A
relative --raw or --netlist is taken from the folder in $SIGNOFF_DIR when
that variable is set, and a relative --schematic from the current folder.
Each simulated device is traced to its schematic device by model and
terminal nets, and devices with every terminal on one net count as
dummies. Prints "name = value" lines in uV. On any error one line goes to
stderr, nothing goes to stdout, and the exit status is 1.}

    variable cell "ddta"

    # DDTA instances of the core
    variable instances {
        a xcore.xddtaa
        b xcore.xddtab
    }

    # Schematic devices of each block. The negative conductance, the lim
    # inverter and the capacitors are left to the rest.
    variable blocks {
        ta {
            xmiset xttl1 xttl2 xtin1 xtin2 xtdg1 xtdg2
            xtld1a xtld1b xtld2a xtld2b xton1a xton1b xton2a xton2b
            xtpma xtpmb xtopa xtopb
        }
        dda {
            xmibias xdtail xdin1 xdin2 xdld1 xdld2 xdpf1 xdpf2
            xdon xdom xdpm xdop
        }
        pseudo {
            xrdp1 xrdp2 xrdn1 xrdn2 xrtp1 xrtp2 xrtn1 xrtn2
            xsdp xsdn xstp xstn
        }
    }

    variable source_vector "onoise_total_rsource"
    variable total_vector  "onoise_total"
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Returns a dict of every vector of a one-point ascii raw file, each with
# the list of its values.
proc noise_breakdown::read_raw {path} {
    set lines [split [measure::read_text $path] \n]
    set header [dict create]
    set index 0
    set count [llength $lines]

    # header
    while {$index < $count} {
        set line [string trim [lindex $lines $index]]
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {$line eq "Binary:"} {
            error "$path: binary raw file, the deck must set filetype=ascii"
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "$path: line $index not understood: \"$line\""
        }
        dict set header $key $value
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: no \"$key\" line before the variables"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        error "$path: flags \"[dict get $header Flags]\", expected real"
    }
    set variables [dict get $header {No. Variables}]
    if {![string is integer -strict $variables] || $variables < 1} {
        error "$path: bad number of variables \"$variables\""
    }
    if {[dict get $header {No. Points}] ne "1"} {
        error "$path: [dict get $header {No. Points}] points, expected the one\
            point of an integrated noise plot"
    }

    # names
    set names {}
    while {[llength $names] < $variables} {
        if {$index >= $count} {
            error "$path: [llength $names] of $variables variables listed"
        }
        set line [string trim [lindex $lines $index]]
        incr index
        if {![regexp {^(\d+)\s+(\S+)(\s+\S+)*$} $line -> number name]
                || $number != [llength $names]} {
            error "$path: line $index not understood as variable\
                [llength $names]: \"$line\""
        }
        # ngspice writes each name as v(NAME), and gives a device's two
        # flicker generators one name, so a name may come twice.
        set name [string tolower $name]
        regexp {^v\((.+)\)$} $name -> name
        lappend names $name
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path: line [expr {$index + 1}] should be \"Values:\""
    }
    incr index

    # values
    set fields [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $fields] != $variables + 1 || [lindex $fields 0] ne "0"} {
        error "$path: expected point 0 and $variables values, found\
            [llength $fields] fields"
    }
    set vectors [dict create]
    foreach name $names field [lrange $fields 1 end] {
        dict lappend vectors $name [measure::Number $field "$path: $name"]
    }
    return $vectors
}

# Returns the value of a vector that must come once.
proc noise_breakdown::Single {vectors name} {
    if {![dict exists $vectors $name]} {
        error "no vector $name in the raw file"
    }
    set values [dict get $vectors $name]
    if {[llength $values] != 1} {
        error "vector $name comes [llength $values] times in the raw file"
    }
    return [lindex $values 0]
}

# Returns the sum of the squares of the generators under one name.
proc noise_breakdown::Square {vectors name} {
    set square 0.0
    foreach value [dict get $vectors $name] {
        set square [expr {$square + $value ** 2}]
    }
    return $square
}

# Returns the devices of one subcircuit as a dict name -> {model nets}.
# Parasitic capacitors are left out, because they make no noise.
proc noise_breakdown::read_subcircuit {path cell} {
    set text [string tolower [measure::read_text $path]]

    # Continuation lines are joined to the line they continue.
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {;.*$|\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path: line $number continues nothing"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } else {
            lappend cards [list $number $line]
        }
    }

    set devices [dict create]
    set inside 0
    set found 0
    foreach card $cards {
        lassign $card number line
        set tokens [regexp -all -inline {\S+} $line]
        set first [lindex $tokens 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $tokens 1] eq $cell} {
                if {$found} {
                    error "$path: subcircuit $cell is defined twice"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -glob -- $first {
            x* {
                set nets {}
                set model ""
                foreach token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    if {$model ne ""} {
                        lappend nets $model
                    }
                    set model $token
                }
                if {$model eq "" || [llength $nets] == 0} {
                    error "$path: line $number not understood: \"$line\""
                }
                if {[dict exists $devices $first]} {
                    error "$path: device $first appears twice in $cell"
                }
                dict set devices $first [list $model $nets]
            }
            c* {
                if {[llength $tokens] != 4} {
                    error "$path: line $number not understood: \"$line\""
                }
            }
            default {
                error "$path: line $number not understood: \"$line\""
            }
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {[dict size $devices] == 0} {
        error "$path: subcircuit $cell has no devices"
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Device map
# ----------------------------------------------------------------------------

# Terminal orders under which a device is the same: a MOS device may be
# drawn with drain and source swapped.
proc noise_breakdown::Orders {model nets} {
    set orders [list $nets]
    if {[regexp {[np]mos$} $model] && [llength $nets] == 4} {
        lassign $nets drain gate source bulk
        lappend orders [list $source $gate $drain $bulk]
    }
    return $orders
}

# Returns a dict simulated device -> schematic device, or "" for a dummy.
# A device that matches several schematic devices (parallel copies) goes to
# its own name when it is one of them, else to the first, and must not
# straddle two groups.
proc noise_breakdown::map_devices {schematic simulated groups} {
    set keys [dict create]
    dict for {name entry} $schematic {
        lassign $entry model nets
        dict lappend keys [list $model $nets] $name
    }

    set map [dict create]
    dict for {name entry} $simulated {
        lassign $entry model nets
        if {[llength [lsort -unique $nets]] == 1} {
            dict set map $name ""
            continue
        }
        set candidates {}
        foreach order [Orders $model $nets] {
            set key [list $model $order]
            if {[dict exists $keys $key]} {
                foreach candidate [dict get $keys $key] {
                    if {$candidate ni $candidates} {
                        lappend candidates $candidate
                    }
                }
            }
        }
        if {[llength $candidates] == 0} {
            error "device $name ($model on [join $nets { }]) matches no schematic device"
        }
        set owners [lsort -unique [lmap candidate $candidates {Group $groups $candidate}]]
        if {[llength $owners] > 1} {
            error "device $name matches [join $candidates {, }], which lie in\
                different blocks"
        }
        if {$name in $candidates} {
            dict set map $name $name
        } else {
            dict set map $name [lindex $candidates 0]
        }
    }
    return $map
}

proc noise_breakdown::Group {groups device} {
    dict for {group members} $groups {
        if {$device in $members} {
            return $group
        }
    }
    return rest
}

# ----------------------------------------------------------------------------
# Breakdown
# ----------------------------------------------------------------------------

# The per-device totals of OSDI devices do not add up to the output total,
# so only the leaves are summed: a vector is left out when others extend
# its name with _GENERATOR. Their squares add up to onoise_total squared.
proc noise_breakdown::Leaves {vectors} {
    set names [lsearch -all -inline -glob [dict keys $vectors] onoise_total*]
    set extended [dict create]
    foreach name $names {
        foreach index [lsearch -all [split $name ""] _] {
            dict set extended [string range $name 0 $index-1] 1
        }
    }
    return [lmap name $names {
        if {[dict exists $extended $name]} continue
        set name
    }]
}

# Returns the figures as {name value} pairs in uV.
proc noise_breakdown::breakdown {vectors schematic simulated} {
    variable instances
    variable blocks
    variable source_vector
    variable total_vector

    set total  [Single $vectors $total_vector]
    set source [Single $vectors $source_vector]
    dict for {group members} $blocks {
        foreach member $members {
            if {![dict exists $schematic $member]} {
                error "block $group names $member, which the schematic lacks"
            }
        }
    }
    set map [map_devices $schematic $simulated $blocks]

    # sums of squares
    set sums [dict create]
    dict for {label path} $instances {
        dict set sums ddta_$label 0.0
        foreach group [dict keys $blocks] {
            dict set sums ${group}_$label 0.0
            dict set sums ${group}_${label}_flicker 0.0
        }
    }
    set listed [expr {$source ** 2}]
    set found [dict create]
    foreach leaf [Leaves $vectors] {
        if {![regexp {^onoise_total_[a-z]\.(.+)$} $leaf -> path]} {
            continue
        }
        dict for {label prefix} $instances {
            if {![string match "$prefix.*" $path]} {
                continue
            }
            set device [lindex [split [string range $path [string length $prefix.] end] .] 0]
            if {![dict exists $map $device]} {
                error "vector $leaf names device $device, which the netlist lacks"
            }
            dict set found $label 1
            set square [Square $vectors $leaf]
            dict set sums ddta_$label [expr {[dict get $sums ddta_$label] + $square}]
            set group [Group $blocks [dict get $map $device]]
            if {$group eq "rest"} {
                continue
            }
            set listed [expr {$listed + $square}]
            dict set sums ${group}_$label [expr {[dict get $sums ${group}_$label] + $square}]
            if {[string match *_flicker $leaf]} {
                dict set sums ${group}_${label}_flicker \
                    [expr {[dict get $sums ${group}_${label}_flicker] + $square}]
            }
        }
    }
    dict for {label prefix} $instances {
        if {![dict exists $found $label]} {
            error "no noise vectors of instance $prefix"
        }
    }

    # figures
    set figures {}
    foreach group [dict keys $blocks] {
        foreach label [dict keys $instances] {
            lappend figures [list noise_${group}_${label}_uv \
                [expr {1e6 * sqrt([dict get $sums ${group}_$label])}]]
            lappend figures [list noise_${group}_${label}_flicker_uv \
                [expr {1e6 * sqrt([dict get $sums ${group}_${label}_flicker])}]]
        }
    }
    foreach label [dict keys $instances] {
        lappend figures [list noise_ddta_${label}_uv \
            [expr {1e6 * sqrt([dict get $sums ddta_$label])}]]
    }
    lappend figures [list noise_source_uv [expr {1e6 * $source}]]
    lappend figures [list noise_rest_uv [expr {1e6 * sqrt(max($total ** 2 - $listed, 0.0))}]]
    return $figures
}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

proc noise_breakdown::RunPath {path} {
    if {[file pathtype $path] eq "relative"
            && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

proc noise_breakdown::main {arguments} {
    variable usage
    variable cell

    if {[lindex $arguments 0] in {help -h -help --help}} {
        return $usage
    }
    set given [dict create]
    foreach {option value} $arguments {
        if {$option ni {--raw --netlist --schematic}} {
            error "unknown option \"$option\""
        }
        if {$value eq ""} {
            error "option $option has no value"
        }
        if {[dict exists $given $option]} {
            error "option $option given twice"
        }
        dict set given $option $value
    }
    foreach option {--raw --netlist --schematic} {
        if {![dict exists $given $option]} {
            error "missing option $option"
        }
    }

    set vectors   [read_raw [RunPath [dict get $given --raw]]]
    set simulated [read_subcircuit [RunPath [dict get $given --netlist]] $cell]
    set schematic [read_subcircuit [dict get $given --schematic] $cell]
    set lines {}
    foreach figure [breakdown $vectors $schematic $simulated] {
        lappend lines [measure::FigureLine {*}$figure]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_breakdown::main $argv} result]} {
        puts stderr "noise_breakdown.tcl: [string map {\n " "} $result]"
        exit 1
    }
    if {[catch {puts stdout $result; flush stdout} message]} {
        puts stderr "noise_breakdown.tcl: [string map {\n " "} $message]"
        exit 1
    }
    exit 0
}
