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
* Held reference
* ----------------------------------------------------------------------------
* The pair compares inp with ref, which follows inp while the comparator is
* off and is held at inp's DC from the moment it turns on, with a
* pseudo-resistor to inp as the DDTA holds its lr. Against inn (vcm) the
* oscillation on bp, 16 mV peak at ss_cold, sat up to 8 mV off centre under
* mismatch and never crossed the hysteresis. Tracking through the off state
* leaves ref driven in filter mode, so no node of the comparator floats
* there.
xsref     ref   enb   inp   vss   sg13_lv_nmos w=0.5u l=0.5u  ; as the DDTA's lr switch
xrref1    ref   ref   inp   inp   sg13_hv_pmos w=0.5u l=4u    ; 1 Hz with xcref at ff_hot
xrref2    inp   inp   ref   ref   sg13_hv_pmos w=0.5u l=4u
xcref     ref   inn   cap_cmim w=26u l=26u                    ; 1 pF, to vcm so that ref moves with it

* ----------------------------------------------------------------------------
* Input stage with hysteresis
* ----------------------------------------------------------------------------
* Cross-coupled loads 4/3 of the diodes trip where the pair currents differ
* by that ratio, about 6 mV. Load channels shorter than 2 um leak enough at
* ff_hot to shrink the hysteresis there, and longer ones slow the latch.
* The pair is narrow so that its VDS stays above 4 UT at ff_hot, with the
* tail still at 4.7 UT at ss_cold.
xtail     ct    nb    vss   vss   sg13_hv_nmos w=25u  l=2.5u ng=5 ; five units, 25 nA
xinp      x1    inp   ct    vss   sg13_lv_nmos w=2u   l=5u    ; VGS 0.21 V at ss_cold
xinn      x2    ref   ct    vss   sg13_lv_nmos w=2u   l=5u
xld1      x1    x1    vdd   vdd   sg13_lv_pmos w=1.5u l=2u ng=3 ; three units
xld2      x2    x2    vdd   vdd   sg13_lv_pmos w=1.5u l=2u ng=3
xcc1      x1    x2    vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=4 ; four units
xcc2      x2    x1    vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=4
xx1off    x1    en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u  ; both sides alike, so leakage adds no offset
xx2off    x2    en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u

* The latch is slowed to a few microseconds on purpose. With only its gate
* and wire capacitance it regenerates faster than ngspice's step control
* follows, and the transient stops at the trip point (50 fF was not enough
* at every trip).
xcx1      x1    vss   cap_cmim w=11.5u l=11.5u        ; 200 fF
xcx2      x2    vss   cap_cmim w=11.5u l=11.5u        ; 200 fF, matches x1

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* Copies of both diode currents meet at y, which swings rail to rail. The
* nfet mirror is thick-oxide so that y pulled high when off leaks nothing.
xm3       y     x2    vdd   vdd   sg13_lv_pmos w=1.5u l=2u ng=3 ; copy of side 2
xm4       z     x1    vdd   vdd   sg13_lv_pmos w=1.5u l=2u ng=3 ; copy of side 1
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
cwibias   ibias vss   20f
cwen      en    vss   5f
cwenb     enb   vss   5f
cwx1      x1    vss   3f
cwx2      x2    vss   3f
cwy       y     vss   3f
cwout     out   vss   10f

.ends comparator
