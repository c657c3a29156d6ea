# ----------------------------------------------------------------------------
# datasheet_table.test   Results table with sources from a sign-off run
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases datasheet_table]
set tool   [file join [file dirname $here] tools datasheet_table.tcl]
source $tool

set config [file join $cases signoff small.toml]
set run    [file join $cases run]

proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc header {} {
    return "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
}

proc run_tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

test rows-1.1 {rows of the configuration and its include} -body {
    set rows [table::spec_rows $config]
    list [dict get $rows "Band-pass gain at centre"] [dict get $rows "Mode gate on-resistance"] \
        [dict size $rows]
} -result {ac.bp_gain_db mode.ron_max_ohm 3}

test rows-1.2 {a row without a figure fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nabout = \"X\"\n" nofigure.toml]
} -body {
    table::spec_rows $path
} -cleanup {
    removeFile nofigure.toml
} -returnCodes error -match glob -result {*row has no figure}

test rows-1.3 {one about for two figures fails} -setup {
    set text "\[\[spec\]\]\nname = \"a\"\nfigure = \"ac.x\"\nabout = \"Same\"\n\n"
    append text "\[\[spec\]\]\nname = \"b\"\nfigure = \"ac.y\"\nabout = \"Same\"\n"
    set path [makeFile $text twice.toml]
} -body {
    table::spec_rows $path
} -cleanup {
    removeFile twice.toml
} -returnCodes error -match glob -result {*same about 'Same'*}

test rows-1.4 {a configuration without rows fails} -setup {
    set path [makeFile "name = \"empty\"\n" norows.toml]
} -body {
    table::spec_rows $path
} -cleanup {
    removeFile norows.toml
} -returnCodes error -match glob -result {*no \[\[spec\]\] row}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

test source-1.1 {bench and model figures} -body {
    list [table::source ac.bp_gain_db] [table::source model.cal_ms] [table::source model.f0_hz] \
        [table::source mode.ron_max_ohm]
} -result {{extracted DDTA, other cells schematic} model {extracted DDTA, other cells schematic, code of the model's search} schematic}

test source-1.2 {an unknown bench fails} -body {
    table::source nokit.gain_db
} -returnCodes error -match glob -result {no source is known for bench nokit*}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

test table-1.1 {source column on every row} -body {
    set rows  [table::spec_rows $config]
    set lines [split [table::with_sources [read_file [file join $run spec table.md]] $rows] \n]
    list [llength $lines] [lindex $lines 0] [lindex [split [lindex $lines 3] |] end-1] \
        [lindex [split [lindex $lines 4] |] end-1]
} -result {5 {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |} { model } { schematic }}

test table-1.2 {a row missing from the configuration fails} -body {
    set text "[header]| Noise | at most 150 | 136 | uV | ff_hot | 105 | 136 | met |\n"
    table::with_sources $text [table::spec_rows $config]
} -returnCodes error -match glob -result {row 'Noise' is in no*}

test table-1.3 {a ragged row fails} -body {
    set text "[header]| Band-pass gain at centre | at most 1.5 | 0.5 | dB | tt | met |\n"
    table::with_sources $text [table::spec_rows $config]
} -returnCodes error -match glob -result {row with 6 cells*}

test table-1.4 {another header fails} -body {
    set text "| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n"
    table::with_sources $text [table::spec_rows $config]
} -returnCodes error -match glob -result {unexpected header*}

test table-1.5 {a table without rows fails} -body {
    table::with_sources [header] [table::spec_rows $config]
} -returnCodes error -result {the table holds no row}

test table-1.6 {a line outside the table fails} -body {
    set text "[header]Band-pass gain at centre, 0.5 dB\n"
    table::with_sources $text [table::spec_rows $config]
} -returnCodes error -match glob -result {not a table line*}

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

test splice-1.1 {text between the markers is replaced} -body {
    set text [table::splice [read_file [file join $cases document.md]] "| new |" origin]
    list [string match "*Text before.*" $text] [string match "*old table*" $text] \
        [string match "*| new |\n\n<!-- results table: end -->\n\nText after.*" $text]
} -result {1 0 1}

test splice-1.2 {a document without markers fails} -body {
    table::splice "no markers\n" "| new |" origin
} -returnCodes error -result {no single pair of results table markers}

test splice-1.3 {two begin markers fail} -body {
    set pair "<!-- results table: begin -->\n<!-- results table: end -->\n"
    table::splice "$pair$pair" "| new |" origin
} -returnCodes error -result {no single pair of results table markers}

test main-1.1 {the tool writes a copy of the document} -setup {
    set path [makeFile [read_file [file join $cases document.md]] document.md]
} -body {
    lassign [run_tool --run $run --config $config --date 2026-01-02 --into $path] status output
    set text [read_file $path]
    list $status [regexp {\n\nFrom `signoff run [^`]+` on 2026-01-02 \(folder [^)]+\)\.\n\n\| Row } $text] [regexp {\| Mode gate on-resistance .*\| schematic \|} $text]
} -cleanup {
    removeFile document.md
} -result {0 1 1}

test main-1.2 {a missing date fails} -body {
    lindex [run_tool --run $run --config $config] 0
} -result 1

test main-1.3 {a date in another form fails} -body {
    run_tool --run $run --config $config --date 25.12.2026
} -match glob -result {1 *--date must read YYYY-MM-DD*}

test main-1.4 {a run without a table fails} -body {
    run_tool --run [file join $cases nowhere] --config $config --date 2026-01-02
} -match glob -result {1 *cannot read*table.md*}

cleanupTests
