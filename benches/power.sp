Supply power in filter mode with the logic as kit cells
* ----------------------------------------------------------------------------
* power.sp   Filter-mode supply power, core and logic apart
* ----------------------------------------------------------------------------

.param tclk    = {1 / 32768}
.param edge    = 2u
.param t_start = 1m
.param t_stop  = 3m
.param t_clock = {t_start - 4 * tclk}

.csparam supply  = {vdd}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}

* The kit cells' clock edges stop the transient with "timestep too small"
* at the default charge tolerance of 1e-14 C. 1e-12 C lets them through.
.option chgtol = 1e-12

.include $ROOT/cells/core.spice
.include $ROOT/build/logic/wakeband_cal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The core and the logic are fed through their own ammeters. The bench's
* driver and load cells have a supply of their own, so they are not counted.
vsupply  vdd      0        {vdd}
vground  vss      0        0
vcore    vdd      vdd_core 0
vlogic   vdd      vdd_cal  0
vbench   vdd_tb   0        {vdd}

* ----------------------------------------------------------------------------
* Reference, input and pins
* ----------------------------------------------------------------------------
biref    iref     vss      i = {100n * (temper + 273.15) / 300.15}
vsource  vsrc     vss      {vdd / 2}
rsource  vsrc     vin      100k

* The clock starts four cycles before the window, which saves a third of
* the run time. Nothing it reaches is clocked while the gate is closed.
vclk     dclk     vss      pulse(0 {vdd} {t_clock} {edge} {edge} {tclk / 2 - edge} {tclk})
ven      den      vss      {vdd}
vcal     dcal     vss      0
xbufclk  clk       dclk     vdd_tb vss sg13g2_buf_1
xbufen   enable    den      vdd_tb vss sg13g2_buf_1
xbufcal  calibrate dcal     vdd_tb vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel, wired as in the top
* ----------------------------------------------------------------------------
xcore    vin bp lp iref enable code0 code1 code2 code3 code4 code5
+        rst clamp osc kick comp_en comp vdd_core vss core

xcal     clk enable calibrate comp code0 code1 code2 code3 code4 code5
+        rst clamp osc kick comp_en ready vdd_cal vss wakeband_cal

cwrst    rst      vss      15f
cwclamp  clamp    vss      15f
cwosc    osc      vss      15f
cwkick   kick     vss      10f
cwcompen comp_en  vss      10f
cwcomp   comp     vss      10f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
cbp      bp       vss      1p
clp      lp       vss      1p
xload    readyb   ready    vdd_tb vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Starting state
* ----------------------------------------------------------------------------
* Every flop of the logic starts as a finished search leaves it: code 26
* held, ready high, the clock gate closed. A full search would take about
* 40 ms of transient.
.include $ROOT/build/logic/wakeband_cal_ready.ic

* rst is held high for the operating point only. The logic drives it low
* from the first time step, so the floating bulks are released from their
* reset values, as after a search. With rst low at the operating point the
* core lands in a false state (see the design failures note).
.ic v(rst) = {vdd}

* The reference lr of each negative conductance is held only by its
* pseudo-resistor while clamp is low, which ngspice cannot resolve at the
* operating point, so the floating nodes take the filter benches' hold.
.include $ROOT/benches/bulk_hold.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Devices on vdd in each block
* ----------------------------------------------------------------------------
* ngspice gives no current at a subcircuit pin, so the current of each block
* is summed from its devices with the source on vdd. The DAC has none. Its
* outputs are drawn through the DDTA Iset diodes and its reference through
* the bias block's iu. The DDTAs are simulated extracted, and extraction
* numbers their devices afresh, so the two DDTAs are printed together as the
* core current less the other blocks; that includes any leakage of the
* capacitors and the DAC switches, which have no device on vdd.
set bias = ( xenp.nsg13_hv_pmos xref.nsg13_lv_pmos xpgoff.nsg13_lv_pmos xiu.nsg13_lv_pmos )
set bias = ( $bias xnfeed.nsg13_lv_pmos xrefsw.nsg13_lv_pmos xbfld.nsg13_lv_pmos xbfmr.nsg13_lv_pmos )
set comparator = ( xenp.nsg13_hv_pmos xswd.nsg13_hv_pmos xswf.nsg13_hv_pmos xld1.nsg13_lv_pmos )
set comparator = ( $comparator xld2.nsg13_lv_pmos xcc1.nsg13_lv_pmos xcc2.nsg13_lv_pmos xx1off.nsg13_lv_pmos )
set comparator = ( $comparator xx2off.nsg13_lv_pmos xm3.nsg13_lv_pmos xm4.nsg13_lv_pmos xyoff.nsg13_lv_pmos )
set comparator = ( $comparator xoutp.nsg13_hv_pmos )
set mode = ( xoscp.nsg13_lv_pmos xkickp.nsg13_lv_pmos )

