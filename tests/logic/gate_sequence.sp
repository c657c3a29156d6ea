wakeband calibration logic as kit cells, wake, reset and entry
* ----------------------------------------------------------------------------
* gate_sequence.sp   Kit-cell logic through calibrate, enable low and entry
* ----------------------------------------------------------------------------

.include corner.inc
.include logic.inc
.include cells.inc

* Every flop starts as a finished search leaves it (code 26, ready high,
* clock gate shut), because a whole search takes about 40 ms of transient,
* which is hours in kit cells. The search itself is run on the same netlist
* in Icarus.
.include $ROOT/build/logic/wakeband_cal_ready.ic

.param tclk      = {1 / 32768}
.param edge      = 2u
.param t_cal     = 200u
.param t_off     = 400u
.param t_on      = 500u
.param t_stop    = 1.8m

.csparam supply  = {vsupply}
.csparam period  = {tclk}
.csparam t_cal   = {t_cal}
.csparam t_off   = {t_off}
.csparam t_on    = {t_on}
.csparam t_stop  = {t_stop}

* The kit cells' clock edges stop the transient with "timestep too small"
* at the default charge tolerance of 1e-14 C. 1e-12 C lets them through.
.option method = gear chgtol = 1e-12

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
* The logic has its own ammeter, the driver and load cells are not in it.
vdd      vdd       0        {vsupply}
vlogic   vdd       vdd_cal  0

vclk     clk_src   0  pulse(0 {vsupply} {tclk / 4} {edge} {edge} {tclk / 2 - edge} {tclk})
venable  en_src    0  pwl(0 {vsupply} {t_off} {vsupply} {t_off + edge} 0
+                         {t_on} 0 {t_on + edge} {vsupply})
vcal     cal_src   0  pwl(0 0 {t_cal} 0 {t_cal + edge} {vsupply}
+                         {t_cal + 100u} {vsupply} {t_cal + 100u + edge} 0)
vcomp    comp_src  0  0

xdclk    clk       clk_src   vdd 0 sg13g2_buf_1
xdenable enable    en_src    vdd 0 sg13g2_buf_1
xdcal    calibrate cal_src   vdd 0 sg13g2_buf_1
xdcomp   comp      comp_src  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic and loads
* ----------------------------------------------------------------------------
xcal clk enable calibrate comp code0 code1 code2 code3 code4 code5
+ rst clamp osc kick comp_en ready vdd_cal 0 wakeband_cal

xload0   load0     code0     vdd 0 sg13g2_inv_1
xload1   load1     code1     vdd 0 sg13g2_inv_1
xload2   load2     code2     vdd 0 sg13g2_inv_1
xload3   load3     code3     vdd 0 sg13g2_inv_1
xload4   load4     code4     vdd 0 sg13g2_inv_1
xload5   load5     code5     vdd 0 sg13g2_inv_1
xloadr   loadr     rst       vdd 0 sg13g2_inv_1
xloadc   loadc     clamp     vdd 0 sg13g2_inv_1
xloado   loado     osc       vdd 0 sg13g2_inv_1
xloadk   loadk     kick      vdd 0 sg13g2_inv_1
xloade   loade     comp_en   vdd 0 sg13g2_inv_1
xloady   loady     ready     vdd 0 sg13g2_inv_1

.control
set num_threads = 1
save v(clk) v(enable) v(calibrate) v(xcal.gclk) v(xcal.fclk) i(vlogic)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(rst) v(clamp) v(osc) v(kick) v(comp_en) v(ready)
tran 1u $&t_stop 0 10u
let half = supply / 2

* ----------------------------------------------------------------------------
* Edge counts
* ----------------------------------------------------------------------------
* Rising edges are counted on the saved points as crossings of half the
* supply, and each lands on the later point.
let points    = length(time)
let later     = time[1, points - 1]
let clk_high  = v(clk) gt half
let gclk_high = v(xcal.gclk) gt half
let fclk_high = v(xcal.fclk) gt half
let clk_rise  = clk_high[1, points - 1] gt clk_high[0, points - 2]
let gclk_rise = gclk_high[1, points - 1] gt gclk_high[0, points - 2]
let fclk_rise = fclk_high[1, points - 1] gt fclk_high[0, points - 2]

