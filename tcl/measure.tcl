# ----------------------------------------------------------------------------
# measure.tcl   Waveform measurements on ngspice wrdata tables
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_text read_table column resample tone thd crossings frequency \
        count_cycles period_amplitudes startup_periods gain_db worst drift emit

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable samples_per_period 64
    variable settle_periods     5
    variable settle_tolerance   0.02
    variable startup_fraction   0.9
    variable startup_minimum    10
    variable pi                 [expr {acos(-1.0)}]
}

# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

# Fields are matched as decimals and converted with scan, because expr would
# read a field such as 010 as an octal integer.
proc measure::Number {value what} {
    variable number_pattern
    if {![regexp $number_pattern $value] || [scan $value %e number] != 1
            || abs($number) > 1.7976931348623157e308} {
        error "$what is not a finite number: \"$value\""
    }
    return $number
}

proc measure::Positive {value what} {
    set number [Number $value $what]
    if {$number <= 0} {
        error "$what must be positive: $value"
    }
    return $number
}

proc measure::Count {value what {minimum 1}} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d number] != 1
            || $number < $minimum} {
        error "$what must be a whole number of at least $minimum: \"$value\""
    }
    return $number
}

proc measure::CheckSeries {t v} {
    if {[llength $t] != [llength $v]} {
        error "time and signal differ in length ([llength $t] and [llength $v])"
    }
    if {[llength $t] < 2} {
        error "too few rows: [llength $t]"
    }
    set previous [lindex $t 0]
    foreach time [lrange $t 1 end] {
        if {$time <= $previous} {
            error "time does not increase at $time"
        }
        set previous $time
    }
}

# Window ends computed as t0 + periods/f can land a few ulps past the last
# row, so a margin of 1e-9 of the record is accepted at each end.
proc measure::CheckWindow {t t0 t1} {
    set first  [lindex $t 0]
    set last   [lindex $t end]
    set margin [expr {1e-9 * ($last - $first)}]
    if {$t1 <= $t0} {
        error "window end $t1 is not after its start $t0"
    }
    if {$t0 < $first - $margin || $t1 > $last + $margin} {
        error "window $t0 to $t1 lies outside the data ($first to $last)"
    }
}

proc measure::CheckRows {t t0 t1 minimum} {
    set rows 0
    foreach time $t {
        if {$time >= $t0 && $time <= $t1} {
            incr rows
        }
    }
    if {$rows < $minimum} {
        error "too few rows: $rows between $t0 and $t1, need at least $minimum"
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Returns the whole text of a file, and fails on a file that can't be read
# or holds only white space.
proc measure::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} chan]} {
        error "cannot read $path"
    }
    try {
        set text [read $chan]
    } finally {
        close $chan
    }
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return $text
}

