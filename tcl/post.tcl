#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# post.tcl   Testbench post step, figures from wrdata files
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require measure 1.0

namespace eval post {
    variable usage {usage: tclsh tcl/post.tcl SUBCOMMAND --option value ...

Reads a table written by ngspice (set wr_singlescale, set wr_vecnames,
wrdata FILE v(a) v(b) ...) and prints each figure as a line "name = value".
Times are in s and frequencies in Hz. A relative --file is taken from the
folder in $SIGNOFF_DIR when that variable is set, else from the current
folder. On any error one line goes to stderr, nothing goes to stdout, and
the exit status is 1.

Subcommands and options (all required unless a default is shown):

  thd        --file F --signal S --freq HZ --start T --periods N
             [--harmonics H (9)] --name FIGURE
             THD in percent over N whole periods from T, harmonics 2 to H.

  gain       --file F --in S --out S --freq HZ --start T --periods N
             [--origin F --origin-signal S] --name FIGURE
             Gain in dB of the tone at HZ, output over input.

  centre     --file F --in S --out S --freq HZ --freq HZ --freq HZ
             [--freq HZ ...] --start T --span T [--reference F
             --reference-signal S] [--origin F --origin-signal S] --prefix P
             Centre frequency and peak gain of a band-pass from tones read
             together over the window, which must hold whole periods of
             each. Prints P_hz and P_gain_db. With a reference table of one
             row it also prints P_agree_pct, the reference over the centre
             less one, in percent.

  frequency  --file F --signal S --level V --hysteresis V --start T
             --stop T --name FIGURE
             Mean frequency in Hz from the rising crossings in the window.

  count      --file F --signal S --level V --hysteresis V --start T
             --stop T --name FIGURE
             Rising edges of a clock from --start up to, not including, --stop.

  startup    --file F --signal S --enable T --level V --hysteresis V
             --name FIGURE
             Oscillator periods from enable to 90% of the final amplitude.

  drift      --file F --signal S [--signal S ...] --start T --stop T
             --prefix P [--scale K (1)]
             Change of each signal from --start to --stop times K, printed
             as P_NAME (v(b1) gives P_b1), then worst_P, the largest by
             magnitude.

  dr         --file F --file F [--file F ...] --input S --signal S
             --freq HZ --start T --periods N [--harmonics H (9)]
             [--limit PCT (1)] --noise F --noise-signal S --prefix P
             Dynamic range from runs at several input amplitudes, one file
             each, and a table whose --noise-signal column holds the rms
             output noise in V. The point where THD of --signal reaches
             --limit is interpolated between the two runs that bracket it,
             log against log. Prints P_db (output fundamental rms there over
             the noise), P_input_mv (input amplitude there, peak),
             P_signal_mv (output rms) and P_noise_uv.

  With --origin, --start counts from the time held in the one-row table F
  under S, for windows that follow an event of the run (ready, say).

  help       Prints this text.
}

    # Kind and default of each option. An empty default marks a required one.
    variable options {
        thd {
            --file       {path ""}
            --signal     {signal ""}
            --freq       {positive ""}
            --start      {number ""}
            --periods    {count ""}
            --harmonics  {count 9}
            --name       {figure ""}
        }
        gain {
            --file          {path ""}
            --in            {signal ""}
            --out           {signal ""}
            --freq          {positive ""}
            --start         {number ""}
            --periods       {count ""}
            --origin        {path -}
            --origin-signal {signal -}
            --name          {figure ""}
        }
        centre {
            --file             {path ""}
            --in               {signal ""}
            --out              {signal ""}
            --freq             {positives ""}
            --start            {number ""}
            --span             {positive ""}
            --reference        {path -}
            --reference-signal {signal -}
            --origin           {path -}
            --origin-signal    {signal -}
            --prefix           {figure ""}
        }
        frequency {
            --file       {path ""}
            --signal     {signal ""}
            --level      {number ""}
            --hysteresis {nonnegative ""}
            --start      {number ""}
            --stop       {number ""}
            --name       {figure ""}
        }
        count {
            --file       {path ""}
            --signal     {signal ""}
            --level      {number ""}
            --hysteresis {nonnegative ""}
            --start      {number ""}
            --stop       {number ""}
            --name       {figure ""}
        }
        startup {
            --file       {path ""}
            --signal     {signal ""}
            --enable     {number ""}
            --level      {number ""}
            --hysteresis {nonnegative ""}
            --name       {figure ""}
        }
        drift {
            --file       {path ""}
            --signal     {signals ""}
            --start      {number ""}
            --stop       {number ""}
            --prefix     {figure ""}
            --scale      {number 1}
        }
        dr {
            --file         {paths ""}
            --input        {signal ""}
            --signal       {signal ""}
            --freq         {positive ""}
            --start        {number ""}
            --periods      {count ""}
            --harmonics    {count 9}
            --limit        {positive 1}
            --noise        {path ""}
            --noise-signal {signal ""}
            --prefix       {figure ""}
        }
    }
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc post::Value {kind option value} {
    switch -exact -- $kind {
        path - paths {
            if {$value eq ""} {
                error "$option is empty"
            }
            if {[file pathtype $value] eq "relative"
                    && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
                return [file join $::env(SIGNOFF_DIR) $value]
            }
            return $value
        }
        signal - signals {
            if {![regexp {^\S+$} $value]} {
                error "$option needs a signal name, got \"$value\""
            }
            return $value
        }
        figure {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$option needs a name of letters, digits and _, got \"$value\""
            }
            return $value
        }
        number {
            return [measure::Number $value $option]
        }
        positive - positives {
            return [measure::Positive $value $option]
        }
        nonnegative {
            set number [measure::Number $value $option]
            if {$number < 0} {
                error "$option must not be negative: $value"
            }
            return $number
        }
        count {
            return [measure::Count $value $option]
        }
    }
}

