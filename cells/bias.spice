* ----------------------------------------------------------------------------
* bias.spice   Bias mirrors, mid-supply reference and enable
* ----------------------------------------------------------------------------

.subckt bias iref en rst vcm vcmf vb ida idb icmp iu vdd vss

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* Thick-oxide devices wherever a device must be off, because they leak
* femtoamperes where the thin-oxide ones leak nanoamperes at ff_hot.
xenp      enb   en    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ; drives gates only, 0.3 us at ss_cold
xenn      enb   en    vss   vss   sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* Reference diode and pfet gate line
* ----------------------------------------------------------------------------
* The diode stays on iref in every state, so the bench's sink always sees a
* defined node. Only the gate line pg is switched.
xref      iref  iref  vdd   vdd   sg13_lv_pmos w=10u  l=10u ng=10 ; ten 10 nA units, VSG 0.40 V at ss_cold
xpgn      iref  en    pg    vss   sg13_lv_nmos w=0.5u l=0.5u  ; gate line pass, no DC current
xpgp      iref  enb   pg    vdd   sg13_lv_pmos w=0.5u l=0.5u
xpgoff    pg    en    vdd   vdd   sg13_lv_pmos w=0.5u l=0.5u  ; holds every pfet mirror off

* ----------------------------------------------------------------------------
* Pfet outputs
* ----------------------------------------------------------------------------
xiu       iu    pg    vdd   vdd   sg13_lv_pmos w=4u   l=10u ng=4 ; four units, 40 nA, charges the DAC gate line in 0.3 ms at ss_cold
xnfeed    ng    pg    vdd   vdd   sg13_lv_pmos w=2u   l=10u ng=2 ; two units, charges the nfet gates in 21 us

* ----------------------------------------------------------------------------
* Nfet diode and outputs
* ----------------------------------------------------------------------------
* Thick-oxide nfets hold VGS near 0.5 V at ss_cold, which keeps the diode in
* saturation at ff_hot where a thin-oxide diode would sit below 4 UT.
xndiode   ng    ng    vss   vss   sg13_hv_nmos w=40u  l=2.5u ng=4 ; four 5 nA units
xngoff    ng    enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u ; holds every nfet mirror off
xida      ida   ng    vss   vss   sg13_hv_nmos w=60u  l=2.5u ng=6 ; six units, 30 nA
xidb      idb   ng    vss   vss   sg13_hv_nmos w=120u l=2.5u ng=12 ; twelve units, 60 nA, DDA B noise reaches bp over the whole band
xicmp     icmp  ng    vss   vss   sg13_hv_nmos w=40u  l=2.5u ng=4 ; four units, 20 nA

