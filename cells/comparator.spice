* ----------------------------------------------------------------------------
* comparator.spice   Two-stage comparator with hysteresis and enable
* ----------------------------------------------------------------------------

.subckt comparator inp inn en out ibias vdd vss

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* Thick-oxide devices wherever a device must be off, because they leak
* femtoamperes where the thin-oxide ones leak nanoamperes at ff_hot.
xenp      enb   en    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u
xenn      enb   en    vss   vss   sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The bias block keeps sinking from ibias while the comparator is off, so the
* diode and its copy are cut at the source. Both carry the same switch at the
* same density, which cancels its drop.
xswd      sd    enb   vdd   vdd   sg13_hv_pmos w=10u  l=0.4u  ; 1 mV drop at 20 nA, ss_cold
xdiode    ibias ibias sd    vdd   sg13_lv_pmos w=2u   l=8u    ; same unit as the DDTA bias diode
xswf      sf    enb   vdd   vdd   sg13_hv_pmos w=5u   l=0.4u
xfeed     nb    ibias sf    vdd   sg13_lv_pmos w=1u   l=8u    ; 10 nA into the nfet diode
xibiasoff ibias enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u ; defines ibias when the bias is off too
xndiode   nb    nb    vss   vss   sg13_hv_nmos w=10u  l=2.5u ng=2 ; two 5 nA units, VGS 0.5 V at ss_cold
xnboff    nb    enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* Tracking reference
* ----------------------------------------------------------------------------
* The pair compares inp with ref, a low-pass copy of inp, so the latch trips
* about the oscillation's own centre while that centre drifts. An nfet
* switch ties ref to inp while the comparator is off, so ref starts on inp
* and no node floats in filter mode. When en rises the switch opens and ref
* follows inp through xrtrk into 2 pF, about 2 ms.
* xrtrk runs in weak inversion with its gate one replica VGS above inp. The
* replica is 31 units of xrtrk in parallel at 1 nA, so xrtrk's conductance
* is (1 nA / 31) / UT, 0.8 GOhm at every corner (the bias is proportional
* to absolute temperature, as UT is). The replica's 1 nA ends in inp, and a
* copy of the same current is drawn back out of inp, so inp carries only
* their mismatch: 1 nA left in inp moves X1 under the negative
* conductance's held reference and shrinks the oscillation by more than
* half. While the comparator is off a switch holds xrtrk's gate on inp, so
* at enable the replica's gate charges by its VGS alone, and another cuts
* the replica from its source, through which inp would leak into the bias.
* With its gate on inp, xrtrk conducts more while inp is above ref than
* while it is below, so ref settles a little above inp's centre, by a
* fraction of an oscillation's amplitude that shrinks with it.
xsref     ref   enb   inp   vss   sg13_lv_nmos w=0.5u l=0.5u  ; as the DDTA's lr switch
xrsrc     rsd   ibias sf    vdd   sg13_lv_pmos w=2u   l=160u  ; xdiode's width at 20 times its length, 1 nA
xrsw      rsd   en    vgr   vss   sg13_lv_nmos w=4u   l=0.5u  ; VGS 0.2 V at ss_cold; off, no path from inp into the bias
xrsrc2    nsk   ibias sf    vdd   sg13_lv_pmos w=2u   l=160u  ; the same 1 nA for the return
xrskd     nsk   nsk   vss   vss   sg13_hv_nmos w=4u   l=16u   ; return mirror, 64 um2 for about 2% match
xrsk      inp   nsk   vss   vss   sg13_hv_nmos w=4u   l=16u   ; thick oxide: off, it leaks nothing from bp
xrskoff   nsk   enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u ; return off with the comparator
xrrep     vgr   vgr   inp   vss   sg13_lv_nmos w=4.65u l=5u ng=31 ; 31 units of xrtrk, 1 nA on 0.93 squares, weak inversion
xrpre     vgr   enb   inp   vss   sg13_lv_nmos w=0.5u l=0.5u  ; gate held on inp while off
xrtrk     ref   vgr   inp   vss   sg13_lv_nmos w=0.15u l=5u   ; one unit, 0.8 GOhm
xcref     ref   inn   cap_cmim w=37u l=37u                    ; 2 pF, to vcm so that ref moves with it

* ----------------------------------------------------------------------------
* Input stage with hysteresis
* ----------------------------------------------------------------------------
* Cross-coupled loads 1.06 times the diodes trip where the pair currents
* differ by that ratio, n UT ln 1.06, about 2 mV, a quarter of the smallest
* oscillation on bp under mismatch. The pair and the loads are sized for
* an offset of about 1 mV (one sigma) rather than for their current. Load
* channels shorter than 2 um leak enough at ff_hot to shrink the hysteresis
* there. The pair is narrow so that its VDS stays above 4 UT at ff_hot,
* with the tail still at 4.7 UT at ss_cold.
xtail     ct    nb    vss   vss   sg13_hv_nmos w=25u  l=2.5u ng=5 ; five units, 25 nA
xinp      x1    inp   ct    vss   sg13_lv_nmos w=4u   l=10u   ; 40 um2 for offset, W/L as for VDS headroom
xinn      x2    ref   ct    vss   sg13_lv_nmos w=4u   l=10u
xld1      x1    x1    vdd   vdd   sg13_lv_pmos w=3u   l=4u ng=3 ; three units, 36 um2 for offset
xld2      x2    x2    vdd   vdd   sg13_lv_pmos w=3u   l=4u ng=3
xcc1      x1    x2    vdd   vdd   sg13_lv_pmos w=3.18u l=4u ng=3 ; 1.06 times the diode, sets the hysteresis
xcc2      x2    x1    vdd   vdd   sg13_lv_pmos w=3.18u l=4u ng=3
xx1off    x1    en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u  ; both sides alike, so leakage adds no offset
xx2off    x2    en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u

* The latch is slowed to a few microseconds on purpose. With only its gate
* and wire capacitance it regenerates faster than ngspice's step control
* follows, and the transient stops at the trip point. Each femtofarad more
* widens the trip points by the input's slope over the added delay.
xcx1      x1    vss   cap_cmim w=8.1u l=8.1u          ; 100 fF
xcx2      x2    vss   cap_cmim w=8.1u l=8.1u          ; 100 fF, matches x1

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* Copies of both diode currents meet at y, which swings rail to rail. The
* nfet mirror is thick-oxide so that y pulled high when off leaks nothing.
xm3       y     x2    vdd   vdd   sg13_lv_pmos w=3u   l=4u ng=3 ; copy of side 2
xm4       z     x1    vdd   vdd   sg13_lv_pmos w=3u   l=4u ng=3 ; copy of side 1
xn4       z     z     vss   vss   sg13_hv_nmos w=8u   l=1u    ; small gate area, z is on the rising path
xn3       y     z     vss   vss   sg13_hv_nmos w=8u   l=1u
xyoff     y     en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u  ; y high holds out low

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
* Thick-oxide, so the slow edge at y draws no crossbar current worth noting.
xoutp     out   y     vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ; edge follows y, 0.2 us at ss_cold
xoutn     out   y     vss   vss   sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwinp     inp   vss   10f
cwinn     inn   vss   10f
cwref     ref   vss   5f
cwvgr     vgr   vss   5f
cwnsk     nsk   vss   3f
cwrsd     rsd   vss   3f
cwibias   ibias vss   20f
cwen      en    vss   5f
cwenb     enb   vss   5f
cwx1      x1    vss   3f
cwx2      x2    vss   3f
cwy       y     vss   3f
cwout     out   vss   10f

.ends comparator