proc measure::read_table {path} {
    variable number_pattern

    set text [read_text $path]

    # header
    set lines [split [string trimright $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path: no header line"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "$path: no header line (line 1 holds numbers)"
        }
    }
    foreach name $names {
        if {[llength [lsearch -exact -all $names $name]] > 1} {
            error "$path: column $name appears twice (wrdata needs wr_singlescale\
                and real data)"
        }
    }
    set width [llength $names]

    # rows
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $number has [llength $fields] fields,\
                the header has $width"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number_pattern $field] || [scan $field %e value] != 1
                    || abs($value) > 1.7976931348623157e308} {
                error "$path: line $number: non-numeric field \"$field\""
            }
            lappend columns($index) $value
            incr index
        }
    }
    if {$number == 1} {
        error "$path: no data rows"
    }

    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $columns($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (columns: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

proc measure::Interpolate {t v time} {
    set last  [expr {[llength $t] - 2}]
    set index [lsearch -sorted -increasing -real -bisect $t $time]
    if {$index < 0} {
        set index 0
    } elseif {$index > $last} {
        set index $last
    }
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set v0 [lindex $v $index]
    set v1 [lindex $v $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::resample {t v t0 t1 n} {
    set t0 [Number $t0 "start time"]
    set t1 [Number $t1 "stop time"]
    set n  [Count $n "sample count" 2]
    CheckSeries $t $v
    CheckWindow $t $t0 $t1

    set samples {}
    set span [expr {$t1 - $t0}]
    for {set k 0} {$k < $n - 1} {incr k} {
        lappend samples [Interpolate $t $v [expr {$t0 + $span * $k / ($n - 1)}]]
    }
    lappend samples [Interpolate $t $v $t1]
    return $samples
}

proc measure::drift {t v t0 t1} {
    set t0 [Number $t0 "start time"]
    set t1 [Number $t1 "stop time"]
    CheckSeries $t $v
    CheckWindow $t $t0 $t1
    return [expr {[Interpolate $t $v $t1] - [Interpolate $t $v $t0]}]
}

# ----------------------------------------------------------------------------
# Spectral measurements
# ----------------------------------------------------------------------------

# One DFT bin of a uniform record. The angle is reduced as an integer
# product first to keep it exact over long records.
proc measure::Bin {record k} {
    variable pi
    set n    [llength $record]
    set real 0.0
    set imag 0.0
    set i    0
    foreach x $record {
        set angle [expr {2.0 * $pi * (($k * $i) % $n) / $n}]
        set real  [expr {$real + $x * cos($angle)}]
        set imag  [expr {$imag - $x * sin($angle)}]
        incr i
    }
    return [list [expr {2.0 * hypot($real, $imag) / $n}] [expr {atan2($imag, $real)}]]
}

# The record covers whole periods from t0, sampled without its closing point.
proc measure::Record {t v f t0 periods per_period minimum_rows} {
    set t1 [expr {$t0 + $periods / $f}]
    CheckSeries $t $v
    CheckWindow $t $t0 $t1
    CheckRows $t $t0 $t1 $minimum_rows
    set n [expr {$periods * $per_period}]
    return [lrange [resample $t $v $t0 $t1 [expr {$n + 1}]] 0 end-1]
}

# Phase is in degrees, for a cosine referred to t = 0.
proc measure::tone {t v f t0 periods} {
    variable samples_per_period
    variable pi
    set f       [Positive $f "frequency"]
    set t0      [Number $t0 "start time"]
    set periods [Count $periods "periods"]

    set record [Record $t $v $f $t0 $periods $samples_per_period \
        [expr {2 * $periods + 1}]]
    lassign [Bin $record $periods] amplitude angle

    set cycles [expr {$f * $t0 - floor($f * $t0)}]
    set phase  [expr {fmod($angle * 180.0 / $pi - 360.0 * $cycles, 360.0)}]
    if {$phase > 180.0} {
        set phase [expr {$phase - 360.0}]
    } elseif {$phase <= -180.0} {
        set phase [expr {$phase + 360.0}]
    }
    return [list $amplitude $phase]
}

proc measure::thd {t v f0 t0 periods {harmonics 9}} {
    variable samples_per_period
    set f0        [Positive $f0 "frequency"]
    set t0        [Number $t0 "start time"]
    set periods   [Count $periods "periods"]
    set harmonics [Count $harmonics "harmonics" 2]

    set per_period [expr {max($samples_per_period, 8 * $harmonics)}]
    set record [Record $t $v $f0 $t0 $periods $per_period \
        [expr {2 * $harmonics * $periods + 1}]]

    set fundamental [lindex [Bin $record $periods] 0]
    if {$fundamental == 0.0} {
        error "no fundamental at $f0 Hz"
    }
    set sum 0.0
    for {set h 2} {$h <= $harmonics} {incr h} {
        set amplitude [lindex [Bin $record [expr {$h * $periods}]] 0]
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

proc measure::gain_db {t vin vout f t0 periods} {
    set input  [lindex [tone $t $vin $f $t0 $periods] 0]
    set output [lindex [tone $t $vout $f $t0 $periods] 0]
    if {$input == 0.0} {
        error "no input tone at $f Hz"
    }
    if {$output == 0.0} {
        error "no output tone at $f Hz"
    }
    return [expr {20.0 * log10($output / $input)}]
}

# Centre frequency and peak gain of a second-order band-pass from three or
# more tones read together over one window, from their magnitudes alone:
# 1/|H|^2 = a + b f^2 + c / f^2, with f0^4 = c / b and a peak gain of
# 1 / sqrt(a + 2 sqrt(b c)). The window must hold whole periods of every
# tone, so each tone's bin rejects the others. More than three tones are
# fitted by least squares.
proc measure::centre {t vin vout frequencies t0 span} {
    set t0   [Number $t0 "start time"]
    set span [Positive $span "window"]
    if {[llength $frequencies] < 3} {
        error "needs at least three tones, got [llength $frequencies]"
    }
    set rows {}
    foreach f $frequencies {
        set f [Positive $f "frequency"]
        set cycles [expr {$span * $f}]
        set periods [expr {round($cycles)}]
        if {$periods < 1 || abs($cycles - $periods) > 1e-6 * $cycles} {
            error "window of $span s does not hold whole periods of $f Hz"
        }
        set input  [lindex [tone $t $vin $f $t0 $periods] 0]
        set output [lindex [tone $t $vout $f $t0 $periods] 0]
        if {$input == 0.0 || $output == 0.0} {
            error "no tone at $f Hz"
        }
        lappend rows [list [expr {1.0}] [expr {$f * $f}] [expr {1.0 / ($f * $f)}] \
            [expr {($input / $output) ** 2}] $input $f]
    }
    set largest 0.0
    foreach row $rows {
        set largest [expr {max($largest, [lindex $row 4])}]
    }
    foreach row $rows {
        if {[lindex $row 4] < 0.01 * $largest} {
            error "no tone at [lindex $row 5] Hz: under 1% of the largest input tone"
        }
    }
    lassign [LeastSquares3 $rows] a b c
    if {$b <= 0.0 || $c <= 0.0 || $a + 2.0 * sqrt($b * $c) <= 0.0} {
        error [format "tones do not fit a band-pass (a %.4g, b %.4g, c %.4g)" $a $b $c]
    }
    return [list [expr {($c / $b) ** 0.25}] \
        [expr {-10.0 * log10($a + 2.0 * sqrt($b * $c))}]]
}

# Normal equations of rows {x1 x2 x3 y}, solved by Cramer's rule. The
# columns are scaled to unit size first, since f^2 and 1/f^2 differ by
# fourteen orders.
proc measure::LeastSquares3 {rows} {
    set scale {0.0 0.0 0.0}
    foreach row $rows {
        for {set i 0} {$i < 3} {incr i} {
            lset scale $i [expr {max([lindex $scale $i], abs([lindex $row $i]))}]
        }
    }
    set m {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set r {0.0 0.0 0.0}
    foreach row $rows {
        set y [lindex $row 3]
        for {set i 0} {$i < 3} {incr i} {
            set xi [expr {[lindex $row $i] / [lindex $scale $i]}]
            lset r $i [expr {[lindex $r $i] + $xi * $y}]
            for {set j 0} {$j < 3} {incr j} {
                set xj [expr {[lindex $row $j] / [lindex $scale $j]}]
                lset m $i $j [expr {[lindex $m $i $j] + $xi * $xj}]
            }
        }
    }
    set det [Det3 $m]
    if {abs($det) < 1e-12} {
        error "tones too close together to fit"
    }
    set result {}
    for {set k 0} {$k < 3} {incr k} {
        set mk $m
        for {set i 0} {$i < 3} {incr i} {
            lset mk $i $k [lindex $r $i]
        }
        lappend result [expr {[Det3 $mk] / $det / [lindex $scale $k]}]
    }
    return $result
}

proc measure::Det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g)
        + $c * ($d * $h - $e * $g)}]
}

# ----------------------------------------------------------------------------
# Crossings and periods
# ----------------------------------------------------------------------------

# A rising crossing counts once the signal has gone from below
# level - hysteresis to above level + hysteresis. Its time is the last upward
# pass through level on the way, so noise inside the band is never counted.
proc measure::crossings {t v level hysteresis} {
    set level      [Number $level "level"]
    set hysteresis [Number $hysteresis "hysteresis"]
    if {$hysteresis < 0} {
        error "hysteresis must not be negative: $hysteresis"
    }
    CheckSeries $t $v

    set low   [expr {$level - $hysteresis}]
    set high  [expr {$level + $hysteresis}]
    set times {}
    set previous_time  [lindex $t 0]
    set previous_value [lindex $v 0]
    set armed [expr {$previous_value < $low}]
    set mark  ""
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        if {$armed && $previous_value < $level && $value >= $level} {
            set mark [expr {$previous_time + ($time - $previous_time)
                * ($level - $previous_value) / ($value - $previous_value)}]
        }
        if {$armed && $mark ne "" && $value >= $high} {
            lappend times $mark
            set armed 0
            set mark  ""
        }
        if {$value < $low} {
            set armed 1
            set mark  ""
        }
        set previous_time  $time
        set previous_value $value
    }
    return $times
}

proc measure::frequency {t v level hysteresis t0 t1} {
    set t0 [Number $t0 "start time"]
    set t1 [Number $t1 "stop time"]
    if {$t1 <= $t0} {
        error "window end $t1 is not after its start $t0"
    }

    set inside {}
    foreach time [crossings $t $v $level $hysteresis] {
        if {$time >= $t0 && $time <= $t1} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        error "only [llength $inside] rising crossings between $t0 and $t1,\
            need at least 3"
    }
    return [expr {([llength $inside] - 1)
        / ([lindex $inside end] - [lindex $inside 0])}]
}

proc measure::count_cycles {clock_times t_start t_stop} {
    set t_start [Number $t_start "start time"]
    set t_stop  [Number $t_stop "stop time"]
    if {$t_stop <= $t_start} {
        error "window end $t_stop is not after its start $t_start"
    }
    set count 0
    foreach time $clock_times {
        set time [Number $time "clock edge"]
        if {$time >= $t_start && $time < $t_stop} {
            incr count
        }
    }
    return $count
}

# Each entry is {start stop amplitude}. The crossing points lie on level, so
# level seeds the extremes of every period.
proc measure::Periods {t v level hysteresis t0} {
    set t0 [Number $t0 "start time"]
    set edges {}
    foreach time [crossings $t $v $level $hysteresis] {
        if {$time >= $t0} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 2} {
        error "no whole period after $t0 (found [llength $edges] rising crossings)"
    }

    set periods {}
    set index   [lsearch -sorted -increasing -real -bisect $t [lindex $edges 0]]
    set index   [expr {max($index, 0)}]
    set count   [llength $t]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set high $level
        set low  $level
        while {$index < $count && [lindex $t $index] <= $stop} {
            if {[lindex $t $index] >= $start} {
                set value [lindex $v $index]
                set high  [expr {max($high, $value)}]
                set low   [expr {min($low, $value)}]
            }
            incr index
        }
        incr index -1
        lappend periods [list $start $stop [expr {($high - $low) / 2.0}]]
    }
    return $periods
}

proc measure::period_amplitudes {t v level hysteresis t0} {
    set result {}
    foreach period [Periods $t $v $level $hysteresis $t0] {
        lassign $period start stop amplitude
        lappend result [list $start $amplitude]
    }
    return $result
}

proc measure::startup_periods {t v t_enable level hysteresis} {
    variable settle_periods
    variable settle_tolerance
    variable startup_fraction
    variable startup_minimum

    set periods [Periods $t $v $level $hysteresis $t_enable]
    set count   [llength $periods]
    if {$count < $startup_minimum} {
        error "only $count periods after enable, need at least $startup_minimum"
    }

    # final amplitude and frequency
    set tail [lrange $periods end-[expr {$settle_periods - 1}] end]
    set sum 0.0
    foreach period $tail {
        set sum [expr {$sum + [lindex $period 2]}]
    }
    set final [expr {$sum / $settle_periods}]
    foreach period $tail {
        set offset [expr {abs([lindex $period 2] - $final)}]
        if {$offset > $settle_tolerance * $final} {
            error [format "not settled: a period of the last %d is %.3g%% off\
                their mean amplitude %.6g" $settle_periods \
                [expr {100.0 * $offset / $final}] $final]
        }
    }
    set f_final [expr {$settle_periods
        / ([lindex $tail end 1] - [lindex $tail 0 0])}]

    # First period from which every period holds 90 percent and lasts
    # within a quarter of the final period. A settling swing right after
    # enable can cross the level before the oscillation starts, so neither a
    # lone early period nor one of another length counts.
    set threshold [expr {$startup_fraction * $final}]
    set first ""
    foreach period $periods {
        lassign $period start stop amplitude
        set length_error [expr {abs(($stop - $start) * $f_final - 1.0)}]
        if {$amplitude < $threshold || $length_error > 0.25} {
            set first ""
        } elseif {$first eq ""} {
            set first $start
        }
    }
    if {$first eq ""} {
        error "no period reaches [expr {100 * $startup_fraction}]% of the final amplitude"
    }
    return [expr {($first - $t_enable) * $f_final}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc measure::worst {values mode} {
    switch -exact -- $mode {
        max - min - absmax {}
        default {
            error "bad mode \"$mode\": must be max, min or absmax"
        }
    }
    if {[catch {dict size $values} size]} {
        error "values are not a dict: $size"
    }
    if {$size == 0} {
        error "no values to choose from"
    }

    set found 0
    dict for {key value} $values {
        set number [Number $value "value of $key"]
        switch -exact -- $mode {
            max     {set score $number}
            min     {set score [expr {-$number}]}
            absmax  {set score [expr {abs($number)}]}
        }
        if {!$found || $score > $worst_score} {
            set found       1
            set worst_key   $key
            set worst_value $value
            set worst_score $score
        }
    }
    return [list $worst_key $worst_value]
}

proc measure::FigureLine {name value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $name]} {
        error "bad figure name \"$name\""
    }
    return [format "%s = %.6g" $name [Number $value "figure $name"]]
}

proc measure::emit {name value} {
    puts [FigureLine $name $value]
}
