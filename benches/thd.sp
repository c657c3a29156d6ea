Band-pass THD at 200 mVpp and 2 kHz after trim
* ----------------------------------------------------------------------------
* thd.sp   Band-pass THD at 200 mVpp and 2 kHz after trim
* ----------------------------------------------------------------------------

.param code      = 26
.param amplitude = 100m
.param t_en      = 50u
.param osc_on    = 0
.param t_sine    = 1.5m

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/entry.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The sine starts after the bulk and clamp release of the entry sequence, so
* that no bulk is released holding a sample of the signal.
vsource  vsrc0  vss    dc {vdd / 2} ac 1 sin({vdd / 2} {amplitude} 2k {t_sine})
vramp    vsrc   vsrc0  dc 0 pwl(0 {-vdd / 2} 20u 0)    ; follows the supply ramp
rsource  vsrc   vin    100k                         ; channel source impedance

* 4 UT at the run's temperature, for the headroom
bfourut  four_ut vss   v = 4 * 8.617333e-5 * (temper + 273.15)

.include $ROOT/benches/trim.inc

.control
* ----------------------------------------------------------------------------
* Sine through the trimmed filter
* ----------------------------------------------------------------------------
* The run starts from zero with enable low, as the osc bench does, and
* follows the entry sequence in filter mode. The post step reads 10 periods
* from 5.5 ms, 4 ms after the sine starts, where the filter's own transient
* (time constant 0.32 ms) has died out.
save v(bp) v(lp) v(vin) v(four_ut) v(vdd) v(xcore.x1) v(xcore.wa) v(xcore.vcm)
+ v(xcore.xddtaa.tk3) v(xcore.xddtaa.tk6) v(xcore.xddtab.tk3) v(xcore.xddtab.tk6)
+ v(xcore.xddtaa.ts1) v(xcore.xddtaa.ts2) v(xcore.xddtab.ts1) v(xcore.xddtab.ts2)
+ v(xcore.xddtaa.td1) v(xcore.xddtaa.td2) v(xcore.xddtab.td1) v(xcore.xddtab.td2)
+ v(xcore.xddtaa.dsrc) v(xcore.xddtab.dsrc)
tran 2.5u 10.5m 0 2.5u uic

* ----------------------------------------------------------------------------
* DC point and headroom of each output over the window
* ----------------------------------------------------------------------------
* Each average is over the 10 periods the post step reads. The headroom of a
* TA output is the least distance of its swing from the compliance of its
* self-cascode top devices (4 UT each), and that of a tail is its least VDS
* over 4 UT.
meas tran four_ut avg v(four_ut) from = 5.5m to = 10.5m
meas tran supply avg v(vdd) from = 5.5m to = 10.5m
foreach node vin xcore.wa xcore.x1 lp bp xcore.vcm xcore.xddtaa.td1 xcore.xddtaa.td2 xcore.xddtab.td1 xcore.xddtab.td2
    meas tran dc_node avg v($node) from = 5.5m to = 10.5m
    echo "thd: dc $node $&dc_node V"
end
meas tran x1_max max v(xcore.x1) from = 5.5m to = 10.5m
meas tran x1_min min v(xcore.x1) from = 5.5m to = 10.5m
meas tran x1_floor max v(xcore.xddtaa.tk3) from = 5.5m to = 10.5m
meas tran x1_ceiling min v(xcore.xddtaa.tk6) from = 5.5m to = 10.5m
meas tran lp_max max v(lp) from = 5.5m to = 10.5m
meas tran lp_min min v(lp) from = 5.5m to = 10.5m
meas tran lp_floor max v(xcore.xddtab.tk3) from = 5.5m to = 10.5m
meas tran lp_ceiling min v(xcore.xddtab.tk6) from = 5.5m to = 10.5m
meas tran bp_max max v(bp) from = 5.5m to = 10.5m
meas tran bp_min min v(bp) from = 5.5m to = 10.5m
meas tran tail_a max v(xcore.xddtaa.ts1) from = 5.5m to = 10.5m
meas tran tail_a2 max v(xcore.xddtaa.ts2) from = 5.5m to = 10.5m
meas tran tail_b max v(xcore.xddtab.ts1) from = 5.5m to = 10.5m
meas tran tail_b2 max v(xcore.xddtab.ts2) from = 5.5m to = 10.5m
meas tran tail_da max v(xcore.xddtaa.dsrc) from = 5.5m to = 10.5m
meas tran tail_db max v(xcore.xddtab.dsrc) from = 5.5m to = 10.5m
let x1_headroom = 1000 * min(x1_min - x1_floor, x1_ceiling - x1_max) - 1000 * four_ut
let lp_headroom = 1000 * min(lp_min - lp_floor, lp_ceiling - lp_max) - 1000 * four_ut
let bp_headroom = 1000 * min(bp_min, supply - bp_max) - 1000 * four_ut
let tail_top = max(max(tail_a, tail_a2), max(tail_b, tail_b2))
let tail_headroom = 1000 * (supply - max(tail_top, max(tail_da, tail_db))) - 1000 * four_ut
echo "x1_headroom_mv = $&x1_headroom"
echo "lp_headroom_mv = $&lp_headroom"
echo "bp_headroom_mv = $&bp_headroom"
echo "tail_headroom_mv = $&tail_headroom"
echo "code_trimmed = $trim_code"

* Harmonics of bp over the last period, from ngspice's own Fourier step
fourier 2k v(bp)

linearize v(bp)
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(bp)
.endc

.end
