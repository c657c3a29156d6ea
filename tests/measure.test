# ----------------------------------------------------------------------------
# measure.test   Measurement package and post front end
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post  [file join [file dirname $here] tcl post.tcl]
source [file join [file dirname $here] tcl measure.tcl]
package require measure 1.0

# Files written at run time go to a private folder outside the checkout.
# Tables go in its data folder, because tcltest warns of any file in its
# temporary folder that makeFile did not write.
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base measure-test-[pid]]
set data    [file join $scratch data]
file delete -force $scratch
file mkdir $data
configure -tmpdir $scratch

# The sign-off tool may run this with SIGNOFF_DIR set, which would move every
# relative path handed to the front end.
if {[info exists env(SIGNOFF_DIR)]} {
    set saved_signoff_dir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

set pi [expr {acos(-1.0)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Steps vary between 0.5 and 1.5 of the nominal one, as ngspice's do.
proc irregular_times {stop step seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {1} {
        set time [expr {$time + $step * (0.5 + rand())}]
        if {$time >= $stop} {
            break
        }
        lappend times $time
    }
    lappend times $stop
    return $times
}

# Each tone is {amplitude frequency phase_deg}, a cosine referred to t = 0.
proc tones {times offset args} {
    global pi
    set values {}
    foreach time $times {
        set value $offset
        foreach tone $args {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude
                * cos(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        lappend values $value
    }
    return $values
}

proc add_noise {values size seed} {
    expr {srand($seed)}
    set result {}
    foreach value $values {
        lappend result [expr {$value + $size * (2.0 * rand() - 1.0)}]
    }
    return $result
}

# Oscillator start-up: a sine under a given envelope, flat before enable.
proc burst {times offset frequency enable envelope} {
    global pi
    set values {}
    foreach time $times {
        if {$time < $enable} {
            lappend values $offset
            continue
        }
        set x [expr {$time - $enable}]
        lappend values [expr {$offset + [{*}$envelope $x]
            * sin(2.0 * $pi * $frequency * $x)}]
    }
    return $values
}

proc logistic {final initial tau x} {
    expr {$final / (1.0 + ($final / $initial - 1.0) * exp(-$x / $tau))}
}

proc exponential {initial tau x} {
    expr {$initial * exp($x / $tau)}
}

# Trapezoid clock with its mid-rise points at phase + k * period. The record
# opens one period early so that the first edge in the window is armed.
proc clock_wave {period phase stop edge} {
    set times  {}
    set values {}
    set start [expr {$phase - $period}]
    while {$start < $stop} {
        foreach {offset value} [list \
                [expr {-$edge / 2.0}] 0.0 \
                [expr {$edge / 2.0}] 1.0 \
                [expr {$period / 2.0 - $edge / 2.0}] 1.0 \
                [expr {$period / 2.0 + $edge / 2.0}] 0.0] {
            set time [expr {$start + $offset}]
            if {$time < $stop} {
                lappend times $time
                lappend values $value
            }
        }
        set start [expr {$start + $period}]
    }
    lappend times $stop
    lappend values [lindex $values end]
    return [list $times $values]
}

# Same layout as wrdata with wr_singlescale and wr_vecnames.
proc write_table {path names columns} {
    set chan [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $chan $line
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " %.8e " [lindex $column $row]]
        }
        puts $chan $line
    }
    close $chan
    return $path
}

# Returns {status stdout stderr} of one front-end run.
proc run_post {args} {
    global post data
    set error_file [file join $data stderr.txt]
    set chan [open |[list [info nameofexecutable] $post {*}$args 2> $error_file] r]
    set output [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set chan [open $error_file r]
    set errors [read $chan]
    close $chan
    return [list $status $output $errors]
}

# A failed run must leave one line on stderr and nothing on stdout.
proc post_fails {args} {
    lassign [run_post {*}$args] status output errors
    set lines [split [string trimright $errors \n] \n]
    if {$status != 0 && $output eq "" && [llength $lines] == 1} {
        return [list failed [lindex $lines 0]]
    }
    return [list status $status stdout $output stderr $errors]
}

proc figures {text} {
    set result [dict create]
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "bad figure line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Shared signals
# ----------------------------------------------------------------------------

# 2 kHz at about 200 rows a period, 10 ms
set t2k [irregular_times 0.01 2.5e-6 11]

set sine_1pct [tones $t2k 0.35 {0.1 2000 20} {0.001 4000 -65}]
set sine_mixed [tones $t2k 0.35 {0.1 2000 -40} {0.0005 4000 75} {0.0003 6000 10}]
set sine_pure [tones $t2k 0.35 {0.1 2000 0}]

# 1.234 kHz with 2 mV of noise, 12 ms
set t1k [irregular_times 0.012 1.0e-6 12]
set sine_1234 [add_noise [tones $t1k 0.35 {0.3 1234 0}] 0.002 13]

set thd_file [write_table [file join $data thd.txt] {time v(bp)} \
    [list $t2k $sine_1pct]]
set gain_file [write_table [file join $data gain.txt] {time v(vin) v(bp)} \
    [list $t2k [tones $t2k 0.35 {0.1 2000 0}] [tones $t2k 0.35 {0.05 2000 -70}]]]
set frequency_file [write_table [file join $data frequency.txt] {time v(x1)} \
    [list $t1k $sine_1234]]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test table-1.1 {ngspice wrdata table reads by column name} -body {
    set table [measure::read_table [file join $cases rc_tran.txt]]
    list [dict keys $table] [llength [measure::column $table time]] \
        [lindex [measure::column $table time] end] \
        [lindex [measure::column $table v(a)] 1]
} -result {{time v(a) v(b)} 212 0.002 0.00125663673}

test table-1.2 {values keep their sign and order} -body {
    set table [measure::read_table [file join $cases good.txt]]
    list [measure::column $table time] [measure::column $table v(b)]
} -result {{0.0 0.001 0.003} {-0.25 -0.5 0.75}}

test table-2.1 {missing file} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *no_such_file.txt*}

test table-2.2 {empty file} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: file is empty}

test table-2.3 {header without rows} -body {
    measure::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: no data rows}

test table-2.4 {rows without header} -body {
    measure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt: no header line*}

test table-2.5 {non-numeric field} -body {
    measure::read_table [file join $cases non_numeric.txt]
} -returnCodes error -match glob -result {*non_numeric.txt: line 3: non-numeric field "nan"}

test table-2.6 {ragged row} -body {
    measure::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt: line 3 has 2 fields, the header has 3}

test table-2.7 {repeated column name} -body {
    measure::read_table [file join $cases duplicate.txt]
} -returnCodes error -match glob -result {*duplicate.txt: column v(a) appears twice*}

test table-2.8 {missing signal} -body {
    measure::column [measure::read_table [file join $cases good.txt]] v(c)
} -returnCodes error -result {no column v(c) (columns: time, v(a), v(b))}

test table-2.9 {octal-looking and hexadecimal fields} -body {
    set path [makeFile " time v(a)\n 0 010\n 1 0x10\n" radix.txt]
    measure::read_table $path
} -returnCodes error -match glob -result {*line 3: non-numeric field "0x10"}

# ----------------------------------------------------------------------------
# Resampling and drift
# ----------------------------------------------------------------------------

test resample-1.1 {linear interpolation at uniform points} -body {
    measure::resample {0 1 3} {0 2 0} 0 3 4
} -result {0.0 2.0 1.0 0.0}

test resample-1.2 {window outside the data} -body {
    measure::resample {0 1 3} {0 2 0} 0 3.5 4
} -returnCodes error -result {window 0.0 to 3.5 lies outside the data (0 to 3)}

test resample-1.3 {time must increase} -body {
    measure::resample {0 1 1 3} {0 2 2 0} 0 3 4
} -returnCodes error -result {time does not increase at 1}

test drift-1.1 {rising and falling ramps} -body {
    set t {0.0 0.25 0.5 1.0}
    list [measure::drift $t {0.1 0.6 1.1 2.1} 0.2 0.7] \
        [measure::drift $t {2.1 1.6 1.1 0.1} 0.2 0.7]
} -result {1.0 -1.0}

# ----------------------------------------------------------------------------
# Tone, gain and THD
# ----------------------------------------------------------------------------

test tone-1.1 {amplitude and phase of a cosine} -body {
    lassign [measure::tone $t2k [tones $t2k 0.35 {0.1 2000 30}] 2000 0.0023 8] \
        amplitude phase
    list [near $amplitude 0.1 1e-4] [near $phase 30 0.05]
} -result {1 1}

test tone-1.2 {a sine lags its cosine by 90 degrees} -body {
    lassign [measure::tone $t2k [tones $t2k 0 {0.2 2000 -90}] 2000 0.001 4] \
        amplitude phase
    list [near $amplitude 0.2 2e-4] [near $phase -90 0.05]
} -result {1 1}

test tone-1.3 {RC low-pass from ngspice} -body {
    set table [measure::read_table [file join $cases rc_tran.txt]]
    set t [measure::column $table time]
    lassign [measure::tone $t [measure::column $table v(b)] 2000 0.001 2] \
        amplitude phase
    list [near $amplitude 0.6227 0.003] [near $phase -141.49 1.0]
} -result {1 1}

test tone-1.4 {too few rows for the window} -body {
    set t {0 3e-4 7e-4 1e-3}
    measure::tone $t [tones $t 0 {1 2000 0}] 2000 0 2
} -returnCodes error -result {too few rows: 4 between 0.0 and 0.001, need at least 5}

test gain-1.1 {half amplitude out is -6.02 dB} -body {
    set vin  [tones $t2k 0.35 {0.1 2000 0}]
    set vout [tones $t2k 0.2 {0.05 2000 -70}]
    set down [measure::gain_db $t2k $vin $vout 2000 0.001 10]
    set up   [measure::gain_db $t2k $vout $vin 2000 0.001 10]
    list [near $down -6.0206 0.01] [near $up 6.0206 0.01]
} -result {1 1}

test gain-1.2 {RC low-pass from ngspice} -body {
    set table [measure::read_table [file join $cases rc_tran.txt]]
    near [measure::gain_db [measure::column $table time] \
        [measure::column $table v(a)] [measure::column $table v(b)] \
        2000 0.001 2] -4.1147 0.02
} -result 1

# Three tones through a band-pass of centre 1987 Hz, Q 2 and peak gain 0.9
proc bandpass_tones {times centre q gain frequencies} {
    global pi
    set vin  {}
    set vout {}
    foreach time $times {
        set a 0.35
        set b 0.30
        foreach f $frequencies {
            set x [expr {$q * ($f / $centre - $centre / $f)}]
            set a [expr {$a + 0.01 * cos(2.0 * $pi * $f * $time)}]
            set b [expr {$b + 0.01 * $gain / sqrt(1.0 + $x * $x)
                * cos(2.0 * $pi * $f * $time - atan($x))}]
        }
        lappend vin $a
        lappend vout $b
    }
    return [list $vin $vout]
}

lassign [bandpass_tones $t2k 1987.0 2.0 0.9 {1800 2000 2200}] centre_in centre_out
set centre_file [write_table [file join $data centre.txt] {time v(vin) v(bp)} \
    [list $t2k $centre_in $centre_out]]
set centre_reference [write_table [file join $data centre_ac.txt] {f0_ac} {{1990.0}}]

test centre-1.1 {centre and peak gain of a known band-pass} -body {
    lassign [measure::centre $t2k $centre_in $centre_out {1800 2000 2200} 0.003 0.005] \
        centre gain
    list [near $centre 1987.0 0.01] [near $gain [expr {20.0 * log10(0.9)}] 0.001]
} -result {1 1}

test centre-1.2 {tones given in another order} -body {
    lassign [measure::centre $t2k $centre_in $centre_out {2200 1800 2000} 0.003 0.005] \
        centre
    near $centre 1987.0 0.01
} -result 1

test centre-1.3 {five tones by least squares, centre off the middle tone} -body {
    lassign [bandpass_tones $t2k 2093.0 2.0 1.0 {1600 1800 2000 2200 2400}] vin vout
    lassign [measure::centre $t2k $vin $vout {1600 1800 2000 2200 2400} 0.003 0.005] \
        centre gain
    list [near $centre 2093.0 0.01] [near $gain 0.0 0.001]
} -result {1 1}

test centre-1.4 {input and output swapped fail} -body {
    measure::centre $t2k $centre_out $centre_in {1800 2000 2200} 0.003 0.005
} -returnCodes error -match glob -result {tones do not fit a band-pass*}

test centre-2.1 {window without whole periods of each tone} -body {
    measure::centre $t2k $centre_in $centre_out {1800 2000 2200} 0.003 0.004
} -returnCodes error -match glob -result {*does not hold whole periods of 1800*}

test centre-2.2 {two tones are not enough} -body {
    measure::centre $t2k $centre_in $centre_out {1800 2200} 0.003 0.005
} -returnCodes error -result {needs at least three tones, got 2}

test centre-2.3 {a tone that is not there} -body {
    measure::centre $t2k $centre_in $centre_out {1800 2000 2200 2400} 0.003 0.005
} -returnCodes error -match glob -result {no tone at 2400* Hz: under 1% of the largest input tone}

test centre-3.1 {post step with the AC reference} -body {
    lassign [run_post centre --file $centre_file --in v(vin) --out v(bp) \
        --freq 1800 --freq 2000 --freq 2200 --start 0.003 --span 0.005 \
        --reference $centre_reference --reference-signal f0_ac --prefix released] \
        status output errors
    set found [figures $output]
    list $status [near [dict get $found released_hz] 1987.0 0.01] \
        [near [dict get $found released_agree_pct] [expr {100.0 * (1990.0 / 1987.0 - 1.0)}] 1e-3] \
        [dict exists $found released_gain_db] $errors
} -result {0 1 1 1 {}}

test centre-3.2 {post step without a reference prints no agreement} -body {
    lassign [run_post centre --file $centre_file --in v(vin) --out v(bp) \
        --freq 1800 --freq 2000 --freq 2200 --start 0.003 --span 0.005 --prefix c] \
        status output
    list $status [lsort [dict keys [figures $output]]]
} -result {0 {c_gain_db c_hz}}

test centre-3.3 {reference without its signal fails} -body {
    post_fails centre --file $centre_file --in v(vin) --out v(bp) \
        --freq 1800 --freq 2000 --freq 2200 --start 0.003 --span 0.005 \
        --reference $centre_reference --prefix c
} -result {failed {post.tcl: centre: --reference and --reference-signal go together}}

set origin_file [write_table [file join $data origin.txt] {t_ready} {{0.002}}]

test centre-3.5 {window counted from an origin} -body {
    lassign [run_post centre --file $centre_file --in v(vin) --out v(bp) \
        --freq 1800 --freq 2000 --freq 2200 --start 0.001 --span 0.005 \
        --origin $origin_file --origin-signal t_ready --prefix c] status output errors
    list $status [near [dict get [figures $output] c_hz] 1987.0 0.01] $errors
} -result {0 1 {}}

test centre-3.6 {an origin that moves the window off the record fails} -body {
    post_fails centre --file $centre_file --in v(vin) --out v(bp) \
        --freq 1800 --freq 2000 --freq 2200 --start 0.004 --span 0.005 \
        --origin $origin_file --origin-signal t_ready --prefix c
} -match glob -result {failed *}

test gain-2.1 {gain window counted from an origin, and the origin alone fails} -body {
    lassign [run_post gain --file $gain_file --in v(vin) --out v(bp) --freq 2000 \
        --start -0.001 --periods 10 --origin $origin_file --origin-signal t_ready \
        --name g] status output
    list $status [near [dict get [figures $output] g] -6.0206 0.01] \
        [post_fails gain --file $gain_file --in v(vin) --out v(bp) --freq 2000 \
            --start 0.001 --periods 10 --origin $origin_file --name g]
} -result {0 1 {failed {post.tcl: --origin and --origin-signal go together}}}

test centre-3.4 {garbled table fails} -body {
    post_fails centre --file [file join $cases non_numeric.txt] --in v(vin) \
        --out v(bp) --freq 1800 --freq 2000 --freq 2200 --start 0.003 \
        --span 0.005 --prefix c
} -match glob -result {failed *}

test thd-1.1 {1.0% second harmonic} -body {
    set thd [measure::thd $t2k $sine_1pct 2000 0.0013 10]
    list [near $thd 1.0 0.02] $thd
} -match glob -result {1 *}

test thd-1.2 {0.5% second and 0.3% third harmonic} -body {
    set thd [measure::thd $t2k $sine_mixed 2000 0.0021 12]
    list [near $thd [expr {hypot(0.5, 0.3)}] 0.02] $thd
} -match glob -result {1 *}

test thd-1.3 {pure sine} -body {
    expr {[measure::thd $t2k $sine_pure 2000 0.0005 10] < 0.01}
} -result 1

test thd-1.4 {second harmonic alone} -body {
    near [measure::thd $t2k $sine_mixed 2000 0.0021 12 2] 0.5 0.02
} -result 1

test thd-1.5 {whole periods only} -body {
    measure::thd $t2k $sine_pure 2000 0.0005 2.5
} -returnCodes error -result {periods must be a whole number of at least 1: "2.5"}

test thd-1.6 {window past the record} -body {
    measure::thd $t2k $sine_pure 2000 0.006 10
} -returnCodes error -result {window 0.006 to 0.011 lies outside the data (0.0 to 0.01)}

# ----------------------------------------------------------------------------
# Crossings, frequency and counting
# ----------------------------------------------------------------------------

test crossings-1.1 {rising edges only} -body {
    measure::crossings {0 1 2 3} {0 1 0 1} 0.5 0.1
} -result {0.5 2.5}

test crossings-1.2 {hysteresis stops noise from double counting} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {$i * 1e-3}]
        set phase [expr {fmod($time, 1.0)}]
        lappend t $time
        lappend v [expr {$phase < 0.5 ? 2.0 * $phase : 2.0 - 2.0 * $phase}]
    }
    set v [add_noise $v 0.01 16]
    set edges [measure::crossings $t $v 0.5 0.05]
    set plain [measure::crossings $t $v 0.5 0.0]
    list [llength $edges] [near [lindex $edges 0] 0.25 0.01] \
        [near [lindex $edges 2] 2.25 0.01] [expr {[llength $plain] > 3}]
} -result {3 1 1 1}

