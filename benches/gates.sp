Routed calibration logic on kit cells, reset, clock stop and hold paths
* ----------------------------------------------------------------------------
* gates.sp   Routed logic through wake, reset, release and a stopped clock
* ----------------------------------------------------------------------------
* Template of tcl/gates_bench.tcl, which fills in the fields in at signs.

.include @HEADER@
.include @STDCELL@
.include @NETLIST@

* Every flop starts as a finished search leaves it, with code 37 so that
* the reset moves every code bit.
.include @PRELOAD@

.param tclk     = {1 / 32768}
.param t_clk    = 10u
.param edge     = 1n
.param pulses   = 11
.param t_cal    = 75u
.param t_comp   = 120u
.param t_off    = 230u
.param t_on     = 262u
.param t_quiet  = 350u
.param t_stop   = 380u

.csparam supply  = {vdd}
.csparam tclk    = {tclk}
.csparam t_cal   = {t_cal}
.csparam t_off   = {t_off}
.csparam t_quiet = {t_quiet}
.csparam t_last  = {t_clk + (pulses - 0.5) * tclk}
.csparam t_stop  = {t_stop}

* The charge tolerance is set to the charge of a cell's node (1 fF at
* 0.65 V holds 6.5e-16 C). At 1e-12 C, as in the power bench, one time step
* took clk, fclk and both enable flops across a whole edge, which leaves
* no timing to measure. KLU halves the run time of this netlist, and
* reltol 1e-3 in place of the project's 1e-4 more than halves it again
* while moving each hold margin by at most 0.05 ns (1.6%).
.option chgtol = 1e-15 klu reltol = 1e-3

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
* clk runs for eleven periods and then stops low.
vdd      vdd       0        {vdd}
vlogic   vdd       vdd_cal  0

vclk     clk_src   0  pulse(0 {vdd} {t_clk} {edge} {edge} {tclk / 2 - edge} {tclk} {pulses})
venable  en_src    0  pwl(0 {vdd} {t_off} {vdd} {t_off + edge} 0 {t_on} 0 {t_on + edge} {vdd})
vcal     cal_src   0  pwl(0 0 {t_cal} 0 {t_cal + edge} {vdd})
vcomp    comp_src  0  pwl(0 0 {t_comp} 0 {t_comp + edge} {vdd} {t_quiet} {vdd} {t_quiet + edge} 0)

xdclk    clk       clk_src   vdd 0 sg13g2_buf_1
xdenable enable    en_src    vdd 0 sg13g2_buf_1
xdcal    calibrate cal_src   vdd 0 sg13g2_buf_1
xdcomp   comp      comp_src  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic and loads
* ----------------------------------------------------------------------------
xcal calibrate clamp clk comp comp_en enable kick osc ready rst
+ code0 code1 code2 code3 code4 code5 vdd_cal 0 wakeband_cal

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
set wr_singlescale
set wr_vecnames
option numdgt = 12
save @SAVES@
tran 10n $&t_stop 0 5u
wrdata gates.dat @SAVES@
echo "time supply = $&supply"
echo "time tclk = $&tclk"
echo "time t_cal = $&t_cal"
echo "time t_off = $&t_off"
echo "time t_quiet = $&t_quiet"
echo "time t_last = $&t_last"
echo "time t_stop = $&t_stop"
rusage all
.endc

.end
