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
* ngspice's per-device totals for OSDI devices do not add up to the output
* total, so each device is summed from its own generators, which do. Each
* block prints its root sum of squares and the flicker part of it. The bias,
* DAC, mode, comparator and the switched-off negative conductance make up
* the rest, printed with the source resistor.
set generators = ( flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )
let listed = 0

set devices = ( xddtaa.xmiset.nsg13_lv_pmos xddtaa.xttl1.nsg13_lv_pmos xddtaa.xttl2.nsg13_lv_pmos xddtaa.xtin1.nsg13_hv_pmos )
set devices = ( $devices xddtaa.xtin2.nsg13_hv_pmos xddtaa.xtdg1.nsg13_hv_pmos xddtaa.xtdg2.nsg13_hv_pmos xddtaa.xtld1a.nsg13_lv_nmos )
set devices = ( $devices xddtaa.xtld1b.nsg13_lv_nmos xddtaa.xtld2a.nsg13_lv_nmos xddtaa.xtld2b.nsg13_lv_nmos xddtaa.xton1a.nsg13_lv_nmos )
set devices = ( $devices xddtaa.xton1b.nsg13_lv_nmos xddtaa.xton2a.nsg13_lv_nmos xddtaa.xton2b.nsg13_lv_nmos xddtaa.xtpma.nsg13_lv_pmos )
set devices = ( $devices xddtaa.xtpmb.nsg13_lv_pmos xddtaa.xtopa.nsg13_lv_pmos xddtaa.xtopb.nsg13_lv_pmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_ta_a_uv = $&block_uv"
echo "noise_ta_a_flicker_uv = $&flicker_uv"

set devices = ( xddtab.xmiset.nsg13_lv_pmos xddtab.xttl1.nsg13_lv_pmos xddtab.xttl2.nsg13_lv_pmos xddtab.xtin1.nsg13_hv_pmos )
set devices = ( $devices xddtab.xtin2.nsg13_hv_pmos xddtab.xtdg1.nsg13_hv_pmos xddtab.xtdg2.nsg13_hv_pmos xddtab.xtld1a.nsg13_lv_nmos )
set devices = ( $devices xddtab.xtld1b.nsg13_lv_nmos xddtab.xtld2a.nsg13_lv_nmos xddtab.xtld2b.nsg13_lv_nmos xddtab.xton1a.nsg13_lv_nmos )
set devices = ( $devices xddtab.xton1b.nsg13_lv_nmos xddtab.xton2a.nsg13_lv_nmos xddtab.xton2b.nsg13_lv_nmos xddtab.xtpma.nsg13_lv_pmos )
set devices = ( $devices xddtab.xtpmb.nsg13_lv_pmos xddtab.xtopa.nsg13_lv_pmos xddtab.xtopb.nsg13_lv_pmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_ta_b_uv = $&block_uv"
echo "noise_ta_b_flicker_uv = $&flicker_uv"

set devices = ( xddtaa.xmibias.nsg13_lv_pmos xddtaa.xdtail.nsg13_lv_pmos xddtaa.xdin1.nsg13_hv_pmos xddtaa.xdin2.nsg13_hv_pmos )
set devices = ( $devices xddtaa.xdld1.nsg13_lv_nmos xddtaa.xdld2.nsg13_lv_nmos xddtaa.xdpf1.nsg13_lv_nmos xddtaa.xdpf2.nsg13_lv_nmos )
set devices = ( $devices xddtaa.xdon.nsg13_lv_nmos xddtaa.xdom.nsg13_lv_nmos xddtaa.xdpm.nsg13_lv_pmos xddtaa.xdop.nsg13_lv_pmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_dda_a_uv = $&block_uv"
echo "noise_dda_a_flicker_uv = $&flicker_uv"

set devices = ( xddtab.xmibias.nsg13_lv_pmos xddtab.xdtail.nsg13_lv_pmos xddtab.xdin1.nsg13_hv_pmos xddtab.xdin2.nsg13_hv_pmos )
set devices = ( $devices xddtab.xdld1.nsg13_lv_nmos xddtab.xdld2.nsg13_lv_nmos xddtab.xdpf1.nsg13_lv_nmos xddtab.xdpf2.nsg13_lv_nmos )
set devices = ( $devices xddtab.xdon.nsg13_lv_nmos xddtab.xdom.nsg13_lv_nmos xddtab.xdpm.nsg13_lv_pmos xddtab.xdop.nsg13_lv_pmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_dda_b_uv = $&block_uv"
echo "noise_dda_b_flicker_uv = $&flicker_uv"

set devices = ( xddtaa.xrdp1.nsg13_hv_pmos xddtaa.xrdp2.nsg13_hv_pmos xddtaa.xrdn1.nsg13_hv_pmos xddtaa.xrdn2.nsg13_hv_pmos )
set devices = ( $devices xddtaa.xrtp1.nsg13_hv_pmos xddtaa.xrtp2.nsg13_hv_pmos xddtaa.xrtn1.nsg13_hv_pmos xddtaa.xrtn2.nsg13_hv_pmos )
set devices = ( $devices xddtaa.xsdp.nsg13_lv_nmos xddtaa.xsdn.nsg13_lv_nmos xddtaa.xstp.nsg13_lv_nmos xddtaa.xstn.nsg13_lv_nmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_pseudo_a_uv = $&block_uv"
echo "noise_pseudo_a_flicker_uv = $&flicker_uv"

set devices = ( xddtab.xrdp1.nsg13_hv_pmos xddtab.xrdp2.nsg13_hv_pmos xddtab.xrdn1.nsg13_hv_pmos xddtab.xrdn2.nsg13_hv_pmos )
set devices = ( $devices xddtab.xrtp1.nsg13_hv_pmos xddtab.xrtp2.nsg13_hv_pmos xddtab.xrtn1.nsg13_hv_pmos xddtab.xrtn2.nsg13_hv_pmos )
set devices = ( $devices xddtab.xsdp.nsg13_lv_nmos xddtab.xsdn.nsg13_lv_nmos xddtab.xstp.nsg13_lv_nmos xddtab.xstn.nsg13_lv_nmos )
let block_sq = 0
let block_flicker_sq = 0
foreach device $devices
    foreach generator $generators
        let block_sq = block_sq + onoise_total_n.xcore.{$device}_{$generator}^2
    end
    let block_flicker_sq = block_flicker_sq + onoise_total_n.xcore.{$device}_flicker^2
end
let listed = listed + block_sq
let block_uv = 1e6 * sqrt(block_sq)
let flicker_uv = 1e6 * sqrt(block_flicker_sq)
echo "noise_pseudo_b_uv = $&block_uv"
echo "noise_pseudo_b_flicker_uv = $&flicker_uv"

let source_uv = 1e6 * onoise_total_rsource
let listed = listed + onoise_total_rsource^2
let rest_uv = 1e6 * sqrt(max(onoise_total^2 - listed, 0))
echo "noise_source_uv = $&source_uv"
echo "noise_rest_uv = $&rest_uv"
.endc

.end