test frequency-1.1 {1.234 kHz within 0.1%} -body {
    set f [measure::frequency $t1k $sine_1234 0.35 0.005 0.001 0.012]
    list [near $f 1234 1.234] $f
} -match glob -result {1 *}

test frequency-1.2 {fewer than three crossings} -body {
    measure::frequency $t1k $sine_1234 0.35 0.005 0.001 0.002
} -returnCodes error -result {only 1 rising crossings between 0.001 and 0.002, need at least 3}

test count-1.1 {edge on the start counts, edge on the stop does not} -body {
    measure::count_cycles {0 1 2 3 4} 1 3
} -result 2

# A 32.768 kHz clock holds 32.768 periods in 1 ms, so the count is 33 or 32
# with the phase. Falling edges would give the other count at these phases.
foreach {index fraction count} {2 0.4 33 3 0.9 32} {
    test count-1.$index "clock at phase $fraction of a period" -body {
        set period 30.517578125e-6
        set phase [expr {$fraction * $period}]
        lassign [clock_wave $period $phase 2e-3 1e-9] t v
        set edges [measure::crossings $t $v 0.5 0.1]
        set t_start 0.0
        set t_stop  1e-3
        set expected 0
        for {set k 0} {$phase + $k * $period < $t_stop} {incr k} {
            if {$phase + $k * $period >= $t_start} {
                incr expected
            }
        }
        list $expected [measure::count_cycles $edges $t_start $t_stop]
    } -result [list $count $count]
}

