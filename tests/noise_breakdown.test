# ----------------------------------------------------------------------------
# noise_breakdown.test   Noise of each DDTA block on a renumbered netlist
# ----------------------------------------------------------------------------
# The schematic is the product's cells/ddta.spice. The simulated netlists
# are written at run time from it: every device renamed as extraction names
# them, some with drain and source swapped, and one dummy added. The raw
# files are written at run time with a handful of vectors.

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set tool  [file join $root tcl noise_breakdown.tcl]
source $tool
package require noise_breakdown 1.0

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base noise-breakdown-test-[pid]]
set data    [file join $scratch data]
file delete -force $scratch
file mkdir $data
configure -tmpdir $scratch

if {[info exists env(SIGNOFF_DIR)]} {
    set saved_signoff_dir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

set schematic_path [file join $root cells ddta.spice]
set schematic [noise_breakdown::read_subcircuit $schematic_path ddta]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_file {name text} {
    set path [file join $::data $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Writes subcircuit ddta with the schematic's devices renamed x0, x1, ...
# in order, every second MOS device with drain and source swapped, plus the
# extra card lines given. Returns the path and the map schematic -> new name.
proc write_renumbered {name {extra {}}} {
    set lines [list ".subckt ddta y1 y2 y3 w vp vq vn1 vn2 o iset ibias vb rst lim vcm vdd vss"]
    set names [dict create]
    set number 0
    dict for {device entry} $::schematic {
        lassign $entry model nets
        if {$number % 2 == 1 && [llength $nets] == 4} {
            lassign $nets drain gate source bulk
            set nets [list $source $gate $drain $bulk]
        }
        lappend lines "x$number [join $nets { }] $model w=1u l=1u"
        dict set names $device x$number
        incr number
    }
    lappend lines {*}$extra
    lappend lines "c1 vdd vss 1f" ".ends"
    return [list [write_file $name "[join $lines \n]\n"] $names]
}

# Writes a one-point ascii raw file of the given name value pairs.
proc write_raw {name pairs} {
    set lines [list "Title: * noise" "Plotname: Integrated Noise" "Flags: real" \
        "No. Variables: [expr {[llength $pairs] / 2}]" "No. Points: 1" "Variables:"]
    set index 0
    foreach {vector value} $pairs {
        lappend lines "\t$index\tv($vector)\tvoltage"
        incr index
    }
    lappend lines "Values:"
    set first 1
    foreach {vector value} $pairs {
        lappend lines [expr {$first ? " 0\t$value" : "\t$value"}]
        set first 0
    }
    return [write_file $name "[join $lines \n]\n"]
}

# Leaves of one device of one instance: its generators and the device total,
# which the breakdown must leave out.
proc device_vectors {instance device model thermal flicker} {
    set stem onoise_total_n.xcore.$instance.$device.$model
    return [list $stem 1.0 ${stem}_flicker 0.0 ${stem}_flicker $flicker \
        ${stem}_idid $thermal]
}

proc figure {lines name} {
    foreach line [split $lines \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return "no $name"
}

lassign [write_renumbered renumbered.spice] renumbered names

# ----------------------------------------------------------------------------
# Device map
# ----------------------------------------------------------------------------

test map-renumbered {every renumbered device traces to its schematic name} -body {
    set simulated [noise_breakdown::read_subcircuit $renumbered ddta]
    set map [noise_breakdown::map_devices $schematic $simulated $noise_breakdown::blocks]
    set wrong {}
    dict for {device new} $names {
        set traced [dict get $map $new]
        # parallel copies on the same nets trace to the first of them
        if {$traced ne $device && [dict get $schematic $traced] ne [dict get $schematic $device]} {
            lappend wrong "$new $device $traced"
        }
    }
    list [dict size $map] $wrong
} -result [list [dict size $schematic] {}]

test map-dummy {a device with every terminal on one net is a dummy} -body {
    lassign [write_renumbered dummy.spice {"x900 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u"}] path
    set simulated [noise_breakdown::read_subcircuit $path ddta]
    dict get [noise_breakdown::map_devices $schematic $simulated $noise_breakdown::blocks] x900
} -result {}

test map-unknown {a device on nets the schematic never joins is an error} -body {
    lassign [write_renumbered unknown.spice {"x900 td1 vb vdd tbn sg13_hv_pmos w=1u l=1u"}] path
    set simulated [noise_breakdown::read_subcircuit $path ddta]
    noise_breakdown::map_devices $schematic $simulated $noise_breakdown::blocks
} -returnCodes error -result {device x900 (sg13_hv_pmos on td1 vb vdd tbn) matches no schematic device}

test netlist-no-cell {a netlist without subcircuit ddta is an error} -body {
    noise_breakdown::read_subcircuit [write_file other.spice ".subckt other a b\nx1 a b a b sg13_lv_pmos\n.ends\n"] ddta
} -returnCodes error -match glob -result {*no subcircuit ddta}

# ----------------------------------------------------------------------------
# Breakdown
# ----------------------------------------------------------------------------

# Input pair of TA A, input of DDA A, one pseudo-resistor of B and the
# source, with the leftover in the total.
set ta  [dict get $names xtin1]
set dda [dict get $names xdin1]
set rd  [dict get $names xrdp1]
set pairs [list onoise_total 5e-6 onoise_total_rsource 1e-6 \
    onoise_total_rsource_thermal 1e-6 \
    {*}[device_vectors xddtaa $ta sg13_hv_pmos 3e-6 0] \
    {*}[device_vectors xddtaa $dda sg13_hv_pmos 0 2e-6] \
    {*}[device_vectors xddtab $rd sg13_hv_pmos 1e-6 0]]
set good [write_raw good.raw $pairs]

test breakdown-blocks {each leaf lands in its block and the rest is what is left} -body {
    set lines [noise_breakdown::main [list --raw $good --netlist $renumbered --schematic $schematic_path]]
    lmap name {noise_ta_a_uv noise_ta_a_flicker_uv noise_dda_a_uv noise_dda_a_flicker_uv
               noise_pseudo_b_uv noise_ddta_a_uv noise_source_uv noise_rest_uv} {
        format %.4g [figure $lines $name]
    }
} -result [list 3 0 2 2 1 [format %.4g [expr {sqrt(13.0)}]] 1 [format %.4g [expr {sqrt(25.0 - 15.0)}]]]

test breakdown-flicker-twice {both generators named flicker are counted} -body {
    set path [write_raw twice.raw [list onoise_total 5e-6 onoise_total_rsource 0 \
        onoise_total_n.xcore.xddtaa.$ta.sg13_hv_pmos 1 \
        onoise_total_n.xcore.xddtaa.$ta.sg13_hv_pmos_flicker 3e-6 \
        onoise_total_n.xcore.xddtaa.$ta.sg13_hv_pmos_flicker 4e-6 \
        onoise_total_n.xcore.xddtab.$rd.sg13_hv_pmos_idid 0]]
    set lines [noise_breakdown::main [list --raw $path --netlist $renumbered --schematic $schematic_path]]
    format %.4g [figure $lines noise_ta_a_flicker_uv]
} -result 5

test breakdown-no-instance {a run without DDTA B's vectors is an error} -body {
    set path [write_raw no_b.raw [lrange $pairs 0 end-8]]
    noise_breakdown::main [list --raw $path --netlist $renumbered --schematic $schematic_path]
} -returnCodes error -result {no noise vectors of instance xcore.xddtab}

test breakdown-device-missing {a vector of a device the netlist lacks is an error} -body {
    set path [write_raw extra.raw [list {*}$pairs {*}[device_vectors xddtaa x999 sg13_hv_pmos 1e-6 0]]]
    noise_breakdown::main [list --raw $path --netlist $renumbered --schematic $schematic_path]
} -returnCodes error -result {vector onoise_total_n.xcore.xddtaa.x999.sg13_hv_pmos_flicker names device x999, which the netlist lacks}

test breakdown-no-total {a raw file without the total is an error} -body {
    set path [write_raw no_total.raw [lrange $pairs 2 end]]
    noise_breakdown::main [list --raw $path --netlist $renumbered --schematic $schematic_path]
} -returnCodes error -result {no vector onoise_total in the raw file}

test raw-binary {a binary raw file is an error} -body {
    set path [write_file binary.raw "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nBinary:\n"]
    noise_breakdown::read_raw $path
} -returnCodes error -match glob -result {*binary raw file*}

test raw-two-points {a raw file of a noise spectrum is an error} -body {
    set path [write_file spectrum.raw "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t1\n 1\t2\n"]
    noise_breakdown::read_raw $path
} -returnCodes error -match glob -result {*2 points*}

test raw-non-numeric {a value that is no number is an error} -body {
    set path [write_file nan.raw "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\tnan\n"]
    noise_breakdown::read_raw $path
} -returnCodes error -match glob -result {*not a finite number*}

test front-missing-option {a missing option is an error} -body {
    noise_breakdown::main [list --raw $good --netlist $renumbered]
} -returnCodes error -result {missing option --schematic}

test front-exit {the script exits 1 with one line on stderr on an error} -body {
    set status [catch {exec [info nameofexecutable] $tool --raw [file join $data none.raw] \
        --netlist $renumbered --schematic $schematic_path} message options]
    list $status [llength [split [string trim $message] \n]] [lindex [dict get $options -errorcode] end]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {[info exists saved_signoff_dir]} {
    set env(SIGNOFF_DIR) $saved_signoff_dir
}
file delete -force $scratch
cleanupTests
