* ----------------------------------------------------------------------------
* ddta.spice   Multiple-input DDTA with bulk-driven inputs
* ----------------------------------------------------------------------------
* Every input reaches a pfet bulk in its own n-well through a cap_cmim divider.
* The top plate (PLUS) sits on the bulk and the bottom plate on the driving
* node, so the bottom-plate parasitic loads the driver, not the divider.
* Each bulk returns through a pseudo-resistor to the node that closes its own
* DC loop (the follower input or output, the TA output), so the operating
* point is defined without the capacitors. rst shorts every pseudo-resistor.

.subckt ddta y1 y2 y3 w vp vq vn1 vn2 o iset ibias vb rst lim hold vcm vdd vss

* ----------------------------------------------------------------------------
* Bias inputs
* ----------------------------------------------------------------------------
xmiset   iset  iset  vdd   vdd  sg13_lv_pmos w=12u  l=16u       ; Iset diode, one unit, IC 0.2
xmibias  ibias ibias vdd   vdd  sg13_lv_pmos w=4u   l=8u        ; DDA bias diode, one unit

* ----------------------------------------------------------------------------
* DDA follower: w = y1 - y2 + y3
* ----------------------------------------------------------------------------
* Bulk-driven pair with a single tail, so the tail noise is common-mode.
* Diode loads with partial positive feedback raise the gain into the output
* mirrors by 1/(1 - 0.6). Every mirror device is long and wide for flicker.
xdtail   dsrc  ibias vdd   vdd  sg13_lv_pmos w=16u  l=8u ng=4   ; tail 4 x ibias
xdin1    dd1   vb    dsrc  dbp  sg13_hv_pmos w=48u l=2u      ; + input, bulk-driven, tail keeps 4 UT at ss_cold
xdin2    dd2   vb    dsrc  dbn  sg13_hv_pmos w=48u l=2u      ; - input, matched to + input
xdld1    dd1   dd1   vss   vss  sg13_lv_nmos w=8u   l=8u        ; diode load
xdld2    dd2   dd2   vss   vss  sg13_lv_nmos w=8u   l=8u        ; diode load
xdpf1    dd1   dd2   vss   vss  sg13_lv_nmos w=4.8u l=8u        ; cross-coupled, 0.7 of the diode
xdpf2    dd2   dd1   vss   vss  sg13_lv_nmos w=4.8u l=8u        ; cross-coupled, 0.7 of the diode
xdon     w     dd1   vss   vss  sg13_lv_nmos w=8u   l=8u        ; output sink, copy of side 1
xdom     dm    dd2   vss   vss  sg13_lv_nmos w=8u   l=8u        ; copy of side 2 into the pfet mirror
xdpm     dm    dm    vdd   vdd  sg13_lv_pmos w=8u   l=8u        ; pfet mirror diode
xdop     w     dm    vdd   vdd  sg13_lv_pmos w=8u   l=8u        ; output source

* Input plates: y1 and the feedback plate are large for a noise gain near 1
xcy1     dbp   y1    cap_cmim w=32u l=32u                       ; 1.54 pF
xcy3     dbp   y3    cap_cmim w=8u  l=8u                        ; 0.10 pF
xcfb     dbn   w     cap_cmim w=32u l=32u                       ; 1.54 pF, matches y1
xcy2     dbn   y2    cap_cmim w=8u  l=8u                        ; 0.10 pF, matches y3

* Pseudo-resistors and reset
xrdp1    dbp   dbp   y1    y1   sg13_hv_pmos w=4u   l=0.5u        ; anti-parallel diodes, 1e11 at tt, leakage x R under 2.5 mV
xrdp2    y1    y1    dbp   dbp  sg13_hv_pmos w=4u   l=0.5u
xrdn1    dbn   dbn   w     w    sg13_hv_pmos w=4u   l=0.5u
xrdn2    w     w     dbn   dbn  sg13_hv_pmos w=4u   l=0.5u
xsdp     dbp   rst   y1    vss  sg13_lv_nmos w=1u   l=0.5u      ; reset, 1 MOhm on at ss_cold, 1 TOhm off at ff_hot
xsdn     dbn   rst   w     vss  sg13_lv_nmos w=1u   l=0.5u

