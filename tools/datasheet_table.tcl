#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet_table.tcl   Results table with sources, from a sign-off run
# ----------------------------------------------------------------------------

namespace eval table {
    variable usage {usage: tclsh tools/datasheet_table.tcl --run DIR --config FILE
       --date YYYY-MM-DD [--into FILE]...}

    # Source of each bench's figures. The DDTA is simulated extracted from
    # its layout wherever a bench holds it, the other cells as schematics.
    variable sources {
        ac       {extracted DDTA, other cells schematic}
        noise    {extracted DDTA, other cells schematic}
        thd      {extracted DDTA, other cells schematic}
        dr       {extracted DDTA, other cells schematic}
        power    {extracted DDTA, other cells schematic, logic as kit cells}
        osc      {extracted DDTA, other cells schematic}
        channel  {extracted DDTA, other cells schematic, logic RTL}
        startup  {extracted DDTA, other cells schematic}
        released {extracted DDTA, other cells schematic}
        hold     {extracted DDTA, other cells schematic}
        loop     {extracted DDTA}
        mode     {schematic}
        logic    {model, with the logic RTL}
        flow     {routed logic, kit Liberty}
        gates    {routed logic as kit cells}
    }

    # The model bench mixes both kinds of figure.
    variable figure_sources {
        model.f0_hz     {extracted DDTA, other cells schematic, code of the model's search}
        model.agree_pct {model against extracted DDTA}
        model.cal_ms    {model}
    }

    variable columns {Row Limit Worst Unit Where Least Greatest Status}
}

proc table::Fail {message} {
    return -code error $message
}

proc table::Read {path} {
    if {[catch {open $path r} channel]} {
        Fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Rows of a configuration and of the files it includes, as about -> figure.
proc table::spec_rows {path} {
    set rows {}
    set text [Read $path]
    if {[regexp -line {^\s*include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [spec_rows [file join [file dirname [file dirname $path]] $included]]
    }
    set blocks [lrange [regexp -all -inline -indices -line {^\s*\[\[[a-z]+\]\]\s*$} $text] 0 end]
    set starts [lmap block $blocks {lindex $block 0}]
    lappend starts [string length $text]
    for {set i 0} {$i < [llength $blocks]} {incr i} {
        set block [string range $text [lindex $starts $i] [expr {[lindex $starts $i+1] - 1}]]
        if {![regexp {^\s*\[\[spec\]\]} $block]} {
            continue
        }
        foreach key {name figure about} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                Fail "$path: a \[\[spec\]\] row has no $key"
            }
            set $key $value
        }
        if {[dict exists $rows $about] && [dict get $rows $about] ne $figure} {
            Fail "$path: rows with the same about '$about' judge different figures"
        }
        dict set rows $about $figure
    }
    if {![dict size $rows]} {
        Fail "$path: no \[\[spec\]\] row"
    }
    return $rows
}

proc table::source {figure} {
    variable sources
    variable figure_sources
    if {[dict exists $figure_sources $figure]} {
        return [dict get $figure_sources $figure]
    }
    set bench [lindex [split $figure .] 0]
    if {![dict exists $sources $bench]} {
        Fail "no source is known for bench $bench (figure $figure)"
    }
    return [dict get $sources $bench]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc table::Cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        Fail "not a table line: '$line'"
    }
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

# signoff's table with a Source column after Status
proc table::with_sources {text rows} {
    variable columns
    set lines [lmap line [split [string trim $text] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        Fail "the table holds no row"
    }
    if {[Cells [lindex $lines 0]] ne $columns} {
        Fail "unexpected header '[lindex $lines 0]'"
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [string trim [lindex $lines 1]]]} {
        Fail "unexpected rule '[lindex $lines 1]'"
    }
    set out [list "| [join [concat $columns Source] { | }] |" \
                  "|[string repeat ---| [expr {[llength $columns] + 1}]]"]
    foreach line [lrange $lines 2 end] {
        set cells [Cells $line]
        if {[llength $cells] != [llength $columns]} {
            Fail "row with [llength $cells] cells: '$line'"
        }
        set about [lindex $cells 0]
        if {![dict exists $rows $about]} {
            Fail "row '$about' is in no \[\[spec\]\] of the configuration"
        }
        lappend cells [source [dict get $rows $about]]
        lappend out "| [join $cells { | }] |"
    }
    return [join $out \n]
}

# Replaces the text between the two marker lines of a document.
proc table::splice {text table origin} {
    set begin {<!-- results table: begin -->}
    set end   {<!-- results table: end -->}
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        Fail "no single pair of results table markers"
    }
    set note "<!-- written by tools/datasheet_table.tcl, do not edit -->"
    return "[string range $text 0 [expr {$first - 1}]]$begin\n$note\n\n$origin\n\n$table\n\n[string range $text $last end]"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc table::main {arguments} {
    variable usage
    set into {}
    if {[llength $arguments] % 2} {
        Fail $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --run - --config - --date { set given($option) $value }
            --into { lappend into $value }
            default { Fail "unknown option $option\n$usage" }
        }
    }
    foreach option {--run --config --date} {
        if {![info exists given($option)]} {
            Fail "$option is missing\n$usage"
        }
    }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} $given(--date)]} {
        Fail "--date must read YYYY-MM-DD"
    }

    set rows  [spec_rows $given(--config)]
    set path  [file join $given(--run) spec table.md]
    set table [with_sources [Read $path] $rows]
    set origin "From `signoff run $given(--config)` on $given(--date) (folder $given(--run))."

    if {![llength $into]} {
        puts $table
    }
    foreach document $into {
        set text [splice [Read $document] $table $origin]
        set channel [open $document w]
        puts -nonewline $channel $text
        close $channel
        puts "$document: table of $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $argv} message]} {
        puts stderr "datasheet_table.tcl: $message"
        exit 1
    }
}
