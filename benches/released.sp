Centre frequency from the released state against the small-signal run
* ----------------------------------------------------------------------------
* released.sp   Released-state centre against the AC centre at the trim
* ----------------------------------------------------------------------------

.param code   = 26
.param t_en   = 50u
.param osc_on = 0
.param tone   = 5m

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/entry.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Three tones of 5 mV start after the entry sequence. They repeat every 5 ms,
* so one window holds whole periods of each.
vsource  vsrc0  vss    {vdd / 2} ac 1
vramp    vsrc1  vsrc0  dc 0 pwl(0 {-vdd / 2} 20u 0)    ; follows the supply ramp
btones   vsrc   vsrc1  v = time > 1.5m ? {tone} * (sin(2 * pi * 1800 * time)
+        + sin(2 * pi * 2000 * time) + sin(2 * pi * 2200 * time)) : 0
rsource  vsrc   vin    100k

.include $ROOT/benches/trim.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Small-signal centre at the trimmed code
* ----------------------------------------------------------------------------
ac dec 200 300 12000
meas ac peak max vdb(bp)
let level = peak - 3
meas ac low when vdb(bp) = level rise = 1
meas ac high when vdb(bp) = level fall = 1
let f0_ac = sqrt(low * high)
echo "f0_ac_hz = $&f0_ac"
echo " f0_ac" > released_ac.dat
echo " $&f0_ac" >> released_ac.dat
destroy all

* ----------------------------------------------------------------------------
* Released state
* ----------------------------------------------------------------------------
* The run starts from zero with enable low and follows the entry sequence in
* filter mode. The post step reads the window from 20 ms to 25 ms, after the
* bulks of the hot corners have settled (time constant near 5 ms), while
* those of the cold corners have not yet moved.
save v(vin) v(bp)
tran 2u 25m 0 2u uic
linearize v(vin) v(bp)
set wr_singlescale
set wr_vecnames
wrdata released.dat v(vin) v(bp)
echo "code_trimmed = $trim_code"
.endc

.end
