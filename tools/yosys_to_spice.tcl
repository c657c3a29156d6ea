#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# yosys_to_spice.tcl   Yosys JSON netlist to a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------

package require json

set usage {usage: yosys_to_spice.tcl NETLIST.json TOP CELLS.spice OUT.spice
       [-loads LOADS.txt] [-preload INSTANCE OUT.ic REGISTER=VALUE ...]}

# Estimated wire load: a fixed part and a part for every pin on the net
set wire_base_ff 2.0
set wire_pin_ff  1.0

# Storage nodes of the kit flip-flop, holding Q and its complement
set flop_cell    sg13g2_dfrbpq_1
set flop_true    {net5}
set flop_false   {net1 net2}

# Kit cells that hold state, of which only the flop above can be preloaded
set state_cells  {^sg13g2_(s?df|dl[hl]|s?lgcp|sighold)}

# Flop instance names left by Yosys's own mapping, as in ORFS's netlists
# (cal_sync[0]$_DFF_PN0_), with the register, its bit and the reset value
set flop_name    {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?\$_(?:S?DFFE?|DFFSRE?)_[PN](?:[PN]([01]))?[PN]?_$}

proc fail {message} {
    puts stderr "yosys_to_spice.tcl: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc node_name {name} {
    return [string tolower [string map {[ _ ] "" . _ $ _ \\ "" / _ : _} $name]]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] < 4} {
    puts stderr $usage
    exit 2
}
lassign $argv json_file top cell_file out_file
set loads_file       ""
set preload_instance ""
set preload_file     ""
set preload_values   [dict create]
set options [lrange $argv 4 end]
if {[lindex $options 0] eq "-loads"} {
    if {[llength $options] < 2} {
        puts stderr $usage
        exit 2
    }
    set loads_file [lindex $options 1]
    set options [lrange $options 2 end]
}
if {[llength $options] > 0} {
    if {[lindex $options 0] ne "-preload" || [llength $options] < 3} {
        puts stderr $usage
        exit 2
    }
    lassign [lrange $options 1 2] preload_instance preload_file
    foreach pair [lrange $options 3 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\d+)$} $pair -> register value]} {
            fail "preload value $pair is not REGISTER=NUMBER"
        }
        dict set preload_values $register $value
    }
}

# ----------------------------------------------------------------------------
# Kit cell port order
# ----------------------------------------------------------------------------

set cell_ports [dict create]
set cell_text  [string map [list "\n+" " "] [read_text $cell_file]]
foreach line [split $cell_text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set cell_ports [string tolower $cell] [regexp -all -inline {\S+} $ports]
    }
}
if {[dict size $cell_ports] == 0} {
    fail "no .subckt in $cell_file"
}

# ----------------------------------------------------------------------------
# Module
# ----------------------------------------------------------------------------

set design [json::json2dict [read_text $json_file]]
if {![dict exists $design modules $top]} {
    fail "no module $top in $json_file"
}
set module [dict get $design modules $top]

# Node of each bit: ports first, then public nets, then numbered
set nodes      [dict create 0 vss 1 vdd]
set used_names [dict create vss 1 vdd 1]
set pins       {}

dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        set name [node_name $port]
        if {[llength $bits] > 1} { append name $index }
        if {[dict exists $nodes $bit]} {
            fail "port $name shares a net with [dict get $nodes $bit]"
        }
        dict set nodes $bit $name
        dict set used_names $name 1
        lappend pins $name
        incr index
    }
}
lappend pins vdd vss

# Every public name of a bit, as register and index, for the preload
set registers [dict create]
set widths    [dict create]
dict for {net info} [dict get $module netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    dict set widths [node_name $net] [llength $bits]
    set index 0
    foreach bit $bits {
        dict lappend registers $bit [list [node_name $net] $index]
        set name [node_name $net]
        if {[llength $bits] > 1} { append name _$index }
        incr index
        if {[dict exists $nodes $bit] || [dict exists $used_names $name]} continue
        dict set nodes $bit $name
        dict set used_names $name 1
    }
}

