Oscillator start-up, amplitude and offset at the trimmed code
* ----------------------------------------------------------------------------
* osc.sp   Oscillator start-up from enable, amplitude and frequency offset
* ----------------------------------------------------------------------------

.param code   = 26
.param t_en   = 50u
.param osc_on = 1

* Design value of the oscillator-to-filter offset, offset_design_pct, which
* make logic writes beside the count targets
.include $ROOT/build/logic/target.inc

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/entry.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vsource  vsrc0  vss    {vdd / 2} ac 1
vramp    vsrc   vsrc0  dc 0 pwl(0 {-vdd / 2} 20u 0)    ; follows the supply ramp
rsource  vsrc   vin    100k

* 4 UT at the run's temperature, for the compliance
bfourut  four_ut vss   v = 4 * 8.617333e-5 * (temper + 273.15)

.include $ROOT/benches/trim.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Filter centre at the trimmed code
* ----------------------------------------------------------------------------
* The operating point has enable high and the bulks held where their reset
* leaves them, as after the entry sequence.
ac dec 200 300 12000
meas ac peak max vdb(bp)
let level = peak - 3
meas ac low when vdb(bp) = level rise = 1
meas ac high when vdb(bp) = level fall = 1
let f0_filter = sqrt(low * high)
set f0_filter = $&f0_filter
destroy all

* ----------------------------------------------------------------------------
* Start-up from enable
* ----------------------------------------------------------------------------
* The run starts from zero with the supply up and enable low, so every bias
* starts from off and the hold inductors carry no current. The control pins
* follow the logic's entry sequence and the run covers 30 periods after the
* kick.
save v(bp) v(lp) v(xcore.x1) v(xcore.vcm) v(vdd) v(four_ut)
+ v(xcore.xddtaa.tk3) v(xcore.xddtaa.tk6) v(xcore.xddtab.tk3) v(xcore.xddtab.tk6)
tran 2u 18m 0 2u uic

* Swings are taken about each node's own mean over the last 6 ms, because
* under mismatch bp sits several mV from vcm and a small oscillation would
* then not cross vcm.
meas tran bp_centre avg v(bp) from = 12m to = 18m
meas tran x1_centre avg v(xcore.x1) from = 12m to = 18m
meas tran lp_centre avg v(lp) from = 12m to = 18m
let bpac = v(bp) - bp_centre
let x1ac = v(xcore.x1) - x1_centre
let lpac = v(lp) - lp_centre

* ----------------------------------------------------------------------------
* Frequency over the last ten whole periods
* ----------------------------------------------------------------------------
meas tran ten_periods trig bpac val = 0 rise = 1 td = 12m targ bpac val = 0 rise = 11 td = 12m
let f_osc = 10 / ten_periods
let offset = 100 * (f_osc / $f0_filter - 1)
let offset_error = offset - offset_design_pct

* ----------------------------------------------------------------------------
* Amplitude against each output's compliance
* ----------------------------------------------------------------------------
* A TA output stays in compliance while both self-cascode top devices keep
* 4 UT, so between the bottom node of the nfet side plus 4 UT and that of
* the pfet side minus 4 UT. bp is the DDA B output, whose single devices
* keep 4 UT from each rail. The margin is the least distance of the swing
* from its compliance over the last 5 ms.
meas tran four_ut avg v(four_ut) from = 13m to = 18m
meas tran supply avg v(vdd) from = 13m to = 18m
meas tran x1_max max v(xcore.x1) from = 13m to = 18m
meas tran x1_min min v(xcore.x1) from = 13m to = 18m
meas tran x1_floor max v(xcore.xddtaa.tk3) from = 13m to = 18m
meas tran x1_ceiling min v(xcore.xddtaa.tk6) from = 13m to = 18m
meas tran lp_max max v(lp) from = 13m to = 18m
meas tran lp_min min v(lp) from = 13m to = 18m
meas tran lp_floor max v(xcore.xddtab.tk3) from = 13m to = 18m
meas tran lp_ceiling min v(xcore.xddtab.tk6) from = 13m to = 18m
meas tran bp_max max v(bp) from = 13m to = 18m
meas tran bp_min min v(bp) from = 13m to = 18m
let x1_low = x1_floor + four_ut
let x1_high = x1_ceiling - four_ut
let lp_low = lp_floor + four_ut
let lp_high = lp_ceiling - four_ut
let bp_low = four_ut
let bp_high = supply - four_ut
let x1_margin = 1000 * min(x1_min - x1_low, x1_high - x1_max)
let lp_margin = 1000 * min(lp_min - lp_low, lp_high - lp_max)
let bp_margin = 1000 * min(bp_min - bp_low, bp_high - bp_max)
let margin = min(x1_margin, min(lp_margin, bp_margin))
let x1_amplitude = 500 * (x1_max - x1_min)
let lp_amplitude = 500 * (lp_max - lp_min)
let bp_amplitude = 500 * (bp_max - bp_min)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
echo "code_trimmed = $trim_code"
echo "f0_filter_hz = $f0_filter"
echo "f_osc_hz = $&f_osc"
echo "offset_pct = $&offset"
echo "offset_error_pct = $&offset_error"
echo "x1_amplitude_mv = $&x1_amplitude"
echo "x1_compliance_low_v = $&x1_low"
echo "x1_compliance_high_v = $&x1_high"
echo "lp_amplitude_mv = $&lp_amplitude"
echo "lp_compliance_low_v = $&lp_low"
echo "lp_compliance_high_v = $&lp_high"
echo "bp_amplitude_mv = $&bp_amplitude"
echo "bp_compliance_low_v = $&bp_low"
echo "bp_compliance_high_v = $&bp_high"
echo "compliance_margin_mv = $&margin"

linearize bpac x1ac lpac
set wr_singlescale
set wr_vecnames
wrdata osc.dat bpac x1ac lpac
.endc

.end
