Whole channel: calibration from enable, then a 2 kHz burst and three tones
* ----------------------------------------------------------------------------
* channel.sp   Self-calibrating channel with the logic co-simulated
* ----------------------------------------------------------------------------

.param edge     = 100n
.param t_en     = 100u
.param burst_pk = 0.05
.param tone_pk  = 0.02
.csparam half   = {vdd / 2}
.csparam t_enable = {t_en}

* The search runs for about 38 ms of clock and oscillator edges. A looser
* reltol halves the run time, and the counts it decides are whole periods.
* Trapezoidal steps take 28% fewer points than gear here, and gave the same
* code and ready time as a gear run (channel bench, tt). Pure trapezoidal
* steps rang on the source node of the negative conductance's pair as
* oscillator mode turned it on at ss_cold, and the run stopped with
* "timestep too small"; xmu = 0.4 damps that ringing.
.option reltol=1e-3 method=trap xmu=0.4

.include $ROOT/cells/core.spice
.include $ROOT/cells/wakeband.spice
.include $ROOT/benches/logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* The run starts from zero and the supply ramps up in 20 us, well before
* enable. The sink loses its current below about 50 mV, as a transistor sink
* does.
vsupply  vdd    0      pwl(0 0 20u {vdd})
vground  vss    0      0
biref    iref   vss    i = {100n * (temper + 273.15) / 300.15} * (1 - exp(-v(iref) / 10m))

* ----------------------------------------------------------------------------
* Clock, enable and calibrate through kit buffers
* ----------------------------------------------------------------------------
* Enable alone starts the search, so calibrate stays low. The clock comes
* from a sine, as from a crystal oscillator, and the kit buffer squares it.
* A pulse source's corners are breakpoints that cut the step at every edge
* and doubled the run time.
vclk     dclk   vss    sin({vdd / 2} {vdd / 2} 32768 20u)
ven      den    vss    pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
vcal     dcal   vss    0
xbufclk  clk       dclk   vdd vss sg13g2_buf_1
xbufen   enable    den    vdd vss sg13g2_buf_1
xbufcal  calibrate dcal   vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* A timer started by ready gates the stimuli: 0.5 ms quiet, a 2 kHz burst
* of 3 ms, then tones at 1800 Hz, 2000 Hz and 2200 Hz, which repeat every
* 5 ms. The run stops 10.6 ms after ready, or at 60 ms.
btimer   0      timer  i = v(ready) > {vdd / 2} ? 1 : 0
ctimer   timer  0      1
rtimer   timer  0      1e12
bsource  vsrc   vss    v = v(vdd) / 2
+        + (v(timer) > 0.5m && v(timer) < 3.5m ? {burst_pk} * sin(2 * pi * 2000 * time) : 0)
+        + (v(timer) > 3.5m ? {tone_pk} * (sin(2 * pi * 1800 * time) + sin(2 * pi * 2000 * time)
+        + sin(2 * pi * 2200 * time)) : 0)
rsource  vsrc   vin    100k

* ----------------------------------------------------------------------------
* Channel and loads
* ----------------------------------------------------------------------------
xtop     vin bp lp iref clk enable calibrate code0 code1 code2 code3 code4 code5
+        ready vdd vss wakeband
cbp      bp     vss    1p
clp      lp     vss    1p
xlready  nready ready  vdd vss sg13g2_inv_1
xlcode0  ncode0 code0  vdd vss sg13g2_inv_1
xlcode1  ncode1 code1  vdd vss sg13g2_inv_1
xlcode2  ncode2 code2  vdd vss sg13g2_inv_1
xlcode3  ncode3 code3  vdd vss sg13g2_inv_1
xlcode4  ncode4 code4  vdd vss sg13g2_inv_1
xlcode5  ncode5 code5  vdd vss sg13g2_inv_1

.control
set num_threads = 1
save v(vin) v(bp) v(ready) v(timer) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xtop.xcore.xddtaa.dbp) v(xtop.xcore.xddtaa.dbn) v(xtop.xcore.xddtaa.tbp) v(xtop.xcore.xddtaa.tbn)
+ v(xtop.xcore.xddtab.dbp) v(xtop.xcore.xddtab.dbn) v(xtop.xcore.xddtab.tbp) v(xtop.xcore.xddtab.tbn)
+ v(xtop.comp) v(xtop.osc) v(xtop.rst)
stop when v(timer) > 10.6m
tran 2u 60m uic

* ----------------------------------------------------------------------------
* Ready and code
* ----------------------------------------------------------------------------
* The run stops at the limit. A search that ends with ready low prints
* ready_high = 0 and nothing after it, so every figure read from ready's
* time fails as unmeasured. A transient that the solver stopped before
* either end prints an error and no figure, because its last code and
* ready are those of the moment it stopped.
let t_last = time[length(time) - 1]
let timer_last = v(timer)[length(time) - 1]
if t_last lt 59.99m and timer_last lt 10.6m
echo "error: the transient stopped at $&t_last s, before ready + 10.6 ms and before 60 ms"
else
let code = (v(code0)[length(time) - 1]  gt half) + 2 * (v(code1)[length(time) - 1]  gt half)
+        + 4 * (v(code2)[length(time) - 1]  gt half) + 8 * (v(code3)[length(time) - 1]  gt half)
+        + 16 * (v(code4)[length(time) - 1]  gt half) + 32 * (v(code5)[length(time) - 1]  gt half)
let ready_end = v(ready)[length(time) - 1]
let ready_high = ready_end gt half
echo "code = $&code"
echo "ready_high = $&ready_high"
if ready_high
meas tran t_ready when v(ready) = half rise = 1
let ready_ms = 1000 * (t_ready - t_enable)
echo "ready_ms = $&ready_ms"
echo "ready_end_v = $&ready_end"

* ----------------------------------------------------------------------------
* Floating bulks after ready
* ----------------------------------------------------------------------------
* Each bulk is averaged over the quiet 0.4 ms before the burst and over the
* tone window, which holds whole periods of every tone, so the drift is read
* over 7.5 ms with no signal in either average.
let w0 = t_ready + 0.1m
let w1 = t_ready + 0.5m
let w2 = t_ready + 5.5m
let w3 = t_ready + 10.5m
set drift_nodes = ( xddtaa.dbp xddtaa.dbn xddtaa.tbp xddtaa.tbn xddtab.dbp xddtab.dbn xddtab.tbp xddtab.tbn )
let drift_worst = 0
foreach node $drift_nodes
    meas tran drift_a avg v(xtop.xcore.$node) from = $&w0 to = $&w1
    meas tran drift_b avg v(xtop.xcore.$node) from = $&w2 to = $&w3
    let drift_mv = 1000 * (drift_b - drift_a)
    echo "bulk drift $node $&drift_mv mV"
    if abs(drift_mv) gt abs(drift_worst)
        let drift_worst = drift_mv
    end
end
echo "bulk_drift_worst_mv = $&drift_worst"

* ----------------------------------------------------------------------------
* Records for the post steps
* ----------------------------------------------------------------------------
* The burst gain and the centre are read by the post steps in windows
* counted from ready, whose time goes to its own table.
echo " t_ready" > channel_ready.dat
echo " $&t_ready" >> channel_ready.dat
end
linearize v(vin) v(bp) v(ready)
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(vin) v(bp) v(ready)
end
.endc

.end