# ----------------------------------------------------------------------------
# Oscillator start-up
# ----------------------------------------------------------------------------

set t_osc [irregular_times 0.02 2e-6 14]
set grown [burst $t_osc 0.35 2000 1e-4 {logistic 0.2 0.002 0.6e-3}]
set osc_file [write_table [file join $data osc.txt] {time v(x2)} \
    [list $t_osc $grown]]

test startup-1.1 {period amplitudes after enable} -body {
    set periods [measure::period_amplitudes $t_osc $grown 0.35 0.005 1e-4]
    lassign [lindex $periods end] start amplitude
    list [near $start [expr {1e-4 + 38 * 0.5e-3}] 1e-8] [near $amplitude 0.2 1e-4]
} -result {1 1}

# The expected count comes from the envelope at the quarter points of each
# period, independently of sampling and crossings.
test startup-1.2 {logistic growth to 90%} -body {
    set expected ""
    for {set k 0} {$k < 40} {incr k} {
        set a [expr {([logistic 0.2 0.002 0.6e-3 [expr {($k + 0.25) * 0.5e-3}]]
            + [logistic 0.2 0.002 0.6e-3 [expr {($k + 0.75) * 0.5e-3}]]) / 2.0}]
        if {$a >= 0.9 * 0.2} {
            set expected $k
            break
        }
    }
    set periods [measure::startup_periods $t_osc $grown 1e-4 0.35 0.005]
    list $expected [near $periods $expected 0.01]
} -result {8 1}

