#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet_plots.tcl   Datasheet curves from a sign-off run, PNG
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    tcl measure.tcl]
package require measure 1.0

namespace eval plots {
    variable usage {usage: tclsh tools/datasheet_plots.tcl --run DIR [--ac DIR]
       [--noise DIR] [--osc DIR] [--dr DIR] [--channel DIR] --doc DIR --work DIR
       [--gnuplot PROGRAM]}

    variable tools   [file dirname [file normalize [info script]]]
    variable corners {tt ss_cold ff_hot ff_hot_low}
    variable benches {ac noise osc dr channel}

    # dr window, as in the bench's post step
    variable dr_files     {dr_1.dat dr_2.dat dr_3.dat dr_4.dat dr_5.dat}
    variable dr_frequency 2000
    variable dr_start     4.5e-3
    variable dr_periods   8
    variable dr_limit_pct 1.0

    # osc crossings, as in the bench's post step
    variable osc_enable     50e-6
    variable osc_level      0.0
    variable osc_hysteresis 0.004

    # channel enable, as in its deck, and the window after ready
    variable channel_enable 100e-6
    variable channel_after  3e-3
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc plots::Folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no folder $folder: bench $bench has no run at $corner in $run"
    }
    return $folder
}

# Every named column must be there and every row numeric.
proc plots::Table {path columns} {
    set table [measure::read_table $path]
    foreach name $columns {
        if {[catch {measure::column $table $name} message]} {
            error "$path: $message"
        }
    }
    if {[llength [measure::column $table [lindex $columns 0]]] < 2} {
        error "$path: fewer than two data rows"
    }
    return $table
}

