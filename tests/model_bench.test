# ----------------------------------------------------------------------------
# model_bench.test   Model bench log readers, fit and agreement
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl model_bench.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Centre of the model's law at currents ia and ib
proc law_centre {k ia ib inversion} {
    expr {$k * sqrt($ia * [model_bench::gm_factor $ia $inversion] * $ib * [model_bench::gm_factor $ib $inversion])}
}

# A block run made from known rates: k_a = 2e11, k_e = 3e11, k_c = 1e11,
# peak gain 1.1, inversion 1e6 per ampere, offset -3%
proc synthetic_block {} {
    set pi 3.14159265358979
    set inversion 1e6
    set ia 75e-9
    set ib 56e-9
    set ga [expr {$ia * [model_bench::gm_factor $ia $inversion]}]
    set gb [expr {$ib * [model_bench::gm_factor $ib $inversion]}]
    set wa [expr {2e11 * $ga}]
    set we [expr {3e11 * $gb}]
    set w0 [expr {sqrt($wa * $we)}]
    set f0 [expr {$w0 / (2 * $pi)}]
    set block [dict create vcm 0.35 ia_base 53e-9 ib_base 40e-9 \
        ia_bit0 0.83e-9 ia_bit1 1.66e-9 ia_bit2 3.3e-9 ia_bit3 6.6e-9 ia_bit4 13e-9 ia_bit5 26e-9 \
        ib_bit0 0.62e-9 ib_bit1 1.25e-9 ib_bit2 2.5e-9 ib_bit3 5e-9 ib_bit4 10e-9 ib_bit5 20e-9 \
        ia_ref $ia ib_ref $ib f0_ref_hz $f0 \
        bandwidth_hz [expr {1e11 * $ga / (2 * $pi)}] peak_db [expr {20 * log10(1.1)}] \
        lp_over_x1 [expr {$we / $w0}] f_osc_hz [expr {0.97 * $f0}] start_s 65e-6 \
        bp_max 0.37 bp_min 0.33]
    foreach which {low high} ia_x {60e-9 100e-9} ib_x {45e-9 75e-9} {
        dict set block ia_$which $ia_x
        dict set block ib_$which $ib_x
        dict set block f0_${which}_hz [law_centre 1.0 $ia_x $ib_x $inversion]
    }
    return $block
}

# ----------------------------------------------------------------------------
# Log readers
# ----------------------------------------------------------------------------

test tagged-known {tagged lines of one tag become a dict} -body {
    model_bench::tagged "noise\nblock vcm 0.35\nblock ia_base 5.3E-08\ncentre 0 1431\n" block
} -result {vcm 0.35 ia_base 5.3E-08}

test tagged-repeated {a name given twice fails} -body {
    model_bench::tagged "block vcm 0.35\nblock vcm 0.36\n" block
} -returnCodes error -match glob -result {*given twice*}

test tagged-garbled {a value that is not a number fails} -body {
    model_bench::tagged "block f0_ref_hz failed\n" block
} -returnCodes error -match glob -result {*not a number*}

test tagged-short {a line with a missing value fails} -body {
    model_bench::tagged "block f0_ref_hz\n" block
} -returnCodes error -match glob -result {*unreadable*}

test figures-known {name = value lines become a dict} -body {
    model_bench::figures "model_code = 27\ncal_ms = 39.135\nsome text\n"
} -result {model_code 27 cal_ms 39.135}

test figures-garbled {a figure that is not a number fails} -body {
    model_bench::figures "model_f0_hz = nan(x)\n"
} -returnCodes error -match glob -result {*not a number*}

test require-missing {a missing figure fails} -body {
    model_bench::require {cal_ms 39} {model_code cal_ms} "the model search"
} -returnCodes error -result {model bench: the model search has no model_code}

test failure-warning {a gmin-stepping warning does not void a run} -body {
    model_bench::failure "Warning: singular matrix:  check node n.x.y\nNote: Dynamic gmin stepping completed\nref_hz = 2000\n"
} -result {}

test failure-measure {a failed measure voids a run} -body {
    model_bench::failure "ratio = 0.9\nError: measure  t_comp  when(WHEN) : out of interval\n"
} -result {Error: measure  t_comp  when(WHEN) : out of interval}

