#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_bench.tcl   Model parameters, model search and transistor check
# ----------------------------------------------------------------------------

namespace eval model_bench {
    variable pi 3.14159265358979

    # Code of the block runs, the logic's reset code
    variable reference_code 26

    # Codes where model and transistors are compared besides the picked one
    variable compare_codes {0 32 63}

    # Codes whose centres set the Gm law's inversion term, apart from the
    # compared ones
    variable low_code  8
    variable high_code 56

    # Entry sequence of benches/entry.inc, enable at t_en
    variable t_en   50e-6
    variable t_kick [expr {50e-6 + 42.0 / 32768}]

    # Two runs of one circuit with one seed draw the same mismatch. The
    # check run repeats the reference code and must land this close.
    variable same_run_pct 0.01
}

# ----------------------------------------------------------------------------
# Log readers
# ----------------------------------------------------------------------------

# Lines "TAG NAME VALUE" of an ngspice log, as a dict NAME -> VALUE. A
# repeated name or a value that is not a number is an error.
proc model_bench::tagged {text tag} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $tag} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "model bench: unreadable line '$line'"
        }
        lassign $fields - name value
        if {![string is double -strict $value]} {
            error "model bench: $name is not a number ('$value')"
        }
        if {[dict exists $values $name]} {
            error "model bench: $name given twice"
        }
        dict set values $name $value
    }
    return $values
}

# Lines "NAME = VALUE" of the model search, as a dict
proc model_bench::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "model bench: $name is not a number ('$value')"
        }
        dict set values $name $value
    }
    return $values
}

proc model_bench::require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model bench: $what has no $name"
        }
    }
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# Gm over its weak-inversion value, 2 / (1 + sqrt(1 + 4 IC)), with the
# inversion coefficient IC = Iset * inversion
proc model_bench::gm_factor {iset inversion} {
    return [expr {2.0 / (1.0 + sqrt(1.0 + 4.0 * $iset * $inversion))}]
}