* ----------------------------------------------------------------------------
* Mid-supply divider
* ----------------------------------------------------------------------------
* Two identical halves, each a string of series pfet diodes in its own n-well
* tied to the half's upper end. Both halves see the same terminal voltages
* only at vref = vdd/2, whatever their current. Four in series make a 40 um
* channel, which holds the ff_hot current near 4 nA.
xrefsw    rtop  enb   vdd   vdd   sg13_lv_pmos w=1u   l=0.5u  ; 50 uV drop at ff_hot
xrefa1    rta1  vref  rtop  rtop  sg13_lv_pmos w=0.15u l=10u
xrefa2    rta2  vref  rta1  rtop  sg13_lv_pmos w=0.15u l=10u
xrefa3    rta3  vref  rta2  rtop  sg13_lv_pmos w=0.15u l=10u
xrefa4    vref  vref  rta3  rtop  sg13_lv_pmos w=0.15u l=10u
xrefb1    rtb1  vss   vref  vref  sg13_lv_pmos w=0.15u l=10u
xrefb2    rtb2  vss   rtb1  vref  sg13_lv_pmos w=0.15u l=10u
xrefb3    rtb3  vss   rtb2  vref  sg13_lv_pmos w=0.15u l=10u
xrefb4    vss   vss   rtb3  vref  sg13_lv_pmos w=0.15u l=10u
xrefoff   vref  enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* vcm buffer
* ----------------------------------------------------------------------------
* Five-transistor follower with the mirror and the - input both three times
* the + side, so the pair balances at equal current density. At enable the
* whole tail reaches the + side and the output sources three times the tail,
* which takes vcm from 10% to 90% in 0.24 ms at ss_cold on a 10 nA tail.
* The - input is diode-connected through the feedback, so its VDS equals its
* VGS. A 20 um channel holds that VGS near 4 UT at ff_hot, and leaves the
* tail 2.4 UT at ss_cold, which costs only slew current there. Off, the pair
* sources float up and cut the thin-oxide leakage.
xbfina    bfm   vref  bfia  vss   sg13_lv_nmos w=0.15u l=10u  ; + input, one unit
xbfinb    bfia  vref  bfs   vss   sg13_lv_nmos w=0.15u l=10u
xbfouta   vcm   vcm   bfoa  vss   sg13_lv_nmos w=0.45u l=10u ng=3 ; - input, three units
xbfoutb   bfoa  vcm   bfs   vss   sg13_lv_nmos w=0.45u l=10u ng=3
xbfld     bfm   bfm   vdd   vdd   sg13_lv_pmos w=2u   l=8u    ; diode load, one unit
xbfmr     vcm   bfm   vdd   vdd   sg13_lv_pmos w=6u   l=8u ng=3 ; three units
xbftail   bfs   ng    vss   vss   sg13_hv_nmos w=20u  l=2.5u ng=2 ; two units, 10 nA
xvcmoff   vcm   enb   vss   vss   sg13_hv_nmos w=1u   l=0.45u ; vcm collapses to vss when off

* Decoupling, split to both rails so vcm follows vdd/2 at high frequency.
* The bottom plates sit on the rails.
xcdhi     vcm   vdd   cap_cmim w=62u l=62u                    ; 5.8 pF
xcdlo     vcm   vss   cap_cmim w=62u l=62u                    ; 5.8 pF

* ----------------------------------------------------------------------------
* Filtered vcm
* ----------------------------------------------------------------------------
* vcmf feeds only the plates that never switch. A pseudo-resistor into its
* own decoupling puts the corner far below 1 Hz, so neither the divider nor
* the buffer reaches the plates in band. rst shorts it, so every enable
* starts vcmf at vcm. Only the AC of vcmf matters to the plates, so its slow
* drift after release moves no operating point.
xrcf1     vcmf  vcmf  vcm   vcm   sg13_hv_pmos w=1u   l=1u    ; anti-parallel diodes, as the DDTA bulks
xrcf2     vcm   vcm   vcmf  vcmf  sg13_hv_pmos w=1u   l=1u
xrcfsw    vcmf  rst   vcm   vss   sg13_lv_nmos w=2u   l=0.5u  ; VGS near -vdd/2 when off
xcdf      vcmf  vss   cap_cmim w=80u l=80u                    ; 9.7 pF, five times the plates on vcmf in series with their bulks

* ----------------------------------------------------------------------------
* Bulk-driven gate bias
* ----------------------------------------------------------------------------
rvb       vb    vss   1                                       ; metal strap to vss

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* vcm runs to every capacitor array, the current outputs leave the block, and
* the decoupling bottom plates add to the rails, not to vcm.
cwvcm     vcm   vss   60f
cwpg      pg    vss   15f
cwng      ng    vss   20f
cwvref    vref  vss   20f                                     ; with the lower half's n-well
cwiref    iref  vss   20f
cwiu      iu    vss   20f
cwida     ida   vss   20f
cwidb     idb   vss   20f
cwicmp    icmp  vss   20f
cwvcmf    vcmf  vss   60f
cwrst     rst   vss   5f
cwen      en    vss   5f
cwenb     enb   vss   5f

.ends bias