proc bit_node {bit} {
    global nodes used_names
    if {$bit in {x z}} {
        fail "undriven or unknown bit in the netlist"
    }
    if {![dict exists $nodes $bit]} {
        set name n$bit
        while {[dict exists $used_names $name]} { append name _ }
        dict set nodes $bit $name
        dict set used_names $name 1
    }
    return [dict get $nodes $bit]
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

set lines    {}
set count    0
set spare    0
set pins_on  [dict create]
set flops    {}
set inverted [dict create]

foreach {cell info} [dict get $module cells] {
    set type [string tolower [dict get $info type]]
    if {![dict exists $cell_ports $type]} {
        fail "cell $type is not in $cell_file"
    }
    set connections [dict get $info connections]
    set directions  [dict get $info port_directions]

    # Kit pins in SPICE order, supplies on the rails, unused outputs open
    set terminals {}
    foreach pin [dict get $cell_ports $type] {
        switch -- [string toupper $pin] {
            VDD { lappend terminals vdd; continue }
            VSS { lappend terminals vss; continue }
        }
        if {[dict exists $connections $pin]} {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                fail "pin $pin of $cell is not one bit"
            }
            set node [bit_node [lindex $bits 0]]
            dict incr pins_on $node
            lappend terminals $node
        } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "input"} {
            fail "input $pin of $cell is open"
        } else {
            lappend terminals open[incr spare]
        }
    }

    incr count
    if {[dict get $info hide_name]} {
        set instance x$count
    } else {
        set instance x[node_name $cell]
    }
    lappend lines [format "%-10s %s %s" $instance [join $terminals] $type]

    # Flip-flops and inverters, kept for the preload
    if {$preload_file ne "" && $type ne $flop_cell && [regexp $state_cells $type]} {
        fail "cell $cell ($type) holds state that the preload cannot set"
    }
    if {$type eq $flop_cell} {
        set name [expr {[dict get $info hide_name] ? "" : $cell}]
        lappend flops [list $instance [lindex [dict get $connections Q] 0] $name]
    } elseif {$type eq "sg13g2_inv_1" && [dict exists $connections Y]} {
        dict set inverted [lindex [dict get $connections A] 0] \
            [lindex [dict get $connections Y] 0]
    }
}

# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------

# Lines of NET and capacitance in fF, where NET is a net of the netlist or
# one bit of it (code[0]). Every net with a pin then needs a line.
set loads [dict create]
if {$loads_file ne ""} {
    set netnames [dict get $module netnames]
    foreach line [split [read_text $loads_file] \n] {
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> net value]
                || ![string is double -strict $value] || $value < 0} {
            fail "unreadable load line '[string trim $line]' in [file tail $loads_file]"
        }
        if {[dict exists $netnames $net] && [llength [dict get $netnames $net bits]] == 1} {
            set bit [lindex [dict get $netnames $net bits] 0]
        } elseif {[regexp {^(.*)\[(\d+)\]$} $net -> base index] && [dict exists $netnames $base]
                && $index < [llength [dict get $netnames $base bits]]} {
            set bit [lindex [dict get $netnames $base bits] $index]
        } else {
            fail "load for $net, which is not a net of $top"
        }
        if {$bit in {0 1 x z}} continue
        dict set loads [bit_node $bit] $value
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set rule [string repeat - 76]
set channel [open $out_file w]
puts $channel "* $rule"
puts $channel "* [file tail $out_file]   Generated, do not edit"
puts $channel "* $rule"
puts $channel "* Written by tools/yosys_to_spice.tcl from [file tail $json_file], the"
puts $channel "* Yosys netlist of $top, with [file tail $cell_file] ($count instances)."
puts $channel ""
set header ".subckt $top"
foreach pin $pins {
    if {[string length "$header $pin"] > 78} {
        puts $channel $header
        set header "+"
    }
    append header " $pin"
}
puts $channel $header
puts $channel ""
foreach line $lines { puts $channel $line }