test failure-timestep {a stopped transient voids a run} -body {
    model_bench::failure "doAnalyses: TRAN:  Timestep too small; time = 0.0002\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 0.0002}

# ----------------------------------------------------------------------------
# Gm law
# ----------------------------------------------------------------------------

test gm-factor-weak {no inversion term leaves Gm at its weak-inversion value} -body {
    model_bench::gm_factor 100e-9 0.0
} -result 1.0

test gm-factor-known {IC of 2 gives 2 / (1 + 3)} -body {
    model_bench::gm_factor 2e-9 1e9
} -result 0.5

test inversion-known {the fit finds the inversion term that made two centres} -body {
    set f1 [law_centre 1.0 60e-9 45e-9 1e6]
    set f2 [law_centre 1.0 100e-9 75e-9 1e6]
    near [model_bench::inversion 60e-9 45e-9 $f1 100e-9 75e-9 $f2] 1e6 1e-6
} -result 1

test inversion-factor-two {a term twice as large is told apart} -body {
    set f1 [law_centre 1.0 60e-9 45e-9 2e6]
    set f2 [law_centre 1.0 100e-9 75e-9 2e6]
    near [model_bench::inversion 60e-9 45e-9 $f1 100e-9 75e-9 $f2] 1e6 0.1
} -result 0

test inversion-swapped {swapped codes give the same term} -body {
    set f1 [law_centre 1.0 60e-9 45e-9 1e6]
    set f2 [law_centre 1.0 100e-9 75e-9 1e6]
    near [model_bench::inversion 100e-9 75e-9 $f2 60e-9 45e-9 $f1] 1e6 1e-6
} -result 1

test inversion-weak {a ratio as large as the currents' gives no term} -body {
    model_bench::inversion 60e-9 45e-9 1000 120e-9 90e-9 2000
} -result 0.0

test inversion-out-of-reach {a ratio below any law fails} -body {
    model_bench::inversion 60e-9 45e-9 1000 120e-9 90e-9 1001
} -returnCodes error -match glob -result {*out of reach*}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

test parameters-known {rates, inversion and offset come back from a block run} -body {
    set values [model_bench::parameters [synthetic_block] 1e-7]
    list [near [dict get $values k_a] 2e11 1e-6] [near [dict get $values k_e] 3e11 1e-6] \
        [near [dict get $values k_c] 1e11 1e-6] [near [dict get $values k_b] 1.1e11 1e-6] \
        [near [dict get $values inversion] 1e6 1e-5] [near [dict get $values offset] -0.03 1e-9] \
        [near [dict get $values amplitude] 0.02 1e-9] [dict size $values]
} -result {1 1 1 1 1 1 1 24}

test parameters-missing {a block run without a figure fails} -body {
    model_bench::parameters [dict remove [synthetic_block] lp_over_x1] 1e-7
} -returnCodes error -match glob -result {*has no lp_over_x1*}

test parameters-negative {a current that is not positive fails} -body {
    model_bench::parameters [dict replace [synthetic_block] ia_bit3 -1e-12] 1e-7
} -returnCodes error -match glob -result {*ia_bit3*not positive*}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

test agreement-known {errors are model over transistors less one} -body {
    lassign [model_bench::agreement {0 1010 32 1970} {0 1000 32 2000}] worst errors
    list [format %.3f $worst] [format %.3f [dict get $errors 0]] [format %.3f [dict get $errors 32]]
} -result {-1.500 1.000 -1.500}

test agreement-worst-first {the largest error by magnitude wins when it comes first} -body {
    lindex [model_bench::agreement {0 970 63 2010} {0 1000 63 2000}] 0
} -match glob -result {-3.0000*}

test agreement-worst-last {the largest error by magnitude wins when it comes last} -body {
    lindex [model_bench::agreement {0 1005 63 2060} {0 1000 63 2000}] 0
} -match glob -result {3.0000*}

test agreement-missing {a code the model did not give fails} -body {
    model_bench::agreement {0 1000} {0 1000 63 2000}
} -returnCodes error -match glob -result {*no model centre at code 63*}

test agreement-empty {no transistor centre fails} -body {
    model_bench::agreement {0 1000} {}
} -returnCodes error -match glob -result {*no transistor centre*}

cleanupTests
