Band-pass output noise after trim
* ----------------------------------------------------------------------------
* noise.sp   Integrated band-pass output noise after trim
* ----------------------------------------------------------------------------

* KLU returns wrong noise densities, so the sparse solver is named here.
.option sparse

.param code = 26

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/filter_pins.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vsource  vsrc   vss    dc {vdd / 2} ac 1
rsource  vsrc   vin    100k                         ; channel source impedance

.include $ROOT/benches/trim.inc

.control
* ----------------------------------------------------------------------------
* Noise over the band
* ----------------------------------------------------------------------------
noise v(bp) vsource dec 50 200 20k 1
setplot noise2
let noise_uv = 1e6 * onoise_total
echo "bp_noise_uv = $&noise_uv"

* ----------------------------------------------------------------------------
* Contribution of each block
* ----------------------------------------------------------------------------
* The extracted DDTA numbers its devices afresh, so the deck names no
* device. Every vector of the plot is written out, and tcl/noise_breakdown.tcl
* traces each device to the schematic and sums the blocks. The per-generator
* vectors it needs exist only with the points-per-summary argument above.
set filetype = ascii
write noise_totals.raw

setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
.endc

.end