* ----------------------------------------------------------------------------
* TA: o = G (w + vp + vq - vn1 - vn2)
* ----------------------------------------------------------------------------
* Per-side tails with two series degeneration devices between the sources,
* each half the input device's W/L (m = 0.5). Each degeneration device sits
* in its input device's n-well, which keeps the gain symmetric for a
* single-ended drive.
xttl1    ts1   iset  vdd   vdd  sg13_lv_pmos w=36u  l=16u ng=3  ; tail 3 x Iset, IC 0.2, 580 um2 for flicker
xttl2    ts2   iset  vdd   vdd  sg13_lv_pmos w=36u  l=16u ng=3  ; tail 3 x Iset
xtin1    td1   vb    ts1   tbn  sg13_hv_pmos w=64u l=2u      ; - input, 4 nA per square, tail keeps 4 UT at ss_cold
xtin2    td2   vb    ts2   tbp  sg13_hv_pmos w=64u l=2u      ; + input, a bulk rise cuts I2 and raises o
xtdg1    ts1   vb    tmid  tbn  sg13_hv_pmos w=64u l=2u      ; degeneration, two in series make m = 0.5
xtdg2    tmid  vb    ts2   tbp  sg13_hv_pmos w=64u l=2u      ; degeneration, two in series make m = 0.5

* Self-cascode mirrors, bottom device long, top device 16 times the W/L
* for the nfets and four times for the pfets, whose output conductance is
* already a tenth of the nfets'.
* The bottom devices carry 200 um2 of gate each for flicker.
xtld1a   tk1   td1   vss   vss  sg13_lv_nmos w=40u  l=20u       ; load diode side 1, IC 0.3
xtld1b   td1   td1   tk1   vss  sg13_lv_nmos w=60u  l=2.5u
xtld2a   tk2   td2   vss   vss  sg13_lv_nmos w=40u  l=20u       ; load diode side 2
xtld2b   td2   td2   tk2   vss  sg13_lv_nmos w=60u  l=2.5u
xton2a   tk3   td2   vss   vss  sg13_lv_nmos w=40u  l=20u       ; output sink, copy of side 2
xton2b   o     td2   tk3   vss  sg13_lv_nmos w=60u  l=2.5u
xton1a   tk4   td1   vss   vss  sg13_lv_nmos w=40u  l=20u       ; copy of side 1 into the pfet mirror
xton1b   tpm   td1   tk4   vss  sg13_lv_nmos w=60u  l=2.5u
xtpma    tk5   tpm   vdd   vdd  sg13_lv_pmos w=32u  l=20u       ; pfet mirror diode, 160 um2
xtpmb    tpm   tpm   tk5   vdd  sg13_lv_pmos w=32u  l=5u
xtopa    tk6   tpm   vdd   vdd  sg13_lv_pmos w=32u  l=20u       ; output source
xtopb    o     tpm   tk6   vdd  sg13_lv_pmos w=32u  l=5u

* Input plates, weights as fractions of about 7.6 pF on each bulk. The
* plates are twice what the weights need, so the pseudo-resistors' lead at
* the hot corners is half as large.
xcw      tbp   w     cap_cmim w=40u   l=40u                     ; 2.4 pF, weight 0.32
xcvp     tbp   vp    cap_cmim w=40u   l=40u                     ; 2.4 pF, weight 0.32
xcvq     tbp   vq    cap_cmim w=40u   l=40u                     ; 2.4 pF, weight 0.32, equal totals on both bulks
xcvn1    tbn   vn1   cap_cmim w=40u   l=40u                     ; 2.4 pF, weight 0.32
xcvn2a   tbn   vn2   cap_cmim w=40u   l=40u                     ; 2 x 2.4 pF, weight 0.63
xcvn2b   tbn   vn2   cap_cmim w=40u   l=40u

* Pseudo-resistors and reset: + bulk to w, - bulk to the output
xrtp1    tbp   tbp   w     w    sg13_hv_pmos w=4u   l=0.5u
xrtp2    w     w     tbp   tbp  sg13_hv_pmos w=4u   l=0.5u
xrtn1    tbn   tbn   o     o    sg13_hv_pmos w=4u   l=0.5u
xrtn2    o     o     tbn   tbn  sg13_hv_pmos w=4u   l=0.5u
xstp     tbp   rst   w     vss  sg13_lv_nmos w=1u   l=0.5u
xstn     tbn   rst   o     vss  sg13_lv_nmos w=1u   l=0.5u