proc post::Parse {command arguments} {
    variable options
    set spec [dict get $options $command]

    set given [dict create]
    set index 0
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        if {![dict exists $spec $option]} {
            error "$command: unknown option \"$option\""
        }
        if {$index + 1 >= [llength $arguments]
                || [dict exists $spec [lindex $arguments $index+1]]} {
            error "$command: option $option has no value"
        }
        set kind  [lindex [dict get $spec $option] 0]
        set value [Value $kind $option [lindex $arguments $index+1]]
        if {$kind in {signals paths positives}} {
            dict lappend given $option $value
        } elseif {[dict exists $given $option]} {
            error "$command: option $option given twice"
        } else {
            dict set given $option $value
        }
        incr index 2
    }

    dict for {option entry} $spec {
        lassign $entry kind default
        if {[dict exists $given $option]} {
            continue
        }
        if {$default eq ""} {
            error "$command: missing option $option"
        }
        # An option marked - may be left out and then reads as empty.
        if {$default eq "-"} {
            set default ""
        }
        dict set given $option $default
    }
    return $given
}

# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

# Each returns a list of {name value} pairs, printed only once all succeed.

# A one-row table holds one value; --origin shifts the window by it.
proc post::OneValue {path signal what} {
    set table [measure::read_table $path]
    if {[catch {measure::column $table $signal} values]} {
        error "$path: $values"
    }
    if {[llength $values] != 1} {
        error "$path: expected one row of $what, found [llength $values]"
    }
    return [lindex $values 0]
}

proc post::Origin {given} {
    set path   [dict get $given --origin]
    set signal [dict get $given --origin-signal]
    if {($path eq "") != ($signal eq "")} {
        error "--origin and --origin-signal go together"
    }
    if {$path eq ""} {
        return 0.0
    }
    return [measure::Number [OneValue $path $signal "origin"] "origin"]
}

proc post::Load {path args} {
    set table [measure::read_table $path]
    set t [measure::column $table time]
    set result [list $t]
    foreach name $args {
        if {[catch {measure::column $table $name} values]} {
            error "$path: $values"
        }
        lappend result $values
    }
    return $result
}

proc post::thd {given} {
    dict with given {}
    lassign [Load ${--file} ${--signal}] t v
    return [list [list ${--name} \
        [measure::thd $t $v ${--freq} ${--start} ${--periods} ${--harmonics}]]]
}

proc post::gain {given} {
    set start [expr {[dict get $given --start] + [Origin $given]}]
    dict with given {}
    lassign [Load ${--file} ${--in} ${--out}] t vin vout
    return [list [list ${--name} \
        [measure::gain_db $t $vin $vout ${--freq} $start ${--periods}]]]
}

proc post::centre {given} {
    set start [expr {[dict get $given --start] + [Origin $given]}]
    dict with given {}
    lassign [Load ${--file} ${--in} ${--out}] t vin vout
    lassign [measure::centre $t $vin $vout ${--freq} $start ${--span}] centre gain
    set result [list [list ${--prefix}_hz $centre] [list ${--prefix}_gain_db $gain]]
    if {(${--reference} eq "") != (${--reference-signal} eq "")} {
        error "centre: --reference and --reference-signal go together"
    }
    if {${--reference} ne ""} {
        set reference [measure::Positive \
            [OneValue ${--reference} ${--reference-signal} "reference"] "reference"]
        lappend result [list ${--prefix}_agree_pct [expr {100.0 * ($reference / $centre - 1.0)}]]
    }
    return $result
}

proc post::frequency {given} {
    dict with given {}
    lassign [Load ${--file} ${--signal}] t v
    return [list [list ${--name} [measure::frequency $t $v ${--level} \
        ${--hysteresis} ${--start} ${--stop}]]]
}

proc post::count {given} {
    dict with given {}
    lassign [Load ${--file} ${--signal}] t v
    set edges [measure::crossings $t $v ${--level} ${--hysteresis}]
    return [list [list ${--name} \
        [measure::count_cycles $edges ${--start} ${--stop}]]]
}

proc post::startup {given} {
    dict with given {}
    lassign [Load ${--file} ${--signal}] t v
    return [list [list ${--name} [measure::startup_periods $t $v ${--enable} \
        ${--level} ${--hysteresis}]]]
}

