Band-pass response after trim and at the reset code
* ----------------------------------------------------------------------------
* ac.sp   Trimmed band-pass gain, Q and untrimmed centre
* ----------------------------------------------------------------------------

.param code         = 26
.csparam reset_code = 26

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/filter_pins.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vsource  vsrc   vss    {vdd / 2} ac 1
rsource  vsrc   vin    100k

.include $ROOT/benches/trim.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Trimmed response
* ----------------------------------------------------------------------------
ac dec 200 300 12000
meas ac peak max vdb(bp)
let level = peak - 3
meas ac low when vdb(bp) = level rise = 1
meas ac high when vdb(bp) = level fall = 1
meas ac gain_2k find vdb(bp) at = 2000
let f0 = sqrt(low * high)
let q = f0 / (high - low)
set peak = $&peak
set f0 = $&f0
set q = $&q
set gain_2k = $&gain_2k
set wr_singlescale
set wr_vecnames
let bp_db = vdb(bp)
wrdata ac.dat bp_db
destroy all

* ----------------------------------------------------------------------------
* Reset code
* ----------------------------------------------------------------------------
alterparam code = $&reset_code
reset
ac dec 200 300 12000
meas ac peak_reset max vdb(bp)
let level_reset = peak_reset - 3
meas ac low_reset when vdb(bp) = level_reset rise = 1
meas ac high_reset when vdb(bp) = level_reset fall = 1
let f0_reset = sqrt(low_reset * high_reset)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
echo "code_trimmed = $trim_code"
echo "bp_gain_db = $peak"
echo "f0_hz = $f0"
echo "q = $q"
echo "gain_2k_db = $gain_2k"
echo "f0_untrimmed_hz = $&f0_reset"
.endc

.end