# A settling swing of 0.3 V just after enable, then the logistic growth
test startup-1.5 {an early settling swing before the oscillation} -body {
    set glitch {}
    foreach time $t_osc value $grown {
        if {$time > 1e-4 && $time < 6e-4} {
            set value [expr {$value + 0.3 * sin(2.0 * $pi * ($time - 1e-4) / 5e-4)}]
        }
        lappend glitch $value
    }
    set plain [measure::startup_periods $t_osc $grown 1e-4 0.35 0.005]
    set swung [measure::startup_periods $t_osc $glitch 1e-4 0.35 0.005]
    list [near $plain 8 0.01] [near $swung $plain 0.01]
} -result {1 1}

# A slow swing of 1 ms after enable, then an oscillation from 0.3 V that decays to 0.2 V
test startup-1.6 {a slow settling swing, then an oscillation that starts above its final amplitude} -body {
    set t [irregular_times 0.02 2e-6 16]
    set values {}
    foreach time $t {
        set value 0.35
        if {$time > 1e-4 && $time < 1.1e-3} {
            set value [expr {$value + 0.25 * sin(2.0 * $pi * ($time - 1e-4) / 1e-3)}]
        } elseif {$time >= 1.2e-3} {
            set x [expr {$time - 1.2e-3}]
            set value [expr {$value - (0.2 + 0.1 * exp(-$x / 1e-3)) * sin(2.0 * $pi * 2000 * $x)}]
        }
        lappend values $value
    }
    # The first rising crossing of the oscillation is half a period after it starts.
    near [measure::startup_periods $t $values 1e-4 0.35 0.005] [expr {(1.45e-3 - 1e-4) * 2000}] 0.01
} -result 1