puts $channel ""
puts $channel "* $rule"
if {$loads_file eq ""} {
    puts $channel "* Estimated wire loads"
} else {
    puts $channel "* Wire loads from [file tail $loads_file]"
}
puts $channel "* $rule"
foreach node [lsort -dictionary [dict keys $pins_on]] {
    if {$node in {vdd vss}} continue
    if {$loads_file eq ""} {
        set load [expr {$wire_base_ff + $wire_pin_ff * [dict get $pins_on $node]}]
    } elseif {[dict exists $loads $node]} {
        set load [dict get $loads $node]
    } else {
        fail "no load for node $node in [file tail $loads_file]"
    }
    puts $channel [format "%-24s %-18s vss  %gf" cw_$node $node $load]
}
puts $channel ""
puts $channel ".ends $top"
close $channel

# ----------------------------------------------------------------------------
# Preload
# ----------------------------------------------------------------------------

if {$preload_file eq ""} {
    exit 0
}

# A flop whose Q has no public name stores the complement of the register
# bit on the inverter behind it, as Yosys maps a set flop.
set used [dict create]
set ic_lines {}
foreach flop $flops {
    lassign $flop instance bit name
    set polarity 1

    # A flop named by Yosys's mapping gives its register bit by name. One
    # that resets to 1 was mapped to a reset-to-0 flop between inverters,
    # so it stores the complement.
    if {[regexp $flop_name $name -> register index reset]} {
        if {$index eq ""} {
            set index 0
        }
        set level 0
        if {[dict exists $preload_values $register]} {
            dict set used $register $index 1
            set level [expr {([dict get $preload_values $register] >> $index) & 1}]
        }
        if {![dict exists $widths $register] || [dict get $widths $register] <= $index} {
            dict set widths $register [expr {$index + 1}]
        }
        set stored [expr {$reset eq "1" ? !$level : $level}]
        lappend ic_lines [list $instance $stored $register\[$index\]]
        continue
    }

    if {![dict exists $registers $bit]} {
        if {![dict exists $inverted $bit] || ![dict exists $registers [dict get $inverted $bit]]} {
            fail "flop $instance drives no named register"
        }
        set bit [dict get $inverted $bit]
        set polarity 0
    }
    set level ""
    foreach alias [dict get $registers $bit] {
        lassign $alias register index
        if {[dict exists $preload_values $register]} {
            dict set used $register $index 1
            set value [expr {([dict get $preload_values $register] >> $index) & 1}]
            if {$level ne "" && $level != $value} {
                fail "preload values disagree on bit $index of $register"
            }
            set level $value
        }
    }
    if {$level eq ""} {
        set level 0
    }
    set stored [expr {$level == $polarity}]
    set names [lsort [lmap alias [dict get $registers $bit] {join $alias _}]]
    lappend ic_lines [list $instance $stored [join $names " "]]
}
# Every bit set in a value must belong to a flop of that register.
dict for {register value} $preload_values {
    if {![dict exists $widths $register]} {
        fail "no register $register to preload"
    }
    set width [dict get $widths $register]
    if {$value >= (1 << $width)} {
        fail "preload value $value does not fit the $width bits of $register"
    }
    for {set index 0} {$index < $width} {incr index} {
        if {(($value >> $index) & 1) && ![dict exists $used $register $index]} {
            fail "bit $index of $register is not held by a flop"
        }
    }
}

set channel [open $preload_file w]
puts $channel "* $rule"
puts $channel "* [file tail $preload_file]   Generated, do not edit"
puts $channel "* $rule"
puts $channel "* Written by tools/yosys_to_spice.tcl: storage nodes of every flop of"
puts $channel "* $preload_instance ($top) for [join [lmap {key value} $preload_values {list $key=$value}] { }],"
puts $channel "* other registers 0. Levels are in units of the supply parameter vdd."
puts $channel ""
foreach line $ic_lines {
    lassign $line instance stored names
    set path $preload_instance.$instance
    set terms {}
    foreach node $flop_true {
        lappend terms "v($path.$node)=\{[expr {$stored ? "vdd" : "0"}]\}"
    }
    foreach node $flop_false {
        lappend terms "v($path.$node)=\{[expr {$stored ? "0" : "vdd"}]\}"
    }
    puts $channel "* $names"
    puts $channel ".ic [join $terms { }]"
}
close $channel
