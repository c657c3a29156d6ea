wakeband calibration logic as kit cells, smoke run
* ----------------------------------------------------------------------------
* gate_smoke.sp   Kit-cell logic holding its code with the clock running
* ----------------------------------------------------------------------------

.include corner.inc
.include logic.inc
.include cells.inc

* Every flop starts as a finished search leaves it (code 26, ready high,
* clock gate shut). The search itself is run on the same netlist in
* Icarus, and gate_sequence.sp takes the kit cells through calibrate,
* enable low and the entry sequence.
.include $ROOT/build/logic/wakeband_cal_ready.ic

.param tclk    = {1 / 32768}
.param edge    = 2u
.param t_stop  = 600u

.csparam supply = {vsupply}
.csparam t_stop = {t_stop}

* Options as in the power bench. The kit cells' clock edges stop the
* transient with "timestep too small" at the default charge tolerance of
* 1e-14 C, and 1e-12 C lets them through.
.option method = gear reltol = 1e-4 gmin = 1e-15 chgtol = 1e-12

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
* The logic has its own ammeter, the driver and load cells are not in it.
vdd      vdd       0        {vsupply}
vlogic   vdd       vdd_cal  0

vclk     clk_src   0  pulse(0 {vsupply} {tclk / 4} {edge} {edge} {tclk / 2 - edge} {tclk})
venable  en_src    0  {vsupply}
vcal     cal_src   0  0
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
save v(clk) v(xcal.gclk) v(xcal.fclk) i(vlogic)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(rst) v(clamp) v(osc) v(kick) v(comp_en) v(ready)
tran 1u $&t_stop 0 10u
let half = supply / 2

* ----------------------------------------------------------------------------
* Clock, gated clock and enable flop clock
* ----------------------------------------------------------------------------
* Rising edges are counted on the saved points as crossings of half the
* supply.
let points    = length(time)
let clk_high  = v(clk) gt half
let gclk_high = v(xcal.gclk) gt half
let fclk_high = v(xcal.fclk) gt half
let clk_edges  = (points - 1) * mean(clk_high[1, points - 1] gt clk_high[0, points - 2])
let gclk_edges = (points - 1) * mean(gclk_high[1, points - 1] gt gclk_high[0, points - 2])
let fclk_edges = (points - 1) * mean(fclk_high[1, points - 1] gt fclk_high[0, points - 2])
meas tran gclk_peak max v(xcal.gclk) from = 10u to = $&t_stop
meas tran fclk_peak max v(xcal.fclk) from = 10u to = $&t_stop
echo "result clk_edges = $&clk_edges"
echo "result gclk_edges = $&gclk_edges"
echo "result fclk_edges = $&fclk_edges"
echo "result gclk_peak_v = $&gclk_peak"
echo "result fclk_peak_v = $&fclk_peak"

* ----------------------------------------------------------------------------
* Held outputs
* ----------------------------------------------------------------------------
* Each output is read at its lowest and highest over the run, and must stay
* within a tenth of the supply of the rail it started at.
let code = 0
let weight = 1
let moved = 0
foreach line code0 code1 code2 code3 code4 code5 rst clamp osc kick comp_en ready
  meas tran lowest  min v($line)
  meas tran highest max v($line)
  let moved = moved + ((lowest lt 0.9 * supply) & (highest gt 0.1 * supply))
end
foreach bit 0 1 2 3 4 5
  meas tran level find v(code$bit) at = $&t_stop
  let code = code + weight * (level gt half)
  let weight = weight * 2
end
let others = 0
foreach line rst clamp osc kick comp_en
  meas tran level find v($line) at = $&t_stop
  let others = others + (level gt half)
end
meas tran ready_end find v(ready) at = $&t_stop
meas tran idle_current avg i(vlogic) from = 100u to = $&t_stop
let idle_na = idle_current * 1e9
echo "result code = $&code"
echo "result outputs_moved = $&moved"
echo "result idle_na = $&idle_na"

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* Neither gate output may move more than a tenth of the supply.
if clk_edges > 15 & gclk_edges = 0 & fclk_edges = 0 & gclk_peak < 0.1 * supply & fclk_peak < 0.1 * supply
  echo "check clock_gate pass"
else
  echo "check clock_gate fail"
end
if code = 26 & others = 0 & ready_end > half & moved = 0
  echo "check held pass"
else
  echo "check held fail"
end
.endc

.end