test startup-1.3 {still growing} -body {
    set t [irregular_times 0.015 2e-6 15]
    measure::startup_periods $t [burst $t 0.35 2000 1e-4 {exponential 0.01 5e-3}] \
        1e-4 0.35 0.005
} -returnCodes error -match glob -result {not settled: *}

test startup-1.4 {fewer than ten periods} -body {
    set t [lrange $t_osc 0 [lsearch -sorted -real -bisect $t_osc 0.004]]
    measure::startup_periods $t [lrange $grown 0 [llength $t]-1] 1e-4 0.35 0.005
} -returnCodes error -result {only 5 periods after enable, need at least 10}

# ----------------------------------------------------------------------------
# Worst case and figures
# ----------------------------------------------------------------------------

foreach {index values mode result} {
    1  {a 1 b -3}  absmax {b -3}
    2  {b -3 a 1}  absmax {b -3}
    3  {a 1 b -3}  min    {b -3}
    4  {b -3 a 1}  min    {b -3}
    5  {a 1 b -3}  max    {a 1}
    6  {b -3 a 1}  max    {a 1}
    7  {a 2 b -2}  absmax {a 2}
    8  {b -2 a 2}  absmax {b -2}
} {
    test worst-1.$index "$mode of $values" -body {
        measure::worst $values $mode
    } -result $result
}

