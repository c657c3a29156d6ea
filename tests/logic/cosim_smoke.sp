wakeband calibration logic in co-simulation, smoke run
* ----------------------------------------------------------------------------
* cosim_smoke.sp   Co-simulated calibration search
* ----------------------------------------------------------------------------

.include corner.inc
.include logic.inc
.include cosim.inc

* The oscillator stand-in puts code 26 half a DAC step below the frequency
* the fine target stands for, as the logic testbench does.
.param clk_hz = 32768
.param unit   = {16 * clk_hz / (cal_target_fine * (1 + 1 / 180) * 90)}
.param edge   = 100n
.param t_cal  = 45m
.param t_stop = 47m

.csparam supply      = {vsupply}
.csparam clock       = {clk_hz}
.csparam hz          = {unit}
.csparam target      = {cal_target}
.csparam target_fine = {cal_target_fine}
.csparam t_cal       = {t_cal}
.csparam t_stop      = {t_stop}

* ----------------------------------------------------------------------------
* Supply and stimuli
* ----------------------------------------------------------------------------
vdd      vdd      0  {vsupply}
vclk     clk_src  0  pulse(0 {vsupply} 0 {edge} {edge} {0.5 / clk_hz - edge} {1 / clk_hz})
rclk     clk_src  clk        1k
venable  en_src   0  pwl(0 0 100u 0 {100u + edge} {vsupply})
renable  en_src   enable     1k
vcal     cal_src  0  pwl(0 0 {t_cal} 0 {t_cal + edge} {vsupply})
rcal     cal_src  calibrate  1k

* ----------------------------------------------------------------------------
* Oscillator and comparator stand-in
* ----------------------------------------------------------------------------
* A square wave whose frequency follows the code as Iset = Iu * (64 + code)
* while osc is high. The phase in cycles is the voltage on a 1 F integrator.
bphase   0  phase  i = {unit} * (64 + v(codeval)) * (v(osc) > {vsupply / 2} ? 1 : 0)
cphase   phase    0  1
rphase   phase    0  1e12
bcode    codeval  0  v = ((v(code0) > {vsupply / 2} ? 1 : 0) + (v(code1) > {vsupply / 2} ? 2 : 0)
+                       + (v(code2) > {vsupply / 2} ? 4 : 0) + (v(code3) > {vsupply / 2} ? 8 : 0)
+                       + (v(code4) > {vsupply / 2} ? 16 : 0) + (v(code5) > {vsupply / 2} ? 32 : 0))
bcomp    comp_src 0  v = (v(comp_en) > {vsupply / 2} ? 1 : 0)
+                       * {vsupply / 2} * (1 - tanh(20 * cos(2 * pi * v(phase))))
rcomp    comp_src comp       1k
ccomp    comp     0  100f

* ----------------------------------------------------------------------------
* Logic and loads
* ----------------------------------------------------------------------------
xlogic clk enable calibrate comp code0 code1 code2 code3 code4 code5
+ rst clamp osc kick comp_en ready vdd 0 wakeband_cal

cload0   code0    0  1p
cload1   code1    0  1p
cload2   code2    0  1p
cload3   code3    0  1p
cload4   code4    0  1p
cload5   code5    0  1p
cloadr   rst      0  1p
cloadc   clamp    0  1p
cloado   osc      0  1p
cloadk   kick     0  1p
cloade   comp_en  0  1p
cloady   ready    0  1p

.control
set num_threads = 1
save v(clk) v(enable) v(calibrate) v(rst) v(clamp) v(osc) v(kick) v(ready)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1u $&t_stop 0 2u
let half   = supply / 2
let period = 1 / clock

* ----------------------------------------------------------------------------
* Entry sequence
* ----------------------------------------------------------------------------
* Phases in clk periods, rst from the first clk edge after enable
meas tran t_enable when v(enable) = half rise = 1
meas tran t_rst    when v(rst)    = half fall = 1
meas tran t_clamp  when v(clamp)  = half fall = 1
meas tran t_osc    when v(osc)    = half rise = 1
meas tran t_kick   when v(kick)   = half rise = 1
meas tran t_unkick when v(kick)   = half fall = 1
meas tran t_ready  when v(ready)  = half rise = 1
let rst_cycles   = floor((t_rst - period * ceil(t_enable / period)) / period + 0.5) + 1
let clamp_cycles = floor((t_clamp - t_rst) / period + 0.5)
let mode_cycles  = floor((t_osc - t_clamp) / period + 0.5)
let arm_cycles   = floor((t_kick - t_osc) / period + 0.5)
let kick_cycles  = floor((t_unkick - t_kick) / period + 0.5)
echo "result rst_cycles = $&rst_cycles"
echo "result clamp_cycles = $&clamp_cycles"
echo "result mode_cycles = $&mode_cycles"
echo "result arm_cycles = $&arm_cycles"
echo "result kick_cycles = $&kick_cycles"
let ready_ms = t_ready * 1000
echo "result ready_ms = $&ready_ms"

* ----------------------------------------------------------------------------
* Code against the rule of the search
* ----------------------------------------------------------------------------
* A count over x clk periods reads floor(x) or floor(x) + 1, so a bit is
* cleared for x <= target and kept for x >= target + 1. In between the phase
* decides, and the stand-in is set up so that no decision falls there.
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(code$bit) at = 44m
  let code = code + weight * (level gt half)
  let weight = weight * 2
end
let expected = 0
let undecided = 0
let bit = 5
while bit ge 0
  let trial = expected + 2^bit
  if bit lt 2
    let count = 16 * clock / (hz * (64 + trial))
    let limit = target_fine
  else
    let count = 8 * clock / (hz * (64 + trial))
    let limit = target
  end
  if count ge limit + 1
    let expected = trial
  end
  if (count gt limit) & (count lt limit + 1)
    let undecided = undecided + 1
  end
  let bit = bit - 1
end
echo "result code = $&code"
echo "result expected_code = $&expected"
echo "result undecided_bits = $&undecided"

* ----------------------------------------------------------------------------
* Levels and recalibration
* ----------------------------------------------------------------------------
* The kit buffers must drive the ports to the rails.
meas tran ready_level find v(ready) at = 44m
meas tran rst_level   find v(rst)   at = 44m
echo "result ready_v = $&ready_level"

* A calibrate edge after ready starts a new search, oscillator mode first
meas tran ready_late when v(ready) = half fall = 1
meas tran osc_late   when v(osc)   = half rise = 2
meas tran kick_late  when v(kick)  = half rise = 2
let wake_cycles = (osc_late - t_cal) / period
let rearm_cycles = floor((kick_late - osc_late) / period + 0.5)
echo "result wake_cycles = $&wake_cycles"
echo "result rearm_cycles = $&rearm_cycles"

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
if rst_cycles = 32 & clamp_cycles = 8 & mode_cycles = 1 & arm_cycles = 1 & kick_cycles = 2
  echo "check phases pass"
else
  echo "check phases fail"
end
* The search must have ended before the code is read at 44 ms.
if t_ready < 44e-3 & undecided = 0 & code = expected
  echo "check code pass"
else
  echo "check code fail"
end
if ready_level > 0.9 * supply & rst_level < 0.1 * supply
  echo "check levels pass"
else
  echo "check levels fail"
end
if ready_late > t_cal & wake_cycles < 5 & rearm_cycles = 1
  echo "check recalibrate pass"
else
  echo "check recalibrate fail"
end
.endc

.end
