* ----------------------------------------------------------------------------
* core_bench.inc   Supply, reference, code and control pins of the core
* ----------------------------------------------------------------------------
* The including deck holds .param code, drives vin, and drives the control
* inputs den, drst, dclamp, dosc and dkick (filter_pins.inc or entry.inc).

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* A transient that starts from zero ramps the supply up in 20 us, well
* before enable, so that every node starts where a powered-down chip has it.
vsupply  vdd    0      dc {vdd} pwl(0 0 20u {vdd})
vground  vss    0      0
* The sink loses its current below about 50 mV, as a transistor sink does,
* so a run that starts from zero does not pull iref below vss.
biref    iref   vss    i = {100n * (temper + 273.15) / 300.15} * (1 - exp(-v(iref) / 10m))

* ----------------------------------------------------------------------------
* Control pins through kit buffers
* ----------------------------------------------------------------------------
xbufen   en      den    vdd vss sg13g2_buf_1
xbufrst  rst     drst   vdd vss sg13g2_buf_1
xbufclmp clamp   dclamp vdd vss sg13g2_buf_1
xbufosc  osc     dosc   vdd vss sg13g2_buf_1
xbufcen  comp_en dosc   vdd vss sg13g2_buf_1
xbufkick kick    dkick  vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
vb0      b0     vss    {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vb1      b1     vss    {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vb2      b2     vss    {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vb3      b3     vss    {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vb4      b4     vss    {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb5      b5     vss    {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* ----------------------------------------------------------------------------
* Core and loads
* ----------------------------------------------------------------------------
xcore    vin bp lp iref en b0 b1 b2 b3 b4 b5 rst clamp osc kick comp_en comp
+        vdd vss core
cbp      bp     vss    1p
clp      lp     vss    1p
xload    compb  comp   vdd vss sg13g2_inv_1