test worst-2.1 {empty dict} -body {
    measure::worst {} max
} -returnCodes error -result {no values to choose from}

test worst-2.2 {non-numeric value} -body {
    measure::worst {a 1 b x} max
} -returnCodes error -result {value of b is not a finite number: "x"}

test worst-2.3 {unknown mode} -body {
    measure::worst {a 1} mean
} -returnCodes error -result {bad mode "mean": must be max, min or absmax}

test emit-1.1 {six significant digits} -body {
    measure::emit thd_pct 0.123456789
    measure::emit burst_gain_db -6.0205999
} -output "thd_pct = 0.123457\nburst_gain_db = -6.0206\n"

test emit-1.2 {non-numeric value} -body {
    measure::emit thd_pct abc
} -returnCodes error -result {figure thd_pct is not a finite number: "abc"}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

test post-1.1 {thd} -body {
    lassign [run_post thd --file $thd_file --signal v(bp) --freq 2000 \
        --start 0.005 --periods 10 --name thd_pct] status output errors
    set thd [dict get [figures $output] thd_pct]
    list $status [near $thd 1.0 0.02] $errors
} -result {0 1 {}}

test post-1.2 {gain} -body {
    lassign [run_post gain --file $gain_file --in v(vin) --out v(bp) \
        --freq 2000 --start 0.001 --periods 10 --name burst_gain_db] \
        status output errors
    list $status [near [dict get [figures $output] burst_gain_db] -6.0206 0.01]
} -result {0 1}

test post-1.3 {frequency} -body {
    lassign [run_post frequency --file $frequency_file --signal v(x1) \
        --level 0.35 --hysteresis 0.005 --start 0.001 --stop 0.012 \
        --name f_osc_hz] status output errors
    list $status [near [dict get [figures $output] f_osc_hz] 1234 1.234]
} -result {0 1}

test post-1.4 {startup} -body {
    lassign [run_post startup --file $osc_file --signal v(x2) --enable 0.0001 \
        --level 0.35 --hysteresis 0.005 --name startup_periods] status output
    list $status $output
} -result [list 0 "startup_periods = 8\n"]

