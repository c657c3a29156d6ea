* ----------------------------------------------------------------------------
* logic_cosim.spice   Calibration logic as an Icarus co-simulation
* ----------------------------------------------------------------------------

* Same name and ports as the synthesised cell netlist, so a deck includes
* one or the other, never both. The kit's cell library must be included by
* the deck.
.subckt wakeband_cal clk enable calibrate comp code0 code1 code2 code3 code4
+ code5 rst clamp osc kick comp_en ready vdd vss

* The d_cosim model line is written by make with the absolute path of the
* compiled logic, because ivlng opens it from the working folder. The
* include itself is resolved against this file's folder.
.include ../build/logic/cosim_path.inc

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
* Thresholds sit at half the deck's vdd parameter, so they follow the corner.
ain [%vd(clk vss) %vd(enable vss) %vd(calibrate vss) %vd(comp vss)]
+ [dclk denable dcalibrate dcomp] logic_in
.model logic_in adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Vector bits go most significant first, in the module's port order.
alogic [dclk denable dcalibrate dcomp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drst dclamp dosc dkick dcomp_en dready]
+ wakeband_cal_vvp

* ----------------------------------------------------------------------------
* Output bridges and drivers
* ----------------------------------------------------------------------------
* Each output leaves the logic through a bridge that swings to the deck's
* vdd parameter, with the edges of a loaded kit flop, and a kit buffer on
* the subcircuit's own supply drives the port.
aout [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 drst dclamp dosc dkick dcomp_en dready]
+ [ucode0 ucode1 ucode2 ucode3 ucode4 ucode5 urst uclamp uosc ukick ucomp_en uready]
+ logic_out
.model logic_out dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd / 2}
+ t_rise = 20n t_fall = 20n

xcode0    code0    ucode0    vdd vss sg13g2_buf_1
xcode1    code1    ucode1    vdd vss sg13g2_buf_1
xcode2    code2    ucode2    vdd vss sg13g2_buf_1
xcode3    code3    ucode3    vdd vss sg13g2_buf_1
xcode4    code4    ucode4    vdd vss sg13g2_buf_1
xcode5    code5    ucode5    vdd vss sg13g2_buf_1
xrst      rst      urst      vdd vss sg13g2_buf_1
xclamp    clamp    uclamp    vdd vss sg13g2_buf_1
xosc      osc      uosc      vdd vss sg13g2_buf_1
xkick     kick     ukick     vdd vss sg13g2_buf_1
xcomp_en  comp_en  ucomp_en  vdd vss sg13g2_buf_1
xready    ready    uready    vdd vss sg13g2_buf_1

.ends wakeband_cal