# Figure names take the node from v(node) and replace other punctuation
# with _, so i(vdd) becomes i_vdd.
proc post::drift {given} {
    dict with given {}
    set columns [Load ${--file} {*}${--signal}]
    set t [lindex $columns 0]

    set figures [dict create]
    foreach signal ${--signal} values [lrange $columns 1 end] {
        if {![regexp {^[vV]\((.+)\)$} $signal -> node]} {
            set node $signal
        }
        set suffix [string trim [regsub -all {[^A-Za-z0-9_]+} $node _] _]
        if {$suffix eq ""} {
            error "drift: no figure name can be made from $signal"
        }
        set name ${--prefix}_$suffix
        if {[dict exists $figures $name]} {
            error "drift: signals give the same figure name $name"
        }
        dict set figures $name [expr {${--scale} * [measure::drift $t $values \
            ${--start} ${--stop}]}]
    }

    set result {}
    dict for {name value} $figures {
        lappend result [list $name $value]
    }
    lappend result [list worst_${--prefix} \
        [lindex [measure::worst $figures absmax] 1]]
    return $result
}

# Each run gives {input output thd}. Amplitudes are peak values of the tone.
proc post::dr {given} {
    dict with given {}
    if {[llength ${--file}] < 2} {
        error "dr: needs at least two --file runs"
    }

    # runs
    set runs {}
    foreach path ${--file} {
        lassign [Load $path ${--input} ${--signal}] t vin vout
        set input  [lindex [measure::tone $t $vin ${--freq} ${--start} ${--periods}] 0]
        set output [lindex [measure::tone $t $vout ${--freq} ${--start} ${--periods}] 0]
        set thd    [measure::thd $t $vout ${--freq} ${--start} ${--periods} ${--harmonics}]
        if {$input <= 0.0 || $output <= 0.0 || $thd <= 0.0} {
            error "dr: $path has no input tone, output tone or distortion to compare"
        }
        lappend runs [list $input $output $thd]
    }
    set runs [lsort -real -index 0 $runs]
    foreach lower [lrange $runs 0 end-1] upper [lrange $runs 1 end] {
        if {[lindex $lower 0] == [lindex $upper 0]} {
            error "dr: two runs have the same input amplitude [lindex $lower 0]"
        }
    }

    # 1% point
    set limit ${--limit}
    if {[lindex $runs 0 2] >= $limit} {
        error [format "dr: THD is already %.3g%% at the smallest input, %.4g V" \
            [lindex $runs 0 2] [lindex $runs 0 0]]
    }
    set found 0
    foreach lower [lrange $runs 0 end-1] upper [lrange $runs 1 end] {
        lassign $lower input0 output0 thd0
        lassign $upper input1 output1 thd1
        if {$thd0 < $limit && $thd1 >= $limit} {
            set found 1
            break
        }
    }
    if {!$found} {
        error [format "dr: THD stays below %g%% up to the largest input, %.4g V (%.3g%%)" \
            $limit [lindex $runs end 0] [lindex $runs end 2]]
    }
    set share  [expr {log($limit / $thd0) / log($thd1 / $thd0)}]
    set input  [expr {$input0 * pow($input1 / $input0, $share)}]
    set output [expr {$output0 * pow($output1 / $output0, $share)}]

    # noise
    set table [measure::read_table ${--noise}]
    if {[catch {measure::column $table ${--noise-signal}} values]} {
        error "${--noise}: $values"
    }
    if {[llength $values] != 1} {
        error "${--noise}: expected one row of noise, found [llength $values]"
    }
    set noise [lindex $values 0]
    if {$noise <= 0.0} {
        error "${--noise}: noise must be positive: $noise"
    }

    set signal [expr {$output / sqrt(2.0)}]
    return [list \
        [list ${--prefix}_db        [expr {20.0 * log10($signal / $noise)}]] \
        [list ${--prefix}_input_mv  [expr {1e3 * $input}]] \
        [list ${--prefix}_signal_mv [expr {1e3 * $signal}]] \
        [list ${--prefix}_noise_uv  [expr {1e6 * $noise}]]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc post::main {arguments} {
    variable usage
    variable options

    set command [lindex $arguments 0]
    if {$command in {help -h -help --help}} {
        return [list usage $usage]
    }
    if {$command eq ""} {
        error "no subcommand (see tclsh tcl/post.tcl help)"
    }
    if {![dict exists $options $command]} {
        error "unknown subcommand \"$command\": must be\
            [join [dict keys $options] {, }] or help"
    }

    set given [Parse $command [lrange $arguments 1 end]]
    set lines {}
    foreach figure [$command $given] {
        lappend lines [measure::FigureLine {*}$figure]
    }
    return [list figures [join $lines \n]]
}

if {[catch {post::main $argv} result]} {
    puts stderr "post.tcl: [string map {\n " "} $result]"
    exit 1
}
lassign $result kind text
if {[catch {puts stdout $text; flush stdout} message]} {
    puts stderr "post.tcl: [string map {\n " "} $message]"
    exit 1
}
exit 0
