# ----------------------------------------------------------------------------
# datasheet_plots.test   Datasheet plot generator and its figures
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set tool   [file join [file dirname $here] tools datasheet_plots.tcl]
source $tool

# Files written at run time go to a private folder outside the checkout.
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base datasheet-plots-test-[pid]]
set data    [file join $scratch data]
file delete -force $scratch
file mkdir $data
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc uniform_times {stop step} {
    set times {}
    set count [expr {round($stop / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $step}]
    }
    return $times
}

# Each tone is {amplitude frequency phase_deg}, a cosine referred to t = 0.
proc tones {times offset args} {
    global pi
    lmap time $times {
        set value $offset
        foreach tone $args {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude
                * cos(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        set value
    }
}

# Same layout as wrdata with wr_singlescale and wr_vecnames.
proc write_table {path names columns} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan [join [lmap name $names {format " %-15s" $name}] ""]
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        puts $chan [join [lmap column $columns {format " %.10e " [lindex $column $row]}] ""]
    }
    close $chan
    return $path
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# A dr run: input of the given peak, output at half of it with the given
# share of second harmonic.
proc dr_run {path amplitude second_pct} {
    set t [uniform_times 0.009 2.5e-6]
    set output [expr {0.5 * $amplitude}]
    set second [expr {$output * $second_pct / 100.0}]
    write_table $path {time v(vin) v(bp)} [list $t \
        [tones $t 0.35 [list $amplitude 2000 0]] \
        [tones $t 0.35 [list $output 2000 -30] [list $second 4000 40]]]
}

# Oscillation of the given amplitude from 1 ms, after a settle from -0.3 V
proc osc_run {path amplitude} {
    global pi
    set t [uniform_times 0.018 2e-6]
    set bpac [lmap time $t {
        if {$time < 1e-3} {
            expr {-0.3 * exp(-$time / 1e-4)}
        } else {
            expr {$amplitude * (1.0 - exp(-($time - 1e-3) / 5e-4))
                * sin(2.0 * $pi * 2000.0 * ($time - 1e-3))}
        }
    }]
    write_table $path {time bpac x1ac lpac} [list $t $bpac $bpac $bpac]
}

# Ready rises at t_ready, the run stops at t_stop, and the table holds
# zeros from there to 60 ms but for its last row.
proc channel_run {folder t_ready t_stop} {
    set t [uniform_times 0.06 2e-5]
    set vin {}
    set bp {}
    set ready {}
    set last [expr {[llength $t] - 1}]
    set index 0
    foreach time $t {
        if {$time > $t_stop && $index < $last} {
            lappend vin 0.0
            lappend bp 0.0
            lappend ready 0.0
        } else {
            lappend vin 0.35
            lappend bp [expr {0.35 + 0.02 * sin(12566.37 * $time)}]
            lappend ready [expr {$time >= $t_ready ? 0.7 : 0.0}]
        }
        incr index
    }
    write_table [file join $folder channel.dat] {time v(vin) v(bp) v(ready)} \
        [list $t $vin $bp $ready]
    write_table [file join $folder channel_ready.dat] {t_ready} [list [list $t_ready]]
}

proc cells_file {folder extracted} {
    set text "* The cells of bench test\n"
    if {$extracted} {
        append text "* ddta, extracted by Magic\n.subckt ddta a b\n.ends ddta\n"
    }
    append text "* dac\n.subckt dac a b\n.ends dac\n"
    write_text [file join $folder cells.spice] $text
}

proc deck_file {folder vdd temp} {
    write_text [file join $folder run.sp] \
        "* run\n.option seed=1\n.temp $temp\n.param vdd=$vdd\n.end\n"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Returns {status output} of one run, stdout and stderr together.
proc run_tool {args} {
    global tool
    set chan [open |[list [info nameofexecutable] $tool {*}$args 2>@1] r]
    set output [string trimright [read $chan] \n]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# THD against amplitude
# ----------------------------------------------------------------------------

set dr_small [dr_run [file join $data dr_small.dat] 0.1 2.0]
set dr_large [dr_run [file join $data dr_large.dat] 0.2 4.0]

test thd-1.1 {input peak and THD of each run, smallest input first} -body {
    set rows [plots::thd_table [list $dr_large $dr_small]]
    lassign $rows small large
    list [llength $rows] \
        [near [lindex $small 0] 100.0 0.05] [near [lindex $small 1] 2.0 0.01] \
        [near [lindex $large 0] 200.0 0.1] [near [lindex $large 1] 4.0 0.02]
} -result {2 1 1 1 1}

test thd-1.2 {same rows in either order} -body {
    expr {[plots::thd_table [list $dr_small $dr_large]]
        eq [plots::thd_table [list $dr_large $dr_small]]}
} -result 1

test thd-2.1 {missing run} -body {
    plots::thd_table [list $dr_small [file join $data dr_none.dat]]
} -returnCodes error -match glob -result {cannot read *dr_none.dat}

test thd-2.2 {run cut short in the middle of a line} -body {
    plots::thd_table [list $dr_small [file join $cases dr_truncated.txt]]
} -returnCodes error -match glob -result {*dr_truncated.txt: line 6 has 2 fields, the header has 3}

test thd-2.3 {run without the input column} -body {
    set t [uniform_times 0.009 2.5e-6]
    set path [write_table [file join $data dr_no_input.dat] {time v(bp)} \
        [list $t [tones $t 0.35 {0.05 2000 0}]]]
    plots::thd_table [list $dr_small $path]
} -returnCodes error -match glob -result {*dr_no_input.dat: no column v(vin) *}

test thd-2.4 {run that stops before the window ends} -body {
    set t [uniform_times 0.006 2.5e-6]
    set path [write_table [file join $data dr_short.dat] {time v(vin) v(bp)} \
        [list $t [tones $t 0.35 {0.1 2000 0}] [tones $t 0.35 {0.05 2000 0}]]]
    plots::thd_table [list $dr_small $path]
} -returnCodes error -match glob -result {window * lies outside the data *}

test thd-2.5 {one run only} -body {
    plots::thd_table [list $dr_small]
} -returnCodes error -result {THD against amplitude needs at least two dr runs, got 1}

# ----------------------------------------------------------------------------
# Oscillator envelope
# ----------------------------------------------------------------------------

set osc_path [osc_run [file join $data osc.dat] 0.02]

test osc-1.1 {amplitude of the last period and spacing of the periods} -body {
    set rows [plots::osc_envelope $osc_path]
    lassign [lindex $rows end-1] start_a
    lassign [lindex $rows end] start_b amplitude
    list [expr {[llength $rows] >= 30}] [near $amplitude 20.0 0.1] \
        [near [expr {$start_b - $start_a}] 0.5 0.002] \
        [expr {[lindex $rows 0 0] >= 1.0}]
} -result {1 1 1 1}

test osc-2.1 {no oscillation after enable} -body {
    set t [uniform_times 0.018 2e-6]
    set path [write_table [file join $data osc_flat.dat] {time bpac} \
        [list $t [lmap time $t {expr {0.0}}]]]
    plots::osc_envelope $path
} -returnCodes error -match glob -result {no whole period after *}

test osc-2.2 {garbled table} -body {
    plots::osc_envelope [file join $cases non_numeric.txt]
} -returnCodes error -match glob -result {*non_numeric.txt: line 3: non-numeric field "nan"}

# ----------------------------------------------------------------------------
# Channel window
# ----------------------------------------------------------------------------

test channel-1.1 {window from ready, inside the run} -body {
    set folder [file join $data channel_good]
    channel_run $folder 0.039 0.0496
    lassign [plots::channel_window [file join $folder channel.dat] \
        [file join $folder channel_ready.dat]] t_ready t_end
    list [near $t_ready 0.039 1e-12] [near $t_end 0.042 1e-12]
} -result {1 1}

test channel-2.1 {run that stops before the window ends} -body {
    set folder [file join $data channel_short]
    channel_run $folder 0.039 0.041
    plots::channel_window [file join $folder channel.dat] \
        [file join $folder channel_ready.dat]
} -returnCodes error -match glob -result {*channel.dat: data stop at 0.041* s, before ready plus 0.003 s (0.042 s)}

test channel-2.2 {missing ready table} -body {
    set folder [file join $data channel_good]
    plots::channel_window [file join $folder channel.dat] [file join $folder none.dat]
} -returnCodes error -match glob -result {cannot read *none.dat}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

test source-1.1 {extracted block named, schematic otherwise} -body {
    cells_file [file join $data cells_a] 1
    cells_file [file join $data cells_b] 0
    list [plots::Source [list [file join $data cells_a]]] \
        [plots::Source [list [file join $data cells_b]]]
} -result {{extracted DDTA, schematic cells} {schematic cells}}

test source-2.1 {no netlist} -body {
    plots::Source [list [file join $data cells_none]]
} -returnCodes error -match glob -result {cannot tell the netlist source: cannot read *cells.spice}

test corner-1.1 {supply and temperature from the deck} -body {
    deck_file [file join $data deck] 0.65 0
    list [plots::Corner [file join $data deck] ss_cold] \
        [plots::Corner [file join $data deck_none] tt]
} -result {{ss_cold, 0.65 V, 0 C} tt}

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

# One run folder with every bench, in the layout signoff writes
set run [file join $data run]
foreach corner $plots::corners {
    set t  [uniform_times 0.001 1e-5]
    set ac [file join $run spec ac $corner]
    write_table [file join $ac ac.dat] {frequency bp_db} \
        [list {300 1000 2000 5000 12000} {-18 -9 0.5 -8 -17}]
    set noise [file join $run spec noise $corner]
    write_table [file join $noise noise_density.dat] {frequency onoise_spectrum} \
        [list {200 2000 20000} {1e-7 3e-6 1e-7}]
    file mkdir [file join $run spec osc $corner]
    file copy $osc_path [file join $run spec osc $corner osc.dat]
    foreach folder [list $ac $noise [file join $run spec osc $corner]] {
        cells_file $folder 1
        deck_file $folder 0.70 27
    }
}
set dr_folder [file join $run spec dr tt]
foreach index {1 2 3 4 5} {
    dr_run [file join $dr_folder dr_$index.dat] [expr {0.05 * $index}] [expr {0.4 * $index}]
}
cells_file $dr_folder 1
set channel_folder [file join $run spec channel tt]
channel_run $channel_folder 0.039 0.0496
cells_file $channel_folder 1

set pngs [list bandpass_corners.png calibration_enable.png noise_density.png \
    osc_startup.png thd_amplitude.png]

test run-1.1 {every plot from one run folder} -body {
    set doc [file join $data doc_good]
    file mkdir $doc
    lassign [run_tool --run $run --doc $doc --work [file join $data work_good]] \
        status output
    list $status [lsort [glob -nocomplain -tails -directory $doc *.png]]
} -result [list 0 $pngs]

test run-1.2 {bench folders given apart} -body {
    set doc [file join $data doc_apart]
    file mkdir $doc
    set other [file join $data other]
    file mkdir [file join $other spec]
    file copy [file join $run spec ac] [file join $other spec ac]
    lassign [run_tool --run [file join $data nowhere] --ac $other --noise $run \
        --osc $run --dr $run --channel $run --doc $doc \
        --work [file join $data work_apart]] status output
    list $status [llength [glob -nocomplain -directory $doc *.png]]
} -result {0 5}

test run-2.1 {missing data file: nothing plotted} -body {
    set doc [file join $data doc_missing]
    file mkdir $doc
    file rename [file join $run spec noise ff_hot noise_density.dat] \
        [file join $data noise_density_moved.dat]
    lassign [run_tool --run $run --doc $doc --work [file join $data work_missing]] \
        status output
    file rename [file join $data noise_density_moved.dat] \
        [file join $run spec noise ff_hot noise_density.dat]
    list $status $output [glob -nocomplain -directory $doc *.png]
} -match glob -result {1 {datasheet_plots.tcl: noise_density: cannot read *spec/noise/ff_hot/noise_density.dat} {}}

test run-2.2 {garbled data file: nothing plotted} -body {
    set doc [file join $data doc_garbled]
    file mkdir $doc
    set path [file join $run spec dr tt dr_3.dat]
    file rename $path [file join $data dr_3_moved.dat]
    file copy [file join $cases dr_truncated.txt] $path
    lassign [run_tool --run $run --doc $doc --work [file join $data work_garbled]] \
        status output
    file delete $path
    file rename [file join $data dr_3_moved.dat] $path
    list $status $output [glob -nocomplain -directory $doc *.png]
} -match glob -result {1 {datasheet_plots.tcl: thd_amplitude: *dr_3.dat: line 6 has 2 fields, the header has 3} {}}

test run-2.3 {corner never run} -body {
    set doc [file join $data doc_corner]
    file mkdir $doc
    file rename [file join $run spec osc ss_cold] [file join $data osc_ss_cold]
    lassign [run_tool --run $run --doc $doc --work [file join $data work_corner]] \
        status output
    file rename [file join $data osc_ss_cold] [file join $run spec osc ss_cold]
    list $status $output
} -match glob -result {1 {datasheet_plots.tcl: osc_startup: no folder *spec/osc/ss_cold: bench osc has no run at ss_cold in *}}

test run-2.4 {noise density of zero} -body {
    set doc [file join $data doc_zero]
    file mkdir $doc
    set path [file join $run spec noise tt noise_density.dat]
    file rename $path [file join $data noise_density_tt.dat]
    write_table $path {frequency onoise_spectrum} [list {200 2000 20000} {1e-7 0 1e-7}]
    lassign [run_tool --run $run --doc $doc --work [file join $data work_zero]] \
        status output
    file delete $path
    file rename [file join $data noise_density_tt.dat] $path
    list $status $output [glob -nocomplain -directory $doc *.png]
} -match glob -result {1 {datasheet_plots.tcl: noise_density: *spec/noise/tt/noise_density.dat: noise density of 0.0, not positive} {}}

test run-2.5 {gnuplot missing} -body {
    set doc [file join $data doc_gnuplot]
    file mkdir $doc
    lassign [run_tool --run $run --doc $doc --work [file join $data work_gnuplot] \
        --gnuplot [file join $data nognuplot]] status output
    list $status [string match "*gnuplot on datasheet_bandpass.gp:*" $output] \
        [glob -nocomplain -directory $doc *.png]
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