test post-1.5 {count} -body {
    lassign [clock_wave 30.517578125e-6 [expr {0.4 * 30.517578125e-6}] 2e-3 1e-9] t v
    set path [write_table [file join $data clock.txt] {time v(clk)} [list $t $v]]
    lassign [run_post count --file $path --signal v(clk) --level 0.5 \
        --hysteresis 0.1 --start 0 --stop 1e-3 --name cycles] status output
    list $status $output
} -result [list 0 "cycles = 33\n"]

test post-1.6 {drift per signal and worst} -body {
    set t {0.0 0.001 0.002}
    set path [write_table [file join $data drift.txt] {time v(b1) v(b2) i(vdd)} \
        [list $t {0.5 0.501 0.502} {0.3 0.297 0.294} {1e-6 1e-6 1e-6}]]
    lassign [run_post drift --file $path --signal v(b1) --signal v(b2) \
        --signal i(vdd) --start 0.0005 --stop 0.0015 --prefix drift_mv \
        --scale 1000] status output
    list $status $output
} -result [list 0 "drift_mv_b1 = 1\ndrift_mv_b2 = -3\ndrift_mv_i_vdd = 0\nworst_drift_mv = -3\n"]

test post-1.7 {relative file taken from SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $data
} -body {
    lassign [run_post gain --file gain.txt --in v(vin) --out v(bp) \
        --freq 2000 --start 0.001 --periods 10 --name g] status output
    list $status [near [dict get [figures $output] g] -6.0206 0.01]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 1}

test post-1.8 {help} -body {
    lassign [run_post help] status output errors
    list $status [string match "usage: *SIGNOFF_DIR*" $output] $errors
} -result {0 1 {}}

# Garbled input and bad command lines
foreach {index file signal message} {
    1  no_such_file.txt  v(bp)  {post.tcl: cannot read *no_such_file.txt*}
    2  empty.txt         v(a)   {post.tcl: *empty.txt: file is empty}
    3  header_only.txt   v(a)   {post.tcl: *header_only.txt: no data rows}
    4  no_header.txt     v(a)   {post.tcl: *no_header.txt: no header line*}
    5  non_numeric.txt   v(a)   {post.tcl: *non_numeric.txt: line 3: non-numeric field "nan"}
    6  ragged.txt        v(a)   {post.tcl: *ragged.txt: line 3 has 2 fields, the header has 3}
    7  duplicate.txt     v(a)   {post.tcl: *duplicate.txt: column v(a) appears twice*}
    8  good.txt          v(c)   {post.tcl: *good.txt: no column v(c) (columns: time, v(a), v(b))}
} {
    test post-2.$index "front end rejects $file" -body {
        post_fails thd --file [file join $cases $file] --signal $signal \
            --freq 2000 --start 0 --periods 1 --name thd_pct
    } -match glob -result [list failed $message]
}

test post-2.9 {too few rows for the request} -body {
    post_fails thd --file [file join $cases good.txt] --signal v(a) \
        --freq 2000 --start 0 --periods 1 --name thd_pct
} -match glob -result {failed {post.tcl: too few rows: *}}