* ----------------------------------------------------------------------------
* Oscillator-mode negative conductance at o
* ----------------------------------------------------------------------------
* A gate-driven nfet pair compares o with vcm. Its pfet loads are diodes
* with cross-coupled copies at 0.7 of their size, so copies of the two diode
* currents differ by 3.3 times the pair's differential current, and saturate
* at 1/1.7 of the tail. The copy of side a sources into o and the copy of
* side b sinks from it, so o sees a negative conductance that turns into a
* fixed current within about one n UT. The tail is a copy of Iset, so the
* amplitude is a fixed multiple of n UT over the TA's own Gm per current.
* When lim is low the tail and the nfet mirror are thick-oxide devices with
* their gates held low, and every pfet is cut at its source, so no path from
* the supply reaches o through the near-native long nfets.
* The pair compares o with lr, which hold ties to o and a pseudo-resistor
* then keeps at o's DC, with a time constant of 150 ms at ff_hot and minutes
* at ss_cold. Against vcm, X1's own offset of up to 7 mV under mismatch held
* the pair saturated and the oscillator never started.
xlinvn   limb  lim   vss   vss  sg13_lv_nmos w=0.5u l=0.13u     ; lim complement
xlinvp   limb  lim   vdd   vdd  sg13_lv_pmos w=1u   l=0.5u
xlcopy   lsw   iset  vdd   vdd  sg13_lv_pmos w=2u   l=16u       ; a sixth of an Iset unit
xlswc    lgate limb  lsw   vdd  sg13_lv_pmos w=1u   l=0.5u      ; series switch
xldiode  lgate lgate vss   vss  sg13_hv_nmos w=30u  l=2.5u ng=3 ; three 5 nA units
xloff    lgate limb  vss   vss  sg13_hv_nmos w=1u   l=0.45u     ; holds the tail off
xltail   lsrc  lgate vss   vss  sg13_hv_nmos w=30u  l=2.5u ng=3 ; tail, fA when off
xlin     la    o     lsrc  vss  sg13_lv_nmos w=4u   l=4u        ; 16 um2, 1 mV of offset
xlref    lb    lr    lsrc  vss  sg13_lv_nmos w=4u   l=4u
xclr     lr    vcm   cap_cmim w=26u   l=26u                     ; 1 pF, to vcm so that lr moves with it
xrlr1    lr    lr    o     o    sg13_hv_pmos w=0.5u l=4u    ; 136 GOhm at ff_hot, 1 Hz with xclr
xrlr2    o     o     lr    lr   sg13_hv_pmos w=0.5u l=4u
xslr     lr    hold  o     vss  sg13_lv_nmos w=0.5u l=0.5u      ; gate 0.3 V below both ends when off
xlsw     lsp   limb  vdd   vdd  sg13_hv_pmos w=20u  l=0.5u      ; source switch of every pfet below
xlda     la    la    lsp   vdd  sg13_lv_pmos w=2.5u l=5u      ; diode load a, 12.5 um2 for 2 mV of offset
xlxa     la    lb    lsp   vdd  sg13_lv_pmos w=1.75u l=5u     ; cross-coupled, 0.7 of the diode
xldb     lb    lb    lsp   vdd  sg13_lv_pmos w=2.5u l=5u      ; diode load b
xlxb     lb    la    lsp   vdd  sg13_lv_pmos w=1.75u l=5u
xlca     o     la    lsp   vdd  sg13_lv_pmos w=2.5u l=5u      ; copy of diode a into o
xlcb     lm    lb    lsp   vdd  sg13_lv_pmos w=2.5u l=5u      ; copy of diode b into the nfet mirror
xlnm     lm    lm    vss   vss  sg13_hv_nmos w=4u   l=1u        ; nfet mirror, fA when off
xlno     o     lm    vss   vss  sg13_hv_nmos w=4u   l=1u        ; sinks from o
xlmoff   lm    limb  vss   vss  sg13_hv_nmos w=1u   l=0.45u     ; holds the mirror off
xlaoff   la    lim   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u      ; loads held high, so no node floats
xlboff   lb    lim   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u
xlsoff   lsrc  lim   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u      ; pair sources held high, VDS 0 and VGS below 0

.ends ddta
