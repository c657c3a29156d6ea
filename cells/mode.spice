* ----------------------------------------------------------------------------
* mode.spice   Filter and oscillator mode switches and kick
* ----------------------------------------------------------------------------

.subckt mode osc kick vin yin vcm x2 vdd vss

* ----------------------------------------------------------------------------
* Mode complement
* ----------------------------------------------------------------------------
* Inverter nfets are at minimum length because the long thin-oxide nfet has
* the lower threshold and leaks about eight times more at ff_hot.
xoscn     oscb  osc    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; 0.4 nA off at ff_hot, 5 ns edge
xoscp     oscb  osc    vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ; a tenth of the leakage at minimum length

* ----------------------------------------------------------------------------
* Input plate
* ----------------------------------------------------------------------------
xvinn     vin   oscb   yin   vss  sg13_lv_nmos w=2u   l=1u    ; 140 kOhm at mid-supply, ss_cold
xvinp     vin   osc    yin   vdd  sg13_lv_pmos w=4u   l=0.5u  ; holds 420 kOhm at worst over the swing, ss_cold
xyincm    yin   osc    vcm   vss  sg13_lv_nmos w=2u   l=2u    ; 140 kOhm at mid-supply, ss_cold

* ----------------------------------------------------------------------------
* Start kick
* ----------------------------------------------------------------------------
* One edge moves x2 by vdd·Ck/(Ck + C2), 21 mV to 24 mV with 78 pF on x2.
* The top plate sits on x2 so that the bottom plate's substrate capacitance
* hangs on the inverter and not on the integrator.
xkickn    kickb kick   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; as the mode inverter
xkickp    kickb kick   vdd   vdd  sg13_lv_pmos w=2u   l=0.5u  ; 0.12 us edge into 2.5 pF at ss_cold
xkickcap  x2    kickb  cap_cmim   w=40.8u l=40.8u             ; 2.5 pF, vdd/32 onto 78 pF

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* kickb carries about 50 fF of the kick capacitor's bottom plate.
cwosc     osc   vss  5f
cwoscb    oscb  vss  5f
cwkick    kick  vss  2f
cwkickb   kickb vss  50f
cwvin     vin   vss  5f
cwyin     yin   vss  4f
cwvcm     vcm   vss  6f
cwx2      x2    vss  6f

.ends mode