foreach device $bias
  save @n.xcore.xbias.{$device}[ids]
end
foreach device $comparator
  save @n.xcore.xcmp.{$device}[ids]
end
foreach device $mode
  save @n.xcore.xmode.{$device}[ids]
end

save i(vcore) i(vlogic) v(ready) v(clk) v(xcal.gclk) v(rst) v(clamp) v(osc)
+ v(kick) v(comp_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10u $&t_stop

* ----------------------------------------------------------------------------
* Supply power
* ----------------------------------------------------------------------------
meas tran core_a  avg i(vcore)  from = $&t_start to = $&t_stop
meas tran logic_a avg i(vlogic) from = $&t_start to = $&t_stop
let core_uw   = core_a * supply * 1e6
let logic_uw  = logic_a * supply * 1e6
let supply_uw = core_uw + logic_uw

* ----------------------------------------------------------------------------
* Current of each block
* ----------------------------------------------------------------------------
let bias_i = 0 * time
foreach device $bias
  let bias_i = bias_i + abs(@n.xcore.xbias.{$device}[ids])
end
let comparator_i = 0 * time
foreach device $comparator
  let comparator_i = comparator_i + abs(@n.xcore.xcmp.{$device}[ids])
end
let mode_i = 0 * time
foreach device $mode
  let mode_i = mode_i + abs(@n.xcore.xmode.{$device}[ids])
end
meas tran bias_a       avg bias_i       from = $&t_start to = $&t_stop
meas tran comparator_a avg comparator_i from = $&t_start to = $&t_stop
meas tran mode_a       avg mode_i       from = $&t_start to = $&t_stop
let bias_na       = bias_a * 1e9
let comparator_na = comparator_a * 1e9
let mode_na       = mode_a * 1e9
let ddta_na       = core_a * 1e9 - bias_na - comparator_na - mode_na

* ----------------------------------------------------------------------------
* Logic state
* ----------------------------------------------------------------------------
* Edges are counted on the saved points as crossings of half the supply.
let half   = supply / 2
let inside = time ge $&t_start
let points = length(time)
let later  = inside[1, points - 1]
let gclk_high = v(xcal.gclk) gt half
let clk_high  = v(clk) gt half
let clock_edges_inside = (points - 1) * mean(later * (gclk_high[1, points - 1] ne gclk_high[0, points - 2]))
let clock_edges_outside = (points - 1) * mean(later * (clk_high[1, points - 1] ne clk_high[0, points - 2]))

meas tran ready_v min v(ready) from = $&t_start to = $&t_stop
let control_v = 0
foreach line rst clamp osc kick comp_en
  meas tran level max v($line) from = $&t_start to = $&t_stop
  let control_v = (control_v + level + abs(control_v - level)) / 2
end
let code_held = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level min v(code$bit) from = $&t_start to = $&t_stop
  let code_held = code_held + weight * (level gt half)
  let weight = weight * 2
end

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
echo "supply_uw = $&supply_uw"
echo "core_uw = $&core_uw"
echo "logic_uw = $&logic_uw"
echo "ddta_na = $&ddta_na"
echo "bias_na = $&bias_na"
echo "comparator_na = $&comparator_na"
echo "mode_na = $&mode_na"
echo "ready_v = $&ready_v"
echo "clock_edges_inside = $&clock_edges_inside"
echo "clock_edges_outside = $&clock_edges_outside"
echo "control_v = $&control_v"
echo "code_held = $&code_held"
.endc

.end