# Inversion term (per ampere) that gives the measured ratio of the centres
# at two codes, f0 being proportional to sqrt(Ia h(Ia) Ib h(Ib)). A ratio
# at or above the weak-inversion one gives 0. Bisection in log scale.
proc model_bench::inversion {ia1 ib1 f1 ia2 ib2 f2} {
    if {$ia1 * $ib1 > $ia2 * $ib2} {
        return [inversion $ia2 $ib2 $f2 $ia1 $ib1 $f1]
    }
    set ratio [expr {double($f2) / $f1}]
    set weak [expr {sqrt($ia2 * $ib2 / ($ia1 * $ib1))}]
    if {$ratio >= $weak} { return 0.0 }
    set model {{ia1 ib1 ia2 ib2 v} {
        expr {sqrt($ia2 * [model_bench::gm_factor $ia2 $v] * $ib2 * [model_bench::gm_factor $ib2 $v]
                  / ($ia1 * [model_bench::gm_factor $ia1 $v] * $ib1 * [model_bench::gm_factor $ib1 $v]))}
    }}
    set low  [expr {log(1e-3 / ($ia2 + $ib2))}]
    set high [expr {log(1e6 / ($ia1 + $ib1))}]
    if {[apply $model $ia1 $ib1 $ia2 $ib2 [expr {exp($high)}]] > $ratio} {
        error "model bench: a centre ratio of $ratio is out of reach of the Gm law"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[apply $model $ia1 $ib1 $ia2 $ib2 [expr {exp($middle)}]] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# From the block runs. For a second-order band-pass the -3 dB width is the
# loss rate c G_A / C1, the peak gain is b / c, and X2 / X1 = e G_B / (s C2),
# so w_e = w0 |X2 / X1|. Each rate over its TA's Iset and Gm factor is the
# model's k, taken at the reference code. The inversion term comes from the
# centres at the low and high codes.
proc model_bench::parameters {block iref} {
    variable pi
    require $block {
        vcm ia_base ib_base ia_bit0 ia_bit1 ia_bit2 ia_bit3 ia_bit4 ia_bit5
        ib_bit0 ib_bit1 ib_bit2 ib_bit3 ib_bit4 ib_bit5 ia_ref ib_ref
        f0_ref_hz bandwidth_hz peak_db lp_over_x1 f_osc_hz start_s bp_max bp_min
        ia_low ib_low f0_low_hz ia_high ib_high f0_high_hz
    } "the block run"
    dict for {name value} $block {
        if {$name ni {vcm peak_db bp_max bp_min} && $value <= 0} {
            error "model bench: $name of the block run is not positive ($value)"
        }
    }

    set inversion [inversion \
        [dict get $block ia_low] [dict get $block ib_low] [dict get $block f0_low_hz] \
        [dict get $block ia_high] [dict get $block ib_high] [dict get $block f0_high_hz]]
    set w0 [expr {2 * $pi * [dict get $block f0_ref_hz]}]
    set we [expr {$w0 * [dict get $block lp_over_x1]}]
    set ga [expr {[dict get $block ia_ref] * [gm_factor [dict get $block ia_ref] $inversion]}]
    set gb [expr {[dict get $block ib_ref] * [gm_factor [dict get $block ib_ref] $inversion]}]
    set kc [expr {2 * $pi * [dict get $block bandwidth_hz] / $ga}]

    set result [dict create]
    dict set result iref_measured $iref
    dict set result vcm           [dict get $block vcm]
    dict set result iset_a_base   [dict get $block ia_base]
    dict set result iset_b_base   [dict get $block ib_base]
    foreach bit {0 1 2 3 4 5} {
        dict set result iset_a_bit$bit [dict get $block ia_bit$bit]
        dict set result iset_b_bit$bit [dict get $block ib_bit$bit]
    }
    dict set result k_b       [expr {$kc * pow(10, [dict get $block peak_db] / 20.0)}]
    dict set result k_c       $kc
    dict set result k_a       [expr {$w0 * $w0 / ($we * $ga)}]
    dict set result k_e       [expr {$we / $gb}]
    dict set result inversion $inversion
    dict set result offset    [expr {[dict get $block f_osc_hz] / [dict get $block f0_ref_hz] - 1}]
    dict set result start_s   [dict get $block start_s]
    dict set result amplitude [expr {([dict get $block bp_max] - [dict get $block bp_min]) / 2}]
    return $result
}

proc model_bench::write_parameters {path corner values} {
    set file [open $path w]
    puts $file "# Model parameters at corner $corner, written by tcl/model_bench.tcl"
    puts $file "corner $corner"
    dict for {name value} $values {
        puts $file [format "%-14s %.9g" $name $value]
    }
    close $file
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# Model over transistors less one, in percent, at each code of the
# transistor dict, and the worst by magnitude
proc model_bench::agreement {model transistor} {
    if {[dict size $transistor] == 0} {
        error "model bench: no transistor centre to compare"
    }
    set errors [dict create]
    set worst 0.0
    dict for {code f0} $transistor {
        if {![dict exists $model $code]} {
            error "model bench: no model centre at code $code"
        }
        if {$f0 <= 0} {
            error "model bench: transistor centre at code $code is not positive"
        }
        set error [expr {100.0 * (double([dict get $model $code]) / $f0 - 1)}]
        dict set errors $code $error
        if {abs($error) > abs($worst)} { set worst $error }
    }
    return [list $worst $errors]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Both runs share this circuit, line for line, so that a mismatch sample
# draws the same devices in each.
proc model_bench::circuit {root header netlist} {
    variable reference_code
    variable t_en
    set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @STDCELL@ $stdcell @CODE@ $reference_code @TEN@ $t_en] {
.include @HEADER@
.include @NETLIST@

.param code   = @CODE@
.param t_en   = @TEN@
.param osc_on = 1

.include @ROOT@/cells/core.spice
.include @STDCELL@
.include @ROOT@/benches/core_bench.inc
.include @ROOT@/benches/entry.inc
.include @ROOT@/benches/bulk_hold.inc

vsource  vsrc0  vss    {vdd / 2} ac 1
vramp    vsrc   vsrc0  dc 0 pwl(0 {-vdd / 2} 20u 0)
rsource  vsrc   vin    100k
}]
}

# AC centre at the current code, into vectors NAME_hz, and the -3 dB
# points NAME_low and NAME_high
proc model_bench::centre_lines {name} {
    return [string map [list @N@ $name] {
ac dec 200 300 12000
meas ac @N@_peak max vdb(bp)
let @N@_level = @N@_peak - 3
meas ac @N@_low when vdb(bp) = @N@_level rise = 1
meas ac @N@_high when vdb(bp) = @N@_level fall = 1
let @N@_hz = sqrt(@N@_low * @N@_high)
}]
}

proc model_bench::block_deck {circuit} {
    variable reference_code
    variable low_code
    variable high_code
    variable t_kick
    set ida {xabase xa0 xa1 xa2 xa3 xa4 xa5}
    set idb {xbbase xb0 xb1 xb2 xb3 xb4 xb5}
    set ids [lmap device [concat $ida $idb] {
        set device "@n.xcore.xdac.$device.nsg13_hv_nmos\[ids\]"
    }]
    set sum_a [join [lrange $ids 0 6] " + "]
    set sum_b [join [lrange $ids 7 13] " + "]

    set control "set num_threads = 1\n"

    append control "\n* DAC base at code 0, with the mid-supply reference\n"
    append control "alterparam code = 0\nreset\nop\n"
    append control "let vcm = v(xcore.vcm)\n"
    append control "let ia_base = [lindex $ids 0]\n"
    append control "let ib_base = [lindex $ids 7]\n"
    append control "echo block vcm \$&vcm\necho block ia_base \$&ia_base\necho block ib_base \$&ib_base\n"

    append control "\n* DAC bits at code 63\n"
    append control "alterparam code = 63\nreset\nop\n"
    foreach bit {0 1 2 3 4 5} {
        append control "let ia_bit$bit = [lindex $ids [expr {1 + $bit}]]\n"
        append control "let ib_bit$bit = [lindex $ids [expr {8 + $bit}]]\n"
        append control "echo block ia_bit$bit \$&ia_bit$bit\necho block ib_bit$bit \$&ib_bit$bit\n"
    }

    foreach which {low high} code [list $low_code $high_code] {
        append control "\n* Centre at the $which code\n"
        append control "alterparam code = $code\nreset\nop\n"
        append control "let ia_$which = $sum_a\nlet ib_$which = $sum_b\n"
        append control "echo block ia_$which \$&ia_$which\necho block ib_$which \$&ib_$which\n"
        append control [centre_lines $which]
        append control "echo block f0_${which}_hz \$&${which}_hz\n"
        append control "destroy all\n"
    }

    append control "\n* Rates at the reference code\n"
    append control "alterparam code = $reference_code\nreset\nop\n"
    append control "let ia_ref = $sum_a\nlet ib_ref = $sum_b\n"
    append control "echo block ia_ref \$&ia_ref\necho block ib_ref \$&ib_ref\n"
    append control [centre_lines ref]
    append control "let lp_over_x1 = mag(v(lp)) / mag(v(xcore.x1))\n"
    append control "meas ac ratio find lp_over_x1 at = \$&ref_hz\n"
    append control "let bandwidth = ref_high - ref_low\n"
    append control "echo block f0_ref_hz \$&ref_hz\n"
    append control "echo block bandwidth_hz \$&bandwidth\n"
    append control "echo block peak_db \$&ref_peak\n"
    append control "echo block lp_over_x1 \$&ratio\n"
    append control "destroy all\n"

    # Oscillator from enable, with the biases off at the start, as in the
    # osc bench. The frequency is taken over ten periods from 10 ms, which
    # the reference code at ff_hot, near 1.7 kHz, still fits.
    append control "\n* Oscillator from enable at the reference code\n"
    append control "save v(bp) v(comp) v(vdd)\n"
    append control "tran 2u 18m 0 2u uic\n"
    append control "meas tran bp_centre avg v(bp) from = 10m to = 18m\n"
    append control "meas tran supply avg v(vdd) from = 10m to = 18m\n"
    append control "let bpac = v(bp) - bp_centre\n"
    append control "let compac = v(comp) - supply / 2\n"
    append control "meas tran ten_periods trig bpac val = 0 rise = 1 td = 10m targ bpac val = 0 rise = 11 td = 10m\n"
    append control "meas tran t_comp when compac = 0 rise = 1 td = $t_kick\n"
    append control "meas tran bp_max max v(bp) from = 13m to = 18m\n"
    append control "meas tran bp_min min v(bp) from = 13m to = 18m\n"
    append control "let f_osc = 10 / ten_periods\n"
    append control "let start = t_comp - $t_kick\n"
    append control "echo block f_osc_hz \$&f_osc\n"
    append control "echo block start_s \$&start\n"
    append control "echo block bp_max \$&bp_max\n"
    append control "echo block bp_min \$&bp_min\n"

    return "Model bench block runs\n$circuit\n.control\n$control.endc\n\n.end\n"
}

proc model_bench::check_deck {circuit codes} {
    set control "set num_threads = 1\n"
    set index 0
    foreach code $codes {
        append control "\nalterparam code = $code\nreset\n"
        append control [centre_lines c$index]
        append control "echo centre $code \$&c${index}_hz\n"
        append control "destroy all\n"
        incr index
    }
    return "Model bench transistor centres\n$circuit\n.control\n$control.endc\n\n.end\n"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# First line of an ngspice log that voids the run, or "". The comparator,
# off in filter mode, leaves a node that gmin stepping resolves with a
# warning, so warnings alone do not void a run.
proc model_bench::failure {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small|aborted|^\s*error} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc model_bench::ngspice {folder name deck} {
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "model bench: ngspice $name failed: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set line [failure $text]
    if {$line ne ""} {
        error "model bench: ngspice $name: $line"
    }
    return $text
}

proc model_bench::main {} {
    variable reference_code
    variable compare_codes
    variable same_run_pct

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "model bench: $name is not set"
        }
    }
    set root   [pwd]
    set folder $::env(SIGNOFF_DIR)
    set image  [file join $root build model model_search.vvp]
    if {![file exists $image]} {
        error "model bench: $image is missing, run make model"
    }
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    set ::env(PDK) ihp-sg13g2

    set circuit [circuit $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]

    # Block runs on transistors
    set block [tagged [ngspice $folder block [block_deck $circuit]] block]
    set iref [expr {100e-9 * ($::env(SIGNOFF_TEMP) + 273.15) / 300.15}]
    set values [parameters $block $iref]
    set path [file join $folder model_params.txt]
    write_parameters $path $::env(SIGNOFF_CORNER) $values

    # Search in the model
    set log [file join $folder model_search.log]
    if {[catch {exec vvp -n $image +wakeband_params=$path +vdd=$::env(SIGNOFF_VDD) > $log 2>@1} message]} {
        error "model bench: model search failed: $message"
    }
    set file [open $log]
    set search [figures [read $file]]
    close $file
    require $search {model_code cal_ms model_f0_hz model_f0_code0_hz model_f0_code32_hz model_f0_code63_hz
        model_tone_gain_db} \
        "the model search"
    set picked [expr {int([dict get $search model_code])}]

    # Transistor centres at the picked code, the compared codes and the
    # reference code of the block runs
    set codes [lsort -integer -unique [concat $picked $compare_codes]]
    set text [ngspice $folder check [check_deck $circuit [concat $codes $reference_code]]]
    set centres [dict create]
    foreach line [split $text \n] {
        if {[regexp {^centre\s+(\d+)\s+(\S+)\s*$} $line -> code f0]} {
            if {![string is double -strict $f0]} {
                error "model bench: centre at code $code is not a number ('$f0')"
            }
            dict set centres $code $f0
        }
    }
    foreach code [concat $codes $reference_code] {
        if {![dict exists $centres $code]} {
            error "model bench: no transistor centre at code $code"
        }
    }
    set repeat [expr {100.0 * ([dict get $centres $reference_code] / [dict get $block f0_ref_hz] - 1)}]
    if {abs($repeat) > $same_run_pct} {
        error "model bench: the check run's centre at code $reference_code differs by $repeat% from the block run's"
    }

    set model [dict create $picked [dict get $search model_f0_hz] \
        0 [dict get $search model_f0_code0_hz] 32 [dict get $search model_f0_code32_hz] \
        63 [dict get $search model_f0_code63_hz]]
    set transistor [dict filter $centres script {code f0} { expr {$code in $codes} }]
    lassign [agreement $model $transistor] worst errors

    # Report
    puts "model bench: f0_hz and f0_code*_hz are from transistors with the extracted DDTA,"
    puts "model bench: model_* and cal_ms from the model, agree_pct compares them"
    puts [format "code = %d" $picked]
    puts [format "f0_hz = %.2f" [dict get $centres $picked]]
    foreach code $compare_codes {
        puts [format "f0_code%d_hz = %.2f" $code [dict get $centres $code]]
    }
    puts [format "model_f0_hz = %.2f" [dict get $search model_f0_hz]]
    dict for {code error} $errors {
        puts [format "agree_code%d_pct = %.3f" $code $error]
    }
    puts [format "agree_pct = %.3f" [expr {abs($worst)}]]
    puts [format "cal_ms = %.3f" [dict get $search cal_ms]]
    puts [format "model_tone_gain_db = %.3f" [dict get $search model_tone_gain_db]]
    puts [format "offset_pct = %.3f" [expr {100.0 * [dict get $values offset]}]]
    puts [format "f0_reference_hz = %.2f" [dict get $block f0_ref_hz]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main message]} {
        puts stderr $message
        exit 1
    }
}
