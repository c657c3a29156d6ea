Mode network switch resistance and start kick
* ----------------------------------------------------------------------------
* mode.sp   Mode switch resistance at mid-supply and kick step
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
vsupply          vdd            0              {vdd}
vmid             mid            0              {vdd/2}
vtest            tp             mid            dc 0

* ----------------------------------------------------------------------------
* Filter mode
* ----------------------------------------------------------------------------
* Every probed port is raised by vtest while the others sit at vdd/2, so each
* probe carries only the gates from its port to the vcm side.
rfilter_osc      filter_osc     0              10k
rfilter_clamp    filter_clamp   0              10k
rfilter_kick     filter_kick    0              10k
vfilter_vin      tp             filter_vin     0
vfilter_x1       tp             filter_x1      0
vfilter_x2       tp             filter_x2      0
xmode_filter filter_osc filter_clamp filter_kick filter_vin mid mid
+ filter_x1 filter_x2 vdd 0 mode

* ----------------------------------------------------------------------------
* Oscillator mode
* ----------------------------------------------------------------------------
* vin follows yin so that the open input gate carries nothing.
rosc_osc         osc_osc        vdd            10k
rosc_clamp       osc_clamp      0              10k
rosc_kick        osc_kick       0              10k
vosc_yin         tp             osc_yin        0
vosc_x1          tp             osc_x1         0
vosc_x2          tp             osc_x2         0
xmode_osc osc_osc osc_clamp osc_kick tp osc_yin mid
+ osc_x1 osc_x2 vdd 0 mode

* ----------------------------------------------------------------------------
* Clamps asserted
* ----------------------------------------------------------------------------
rclamped_osc     clamped_osc    0              10k
rclamped_clamp   clamped_clamp  vdd            10k
rclamped_kick    clamped_kick   0              10k
vclamped_x1      tp             clamped_x1     0
vclamped_x2      tp             clamped_x2     0
xmode_clamped clamped_osc clamped_clamp clamped_kick mid mid mid
+ clamped_x1 clamped_x2 vdd 0 mode

* ----------------------------------------------------------------------------
* Oscillator swing
* ----------------------------------------------------------------------------
* x1 and x2 are held 0.25 V below and then above vcm. Below vcm the sources of
* the open switches move to the integrator side.
rswing_osc       swing_osc      vdd            10k
rswing_clamp     swing_clamp    0              10k
rswing_kick      swing_kick     0              10k
vswing           swing          mid            dc 0
vswing_x1        swing          swing_x1       0
vswing_x2        swing          swing_x2       0
xmode_swing swing_osc swing_clamp swing_kick mid mid mid
+ swing_x1 swing_x2 vdd 0 mode

* ----------------------------------------------------------------------------
* Oscillator entry
* ----------------------------------------------------------------------------
* The clamp is released at 2 us and the kick rises at 10 us, as the logic runs
* them. Integrator and plate capacitances are kit MIM, so the step follows the
* capacitor corner as it will in the core.
ventry_clamp     entry_clamp_drive 0  pwl(0 {vdd} 2u {vdd} 2.1u 0)
ventry_kick      entry_kick_drive  0  pwl(0 0 10u 0 10.1u {vdd})
rentry_osc       entry_osc      vdd               10k
rentry_clamp     entry_clamp    entry_clamp_drive 10k
rentry_kick      entry_kick     entry_kick_drive  10k
rentry_vin       entry_vin      mid               1meg
xentry_c1        entry_x1       0              cap_cmim w=216u l=216u
xentry_c2        entry_x2       0              cap_cmim w=224u l=224u
xmode_entry entry_osc entry_clamp entry_kick entry_vin entry_yin mid
+ entry_x1 entry_x2 vdd 0 mode

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Port resistances, 10 mV each way
* ----------------------------------------------------------------------------
dc vtest -10m 10m 20m
let ron_vin_yin    = 20m/(i(vfilter_vin)[1] - i(vfilter_vin)[0])
let ron_yin_vcm    = 20m/(i(vosc_yin)[1]    - i(vosc_yin)[0])
let ron_x1_vcm     = 20m/(i(vclamped_x1)[1] - i(vclamped_x1)[0])
let ron_x2_vcm     = 20m/(i(vclamped_x2)[1] - i(vclamped_x2)[0])
let roff_x1_filter = 20m/(i(vfilter_x1)[1]  - i(vfilter_x1)[0])
let roff_x2_filter = 20m/(i(vfilter_x2)[1]  - i(vfilter_x2)[0])
let roff_x1_osc    = 20m/(i(vosc_x1)[1]     - i(vosc_x1)[0])
set ron_vin_yin    = $&ron_vin_yin
set ron_yin_vcm    = $&ron_yin_vcm
set ron_x1_vcm     = $&ron_x1_vcm
set ron_x2_vcm     = $&ron_x2_vcm
set roff_x1_filter = $&roff_x1_filter
set roff_x2_filter = $&roff_x2_filter
set roff_x1_osc    = $&roff_x1_osc

* ----------------------------------------------------------------------------
* Leakage at the oscillator swing
* ----------------------------------------------------------------------------
dc vswing -0.25 0.25 0.5
let roff_x1_trough = -0.25/i(vswing_x1)[0]
let roff_x2_trough = -0.25/i(vswing_x2)[0]
let roff_x1_peak   =  0.25/i(vswing_x1)[1]
let roff_x2_peak   =  0.25/i(vswing_x2)[1]
set roff_x1_trough = $&roff_x1_trough
set roff_x2_trough = $&roff_x2_trough
set roff_x1_peak   = $&roff_x1_peak
set roff_x2_peak   = $&roff_x2_peak

* ----------------------------------------------------------------------------
* Clamp release and kick step
* ----------------------------------------------------------------------------
* Samples at 1.5 us, 9.5 us and 19.5 us on the 20 ns grid. Plain vectors are
* used because every measure result would be printed as one more figure.
tran 20n 20u
linearize v(entry_x2)
let clamp_step = (v(entry_x2)[475] - v(entry_x2)[75])*1000
let kick_step  = abs(v(entry_x2)[975] - v(entry_x2)[475])*1000

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
echo "result on  vin-yin gate               $ron_vin_yin ohm"
echo "result on  yin-vcm gate               $ron_yin_vcm ohm"
echo "result on  x1 clamp                   $ron_x1_vcm ohm"
echo "result on  x2 clamp                   $ron_x2_vcm ohm"
echo "result off x1 port, filter mode       $roff_x1_filter ohm"
echo "result off x2 port, filter mode       $roff_x2_filter ohm"
echo "result off x1 port, oscillator mode   $roff_x1_osc ohm"
echo "result off x1 port at vcm - 0.25 V    $roff_x1_trough ohm"
echo "result off x2 port at vcm - 0.25 V    $roff_x2_trough ohm"
echo "result off x1 port at vcm + 0.25 V    $roff_x1_peak ohm"
echo "result off x2 port at vcm + 0.25 V    $roff_x2_peak ohm"
echo "result clamp release step on x2       $&clamp_step mV"

compose ron_all  values $ron_vin_yin $ron_yin_vcm $ron_x1_vcm $ron_x2_vcm
compose roff_all values $roff_x1_filter $roff_x2_filter $roff_x1_osc
let ron_max  = vecmax(ron_all)
let roff_min = vecmin(roff_all)
echo "ron_max_ohm = $&ron_max"
echo "roff_min_ohm = $&roff_min"
echo "kick_step_mv = $&kick_step"
.endc

.end