# A path is handed to gnuplot inside double quotes.
proc plots::Quoted {text} {
    if {[regexp {["\\]} $text]} {
        error "$text holds a double quote or a backslash, which gnuplot can't take"
    }
    return "\"$text\""
}

# Blocks whose netlist header says they were extracted, from cells.spice
proc plots::Source {folders} {
    set extracted {}
    foreach folder $folders {
        set path [file join $folder cells.spice]
        if {[catch {measure::read_text $path} text]} {
            error "cannot tell the netlist source: $text"
        }
        if {![string match "* The cells of bench *" [lindex [split $text \n] 0]]} {
            error "cannot tell the netlist source: $path has no header line"
        }
        foreach {line name} [regexp -all -inline -line {^\* (\S+), extracted by } $text] {
            lappend extracted [string toupper $name]
        }
    }
    set extracted [lsort -unique $extracted]
    if {[llength $extracted] == 0} {
        return "schematic cells"
    }
    return "extracted [join $extracted {, }], schematic cells"
}

# Supply and temperature of a corner, from its deck. A deck without them
# gives the corner name alone.
proc plots::Corner {folder corner} {
    set path [file join $folder run.sp]
    if {[catch {measure::read_text $path} text]} {
        return $corner
    }
    if {![regexp -line {^\.param vdd\s*=\s*(\S+)} $text -> vdd]
            || ![regexp -line {^\.temp\s+(\S+)} $text -> temp]} {
        return $corner
    }
    return [format "%s, %.2f V, %g C" $corner [measure::Number $vdd "vdd in $path"] \
        [measure::Number $temp "temp in $path"]]
}

# Run folder and the UTC date of its newest data file
proc plots::Origin {run paths} {
    Quoted $run
    set newest 0
    foreach path $paths {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    return "run $run, [clock format $newest -format %Y-%m-%d -gmt 1]"
}

proc plots::WriteRows {path header rows} {
    set chan [open $path w]
    puts $chan $header
    foreach row $rows {
        puts $chan [join [lmap value $row {format %.8e $value}] " "]
    }
    close $chan
    return $path
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Rows {input_mv thd_pct}, smallest input first. The input is the peak of
# the tone in v(vin), and THD counts harmonics 2 to 9 of v(bp).
proc plots::thd_table {paths} {
    variable dr_frequency
    variable dr_start
    variable dr_periods
    if {[llength $paths] < 2} {
        error "THD against amplitude needs at least two dr runs, got [llength $paths]"
    }
    set rows {}
    foreach path $paths {
        set table  [Table $path {time v(vin) v(bp)}]
        set t      [measure::column $table time]
        set input  [lindex [measure::tone $t [measure::column $table v(vin)] \
            $dr_frequency $dr_start $dr_periods] 0]
        set thd    [measure::thd $t [measure::column $table v(bp)] \
            $dr_frequency $dr_start $dr_periods]
        if {$input <= 0.0} {
            error "$path: no input tone at $dr_frequency Hz"
        }
        lappend rows [list [expr {1e3 * $input}] $thd]
    }
    return [lsort -real -index 0 $rows]
}

# Rows {start_ms amplitude_mv}, one a period of bpac after enable
proc plots::osc_envelope {path} {
    variable osc_enable
    variable osc_level
    variable osc_hysteresis
    set table [Table $path {time bpac}]
    set rows {}
    foreach period [measure::period_amplitudes [measure::column $table time] \
            [measure::column $table bpac] $osc_level $osc_hysteresis $osc_enable] {
        lassign $period start amplitude
        lappend rows [list [expr {1e3 * $start}] [expr {1e3 * $amplitude}]]
    }
    return $rows
}

# Returns {t_ready t_end}. The run stops before the table does and ngspice
# fills the rest with zeros, so the window must end before that tail.
proc plots::channel_window {data ready} {
    variable channel_after
    set table  [Table $data {time v(vin) v(bp) v(ready)}]
    set marker [measure::read_table $ready]
    if {[catch {measure::column $marker t_ready} values]} {
        error "$ready: $values"
    }
    if {[llength $values] != 1} {
        error "$ready: expected one row of t_ready, found [llength $values]"
    }
    set t_ready [measure::Positive [lindex $values 0] "t_ready in $ready"]

    set t     [measure::column $table time]
    set vin   [measure::column $table v(vin)]
    set bp    [measure::column $table v(bp)]
    set flag  [measure::column $table v(ready)]
    set index [expr {[llength $t] - 2}]
    while {$index > 0 && [lindex $vin $index] == 0.0 && [lindex $bp $index] == 0.0
            && [lindex $flag $index] == 0.0} {
        incr index -1
    }
    set t_stop [lindex $t $index]
    set t_end  [expr {$t_ready + $channel_after}]
    if {$t_end > $t_stop} {
        error [format "%s: data stop at %.4g s, before ready plus %.3g s (%.4g s)" \
            $data $t_stop $channel_after $t_end]
    }
    return [list $t_ready $t_end]
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# Each returns {script variables}: the gnuplot script and its settings.

proc plots::List {items} {
    return "\[[join $items ,]\]"
}

# The data file NAME of a bench at every corner, checked for COLUMNS when
# given: folders, paths and tables, and the files and labels as gnuplot lists
proc plots::Corners {run bench name columns} {
    variable corners
    set folders {}
    set paths   {}
    set tables  {}
    set labels  {}
    foreach corner $corners {
        set folder [Folder $run $bench $corner]
        set path   [file join $folder $name]
        if {[llength $columns]} {
            lappend tables [Table $path $columns]
        }
        lappend folders $folder
        lappend paths   $path
        lappend labels  "\"[Corner $folder $corner]\""
    }
    return [dict create folders $folders paths $paths tables $tables \
        files [List [lmap path $paths {Quoted $path}]] labels [List $labels]]
}

proc plots::bandpass {run work} {
    set data [Corners $run ac ac.dat {frequency bp_db}]
    return [list datasheet_bandpass.gp [dict create \
        files    [dict get $data files] \
        labels   [dict get $data labels] \
        heading  "\"Band-pass response at the trimmed code, [Source [dict get $data folders]]\"" \
        origin   "\"[Origin $run [dict get $data paths]]\""]]
}

proc plots::noise {run work} {
    set data [Corners $run noise noise_density.dat {frequency onoise_spectrum}]

    # A value at or below zero is refused, because gnuplot leaves it off a
    # log axis without a warning.
    foreach path [dict get $data paths] table [dict get $data tables] {
        foreach value [measure::column $table onoise_spectrum] {
            if {$value <= 0.0} {
                error "$path: noise density of $value, not positive"
            }
        }
    }
    return [list datasheet_noise.gp [dict create \
        files    [dict get $data files] \
        labels   [dict get $data labels] \
        heading  "\"Output noise density at bp, trimmed code, [Source [dict get $data folders]]\"" \
        origin   "\"[Origin $run [dict get $data paths]]\""]]
}

proc plots::thd {run work} {
    variable dr_files
    variable dr_limit_pct
    set folder [Folder $run dr tt]
    set paths  [lmap name $dr_files {file join $folder $name}]
    set table  [WriteRows [file join $work thd_amplitude.dat] "input_mv thd_pct" \
        [thd_table $paths]]
    return [list datasheet_thd.gp [dict create \
        data     [Quoted $table] \
        limit    $dr_limit_pct \
        heading  "\"THD of bp against input amplitude, [Corner $folder tt], [Source [list $folder]]\"" \
        origin   "\"[Origin $run $paths]\""]]
}

proc plots::osc {run work} {
    variable corners
    variable osc_enable
    set data   [Corners $run osc osc.dat {}]
    set tables {}
    foreach corner $corners path [dict get $data paths] {
        set rows [osc_envelope $path]
        if {[llength $rows] == 0} {
            error "$path: bpac never oscillates after enable"
        }
        lappend tables [Quoted [WriteRows [file join $work osc_$corner.dat] \
            "start_ms amplitude_mv" $rows]]
    }
    return [list datasheet_osc.gp [dict create \
        files    [dict get $data files] \
        tables   [List $tables] \
        labels   [dict get $data labels] \
        t_enable $osc_enable \
        heading  "\"Oscillator start-up from enable, trimmed code, [Source [dict get $data folders]]\"" \
        origin   "\"[Origin $run [dict get $data paths]]\""]]
}

proc plots::calibration {run work} {
    variable channel_enable
    set folder [Folder $run channel tt]
    set data   [file join $folder channel.dat]
    set ready  [file join $folder channel_ready.dat]
    lassign [channel_window $data $ready] t_ready t_end
    return [list datasheet_calibration.gp [dict create \
        data     [Quoted $data] \
        t_enable $channel_enable \
        t_ready  $t_ready \
        t_end    $t_end \
        heading  "\"Calibration from enable, channel at [Corner $folder tt], [Source [list $folder]]\"" \
        origin   "\"[Origin $run [list $data $ready]]\""]]
}

proc plots::Draw {gnuplot script variables out} {
    variable tools
    file delete -force $out
    set settings [list "out = [Quoted $out]"]
    dict for {name value} $variables {
        if {[string index $value 0] eq "\["} {
            lappend settings "array $name = $value"
        } else {
            lappend settings "$name = $value"
        }
    }
    # A warning such as a skipped data file leaves a plot short of a curve,
    # so any output from gnuplot fails the plot.
    if {[catch {exec $gnuplot -e [join $settings {; }] [file join $tools $script] \
            2>@1} message] || [string trim $message] ne ""} {
        error "gnuplot on $script: [string trim $message]"
    }
    if {![file isfile $out] || [file size $out] == 0} {
        error "gnuplot wrote no $out"
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc plots::Arguments {arguments} {
    variable usage
    variable benches
    set given [dict create --gnuplot gnuplot]
    foreach {option value} $arguments {
        if {$option ni [list --run --doc --work --gnuplot {*}[lmap b $benches {format --%s $b}]]} {
            error "unknown option \"$option\"\n$usage"
        }
        if {$value eq ""} {
            error "option $option has no value\n$usage"
        }
        dict set given $option $value
    }
    foreach option {--run --doc --work} {
        if {![dict exists $given $option]} {
            error "missing option $option\n$usage"
        }
    }
    foreach bench $benches {
        if {![dict exists $given --$bench]} {
            dict set given --$bench [dict get $given --run]
        }
    }
    return $given
}

# Every input is read and checked before the first plot, and the PNGs reach
# the doc folder only once all of them are drawn.
proc plots::main {arguments} {
    set given [Arguments $arguments]
    set work  [dict get $given --work]
    set doc   [dict get $given --doc]
    file mkdir $work
    if {![file isdirectory $doc]} {
        error "no folder $doc"
    }

    set jobs {}
    foreach {name bench maker} {
        bandpass_corners   ac      bandpass
        noise_density      noise   noise
        thd_amplitude      dr      thd
        osc_startup        osc     osc
        calibration_enable channel calibration
    } {
        if {[catch {$maker [dict get $given --$bench] $work} job]} {
            error "$name: $job"
        }
        lappend jobs $name $job
    }

    foreach {name job} $jobs {
        lassign $job script variables
        Draw [dict get $given --gnuplot] $script $variables [file join $work $name.png]
    }
    foreach {name job} $jobs {
        file copy -force [file join $work $name.png] [file join $doc $name.png]
        puts "[file join $doc $name.png]: [string trim [dict get [lindex $job 1] origin] \"]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "datasheet_plots.tcl: $message"
        exit 1
    }
}
