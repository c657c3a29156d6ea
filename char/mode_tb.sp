Mode network switch resistance and start kick, block run
* ----------------------------------------------------------------------------
* mode_tb.sp   Mode bench with corner and cell includes
* ----------------------------------------------------------------------------

.include corner.inc
.include cells/mode.spice
.param vdd = {vsupply}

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
rfilter_kick     filter_kick    0              10k
vfilter_vin      tp             filter_vin     0
xmode_filter filter_osc filter_kick filter_vin mid mid mid vdd 0 mode

* yin and vin move together, so only the open yin-vcm gate carries current.
rfyin_osc        fyin_osc       0              10k
rfyin_kick       fyin_kick      0              10k
vfyin_yin        tp             fyin_yin       0
xmode_fyin fyin_osc fyin_kick tp fyin_yin mid mid vdd 0 mode

* ----------------------------------------------------------------------------
* Oscillator mode
* ----------------------------------------------------------------------------
* vin follows yin so that the open input gate carries nothing.
rosc_osc         osc_osc        vdd            10k
rosc_kick        osc_kick       0              10k
vosc_yin         tp             osc_yin        0
xmode_osc osc_osc osc_kick tp osc_yin mid mid vdd 0 mode

* vin alone moves, so only the open vin-yin gate carries current.
rovin_osc        ovin_osc       vdd            10k
rovin_kick       ovin_kick      0              10k
vovin_vin        tp             ovin_vin       0
xmode_ovin ovin_osc ovin_kick ovin_vin mid mid mid vdd 0 mode

* ----------------------------------------------------------------------------
* Leakage at the input swing
* ----------------------------------------------------------------------------
* vin is held 0.25 V below and then above vcm in oscillator mode. Below vcm
* the sources of the open nfets move to the input side.
rswing_osc       swing_osc      vdd            10k
rswing_kick      swing_kick     0              10k
vswing           swing          mid            dc 0
vswing_vin       swing          swing_vin      0
xmode_swing swing_osc swing_kick swing_vin mid mid mid vdd 0 mode

* ----------------------------------------------------------------------------
* Input gate over the signal range
* ----------------------------------------------------------------------------
* vin and yin sit together at a swept level in filter mode, and vstep puts
* 10 mV across the gate one way and then the other.
rlevel_osc       level_osc      0              10k
rlevel_kick      level_kick     0              10k
vlevel           level          0              dc {vdd/2}
vstep            level_step     level          dc 0
vlevel_vin       level_step     level_vin      0
xmode_level level_osc level_kick level_vin level mid mid vdd 0 mode

* ----------------------------------------------------------------------------
* Oscillator entry
* ----------------------------------------------------------------------------
* The kick rises at 10 us. The integrator capacitance is kit MIM, so the
* step follows the capacitor corner as it will in the core.
ventry_kick      entry_kick_drive  0  pwl(0 0 10u 0 10.1u {vdd})
rentry_osc       entry_osc      vdd               10k
rentry_kick      entry_kick     entry_kick_drive  10k
rentry_vin       entry_vin      mid               1meg
xentry_c2        entry_x2       0              cap_cmim w=224u l=224u
rentry_x2        entry_x2       mid            1e12
xmode_entry entry_osc entry_kick entry_vin entry_yin mid entry_x2 vdd 0 mode

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Port resistances, 10 mV each way
* ----------------------------------------------------------------------------
* An off gate's current step can be as small as the solver's round-off (a
* few 1e-16 A at the cold corners), so steps are floored at 1 fA and an
* off-resistance of 2e13 Ohm reads as that bound.
dc vtest -10m 10m 20m
let ron_vin_yin    = 20m/(i(vfilter_vin)[1] - i(vfilter_vin)[0])
let ron_yin_vcm    = 20m/(i(vosc_yin)[1]    - i(vosc_yin)[0])
let step_yin_vcm   = abs(i(vfyin_yin)[1] - i(vfyin_yin)[0])
let step_vin_yin   = abs(i(vovin_vin)[1] - i(vovin_vin)[0])
let step_yin_vcm   = step_yin_vcm + (1f - step_yin_vcm) * (step_yin_vcm lt 1f)
let step_vin_yin   = step_vin_yin + (1f - step_vin_yin) * (step_vin_yin lt 1f)
let roff_yin_vcm   = 20m/step_yin_vcm
let roff_vin_yin   = 20m/step_vin_yin
set ron_vin_yin    = $&ron_vin_yin
set ron_yin_vcm    = $&ron_yin_vcm
set roff_yin_vcm   = $&roff_yin_vcm
set roff_vin_yin   = $&roff_vin_yin

* ----------------------------------------------------------------------------
* Leakage at the input swing
* ----------------------------------------------------------------------------
dc vswing -0.25 0.25 0.5
let roff_vin_trough = -0.25/i(vswing_vin)[0]
let roff_vin_peak   =  0.25/i(vswing_vin)[1]
set roff_vin_trough = $&roff_vin_trough
set roff_vin_peak   = $&roff_vin_peak

* ----------------------------------------------------------------------------
* Input gate over the signal range
* ----------------------------------------------------------------------------
* From vcm - 0.15 V to vcm + 0.15 V, which holds the 200 mVpp input. The
* limits are kept as variables, because the first sweep makes a new plot
* current and its vectors are out of reach.
let low_level  = v(vdd)[0]/2 - 0.15
let high_level = v(vdd)[0]/2 + 0.15
set low_level  = $&low_level
set high_level = $&high_level
alter vstep dc = -10m
dc vlevel $low_level $high_level 5m
set minus_plot = $curplot
alter vstep dc = 10m
dc vlevel $low_level $high_level 5m
let ron_level = 20m/(i(vlevel_vin) - {$minus_plot}.i(vlevel_vin))
let ron_vin_yin_peak = vecmax(ron_level)
let peak_index = 0
let index = 0
while index < length(ron_level)
    if ron_level[index] = ron_vin_yin_peak
        let peak_index = index
    end
    let index = index + 1
end
let peak_above_vcm = (v(level)[peak_index] - v(vdd)[0]/2)*1000
set ron_vin_yin_peak = $&ron_vin_yin_peak
set peak_above_vcm = $&peak_above_vcm

* ----------------------------------------------------------------------------
* Kick step
* ----------------------------------------------------------------------------
* Samples at 9.5 us and 19.5 us on the 20 ns grid. Plain vectors are used
* because every measure result would be printed as one more figure.
tran 20n 20u
linearize v(entry_x2)
let kick_step  = abs(v(entry_x2)[975] - v(entry_x2)[475])*1000

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
echo "result on  vin-yin gate               $ron_vin_yin ohm"
echo "result on  vin-yin gate, signal range $ron_vin_yin_peak ohm at $peak_above_vcm mV from vcm"
echo "result on  yin-vcm gate               $ron_yin_vcm ohm"
echo "result off yin-vcm gate, filter mode  $roff_yin_vcm ohm"
echo "result off vin-yin gate, osc mode     $roff_vin_yin ohm"
echo "result off vin at vcm - 0.25 V        $roff_vin_trough ohm"
echo "result off vin at vcm + 0.25 V        $roff_vin_peak ohm"
echo "result kick step on x2                $&kick_step mV"

compose ron_all  values $ron_vin_yin $ron_yin_vcm
compose roff_all values $roff_yin_vcm $roff_vin_yin
let ron_max  = vecmax(ron_all)
let roff_min = vecmin(roff_all)
echo "ron_max_ohm = $&ron_max"
echo "roff_min_ohm = $&roff_min"
echo "kick_step_mv = $&kick_step"
.endc

.end