* ----------------------------------------------------------------------------
* Held state and clock gate
* ----------------------------------------------------------------------------
let idle       = later lt t_cal
let woken      = (later gt t_cal) & (later lt t_off)
let clk_idle   = (points - 1) * mean(clk_rise * idle)
let gclk_idle  = (points - 1) * mean(gclk_rise * idle)
let fclk_idle  = (points - 1) * mean(fclk_rise * idle)
let gclk_woken = (points - 1) * mean(gclk_rise * woken)
echo "result clk_edges_idle = $&clk_idle"
echo "result gclk_edges_idle = $&gclk_idle"
echo "result fclk_edges_idle = $&fclk_idle"
echo "result gclk_edges_woken = $&gclk_woken"

let held = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(code$bit) at = 150u
  let held = held + weight * (level gt half)
  let weight = weight * 2
end
meas tran ready_idle find v(ready) at = 150u
meas tran idle_current avg i(vlogic) from = 20u to = 180u
let idle_na = idle_current * 1e9
echo "result code_idle = $&held"
echo "result idle_na = $&idle_na"

* ----------------------------------------------------------------------------
* Calibrate after ready
* ----------------------------------------------------------------------------
meas tran t_ready_fall when v(ready) = half fall = 1
meas tran t_osc_rise   when v(osc)   = half rise = 1
let wake_cycles = (t_osc_rise - t_cal) / period
echo "result wake_cycles = $&wake_cycles"

* ----------------------------------------------------------------------------
* Enable low
* ----------------------------------------------------------------------------
let reset_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(code$bit) at = 440u
  let reset_code = reset_code + weight * (level gt half)
  let weight = weight * 2
end
let reset_outputs = 0
foreach line rst clamp
  meas tran level find v($line) at = 440u
  let reset_outputs = reset_outputs + (level gt half)
end
foreach line osc kick comp_en ready
  meas tran level find v($line) at = 440u
  let reset_outputs = reset_outputs + (level lt half)
end
echo "result reset_code = $&reset_code"
echo "result reset_outputs = $&reset_outputs"

* ----------------------------------------------------------------------------
* Entry sequence after enable
* ----------------------------------------------------------------------------
meas tran t_enable when v(enable) = half rise = 1
meas tran t_rst    when v(rst)    = half fall = 1
meas tran t_clamp  when v(clamp)  = half fall = 1
meas tran t_osc    when v(osc)    = half rise = 2
meas tran t_kick   when v(kick)   = half rise = 2
meas tran t_unkick when v(kick)   = half fall = 2
let rst_cycles   = (points - 1) * mean(clk_rise * (later gt t_enable) * (later le t_rst))
let clamp_cycles = (points - 1) * mean(clk_rise * (later gt t_rst) * (later le t_clamp))
let mode_cycles  = (points - 1) * mean(clk_rise * (later gt t_clamp) * (later le t_osc))
let arm_cycles   = (points - 1) * mean(clk_rise * (later gt t_osc) * (later le t_kick))
let kick_cycles  = (points - 1) * mean(clk_rise * (later gt t_kick) * (later le t_unkick))
echo "result rst_cycles = $&rst_cycles"
echo "result clamp_cycles = $&clamp_cycles"
echo "result mode_cycles = $&mode_cycles"
echo "result arm_cycles = $&arm_cycles"
echo "result kick_cycles = $&kick_cycles"

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Every output must sit within a tenth of the supply of a rail whenever it
* is sampled.
let undefined = 0
foreach at 150u 380u 440u 1.78m
  foreach line code0 code1 code2 code3 code4 code5 rst clamp osc kick comp_en ready
    meas tran level find v($line) at = $at
    let undefined = undefined + ((level gt 0.1 * supply) & (level lt 0.9 * supply))
  end
end
echo "result undefined_levels = $&undefined"

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
if clk_idle > 4 & gclk_idle = 0 & fclk_idle = 0 & ready_idle > half & held = 26
  echo "check clock_gate pass"
else
  echo "check clock_gate fail"
end
if t_ready_fall > t_cal & wake_cycles < 5 & gclk_woken > 0
  echo "check recalibrate pass"
else
  echo "check recalibrate fail"
end
if reset_code = 26 & reset_outputs = 6
  echo "check enable_low pass"
else
  echo "check enable_low fail"
end
if rst_cycles = 32 & clamp_cycles = 8 & mode_cycles = 1 & arm_cycles = 1 & kick_cycles = 2
  echo "check phases pass"
else
  echo "check phases fail"
end
if undefined = 0
  echo "check levels pass"
else
  echo "check levels fail"
end
.endc

.end