test post-2.10 {signal missing from the file, relative to SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $cases
} -body {
    post_fails drift --file good.txt --signal v(a) --signal v(x9) \
        --start 0 --stop 0.001 --prefix drift_mv
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {failed {post.tcl: *good.txt: no column v(x9) *}}

foreach {index arguments message} {
    11  {}
        {post.tcl: no subcommand *}
    12  {fft --file x}
        {post.tcl: unknown subcommand "fft": *}
    13  {thd --file F --signal v(bp) --freq 2000 --start 0 --periods 1}
        {post.tcl: thd: missing option --name}
    14  {thd --file F --signal v(bp) --freq 2000 --start 0 --periods 1 --name x --window 1}
        {post.tcl: thd: unknown option "--window"}
    15  {thd --file F --signal v(bp) --freq 2000 --start 0 --periods --name x}
        {post.tcl: thd: option --periods has no value}
    16  {thd --file F --signal v(bp) --freq 2k --start 0 --periods 1 --name x}
        {post.tcl: --freq is not a finite number: "2k"}
    17  {thd --file F --signal v(bp) --freq 2000 --start 0 --periods 1 --name x --name y}
        {post.tcl: thd: option --name given twice}
    18  {frequency --file F --signal v(x1) --level 0.35 --hysteresis -1 --start 0 --stop 1 --name f}
        {post.tcl: --hysteresis must not be negative: -1}
    19  {gain --file F --in v(a) --out v(b) --freq 2000 --start 0 --periods 1 --name 9x}
        {post.tcl: --name needs a name of letters, digits and _, got "9x"}
} {
    test post-2.$index "bad command line: $arguments" -body {
        post_fails {*}$arguments
    } -match glob -result [list failed $message]
}

test post-2.20 {startup that has not settled} -body {
    set t [irregular_times 0.015 2e-6 15]
    set path [write_table [file join $data growing.txt] {time v(x2)} \
        [list $t [burst $t 0.35 2000 1e-4 {exponential 0.01 5e-3}]]]
    post_fails startup --file $path --signal v(x2) --enable 0.0001 \
        --level 0.35 --hysteresis 0.005 --name startup_periods
} -match glob -result {failed {post.tcl: not settled: *}}

# ----------------------------------------------------------------------------
# Dynamic range
# ----------------------------------------------------------------------------

# Runs with a gain of 0.5 and THD of 8% per volt of input amplitude, all
# second harmonic: 0.4%, 0.8% and 1.6%. The 1% point is at 0.125 V, where the
# output is 62.5 mV peak, 44.194 mV rms, 52.907 dB over 100 uV of noise.
set dr_times [irregular_times 0.006 2.5e-6 21]
set dr_files {}
foreach {name amplitude} {dr_small.txt 0.05 dr_middle.txt 0.1 dr_large.txt 0.2} {
    set output [expr {0.5 * $amplitude}]
    set second [expr {0.08 * $amplitude * $output}]
    lappend dr_files [write_table [file join $data $name] {time v(vin) v(bp)} \
        [list $dr_times [tones $dr_times 0.35 [list $amplitude 2000 0]] \
            [tones $dr_times 0.35 [list $output 2000 -30] [list $second 4000 40]]]]
}
set dr_noise [file join $cases dr_noise.txt]
set dr_common [list --input v(vin) --signal v(bp) --freq 2000 --start 0.001 \
    --periods 8 --noise-signal onoise_total --prefix dr]

proc dr_arguments {files args} {
    global dr_common
    set arguments [list dr]
    foreach path $files {
        lappend arguments --file $path
    }
    return [concat $arguments $dr_common $args]
}

test dr-1.1 {1% point between the two runs that bracket it} -body {
    lassign [run_post {*}[dr_arguments $dr_files --noise $dr_noise]] status output errors
    set found [figures $output]
    list $status [near [dict get $found dr_db] 52.907 0.02] \
        [near [dict get $found dr_input_mv] 125.0 0.2] \
        [near [dict get $found dr_signal_mv] 44.194 0.05] \
        [near [dict get $found dr_noise_uv] 100.0 1e-6] $errors
} -result {0 1 1 1 1 {}}

test dr-1.2 {runs given largest first} -body {
    lassign [run_post {*}[dr_arguments [lreverse $dr_files] --noise $dr_noise]] \
        status output
    list $status [near [dict get [figures $output] dr_db] 52.907 0.02]
} -result {0 1}

test dr-2.1 {THD never reaches the limit} -body {
    post_fails {*}[dr_arguments $dr_files --noise $dr_noise --limit 5]
} -match glob -result {failed {post.tcl: dr: THD stays below 5% up to the largest input, *}}

test dr-2.2 {THD already above the limit at the smallest input} -body {
    post_fails {*}[dr_arguments $dr_files --noise $dr_noise --limit 0.2]
} -match glob -result {failed {post.tcl: dr: THD is already *% at the smallest input, *}}

test dr-2.3 {one run only} -body {
    post_fails {*}[dr_arguments [lrange $dr_files 0 0] --noise $dr_noise]
} -result {failed {post.tcl: dr: needs at least two --file runs}}

test dr-2.4 {noise table without the noise column} -body {
    post_fails {*}[dr_arguments $dr_files --noise [file join $cases good.txt]]
} -match glob -result {failed {post.tcl: *good.txt: no column onoise_total *}}

test dr-2.5 {noise of zero} -body {
    post_fails {*}[dr_arguments $dr_files --noise [file join $cases dr_noise_zero.txt]]
} -match glob -result {failed {post.tcl: *dr_noise_zero.txt: noise must be positive: 0*}}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

if {[info exists saved_signoff_dir]} {
    set env(SIGNOFF_DIR) $saved_signoff_dir
}

cleanupTests
file delete -force $scratch
