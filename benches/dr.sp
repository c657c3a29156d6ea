Dynamic range, 1%-THD point over integrated noise, after trim
* ----------------------------------------------------------------------------
* dr.sp   Dynamic range from an amplitude sweep and .noise
* ----------------------------------------------------------------------------

* KLU returns wrong noise densities, so the sparse solver is named here.
.option sparse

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

.include $ROOT/benches/trim.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Integrated output noise
* ----------------------------------------------------------------------------
noise v(bp) vsource dec 50 200 20k
setplot noise2
echo "onoise_total" > dr_noise.dat
echo "$&onoise_total" >> dr_noise.dat
let noise_uv = 1e6 * onoise_total
echo "dr: output noise $&noise_uv uV rms"
destroy all

* ----------------------------------------------------------------------------
* Amplitude sweep
* ----------------------------------------------------------------------------
* Each run starts from zero with enable low and follows the entry sequence
* in filter mode. It writes one table for the post step, which reads 8
* periods from 4.5 ms, 3 ms after the sine starts (9 time constants of the
* filter).
set wr_singlescale
set wr_vecnames
set run = 0
foreach peak 100m 130m 160m 190m 220m
    let run = $run + 1
    set run = $&run
    alterparam amplitude = $peak
    reset
    save v(vin) v(bp)
    tran 2.5u 9m 0 2.5u uic
    fourier 2k v(bp)
    linearize v(vin) v(bp)
    wrdata dr_{$run}.dat v(vin) v(bp)
    echo "dr: run $run at $peak peak in dr_{$run}.dat"
    destroy all
end
.endc

.end
