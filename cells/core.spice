* ----------------------------------------------------------------------------
* core.spice   Wakeband analog core: biquad, DAC, mode, comparator, bias
* ----------------------------------------------------------------------------
* Filter mode, voltages from vcm:
*   C1 dX1/dt = G (b vin - c X1 - a X2)     C2 dX2/dt = G e X1
* with b = c = 0.30, a = 0.60, e = 0.90, G_A = 4/3 G_B and C2 = 1.13 C1
* for Q = 2 and 0 dB.
* Oscillator mode moves DDA A's input to vcm and turns on DDTA A's negative
* conductance, so every damping term sits on X1 and the loop runs at the
* filter's own centre.

.subckt core vin bp lp iref en b0 b1 b2 b3 b4 b5 rst clamp osc kick comp_en comp
+ vdd vss

* ----------------------------------------------------------------------------
* Biquad
* ----------------------------------------------------------------------------
xddtaa   yin   vcmf  vcmf  wa    vcmf  vss   x1    lp    x1    seta  ida   vb
+        rst   osc   clamp vcm   vdd   vss   ddta
xddtab   x1    vcmf  vcmf  bp    bp    bp    vcmf  vcmf  lp    setb  idb   vb
+        rst   vss   clamp vcm   vdd   vss   ddta

* Integrating capacitors, bottom plates on vss. Each node also carries the
* plates and devices listed in the estimated loads, so C1 is the larger.
xc1a     x1    vss   cap_cmim w=76.6u l=76.6u                      ; C1 = 8 x 8.9 pF, sets f0 with C2
xc1b     x1    vss   cap_cmim w=76.6u l=76.6u
xc1c     x1    vss   cap_cmim w=76.6u l=76.6u
xc1d     x1    vss   cap_cmim w=76.6u l=76.6u
xc1e     x1    vss   cap_cmim w=76.6u l=76.6u
xc1f     x1    vss   cap_cmim w=76.6u l=76.6u
xc1g     x1    vss   cap_cmim w=76.6u l=76.6u
xc1h     x1    vss   cap_cmim w=76.6u l=76.6u
xc2a     lp    vss   cap_cmim w=74.6u l=74.6u                      ; C2 = 9 x 8.4 pF, kick plate and lp load make up the rest
xc2b     lp    vss   cap_cmim w=74.6u l=74.6u
xc2c     lp    vss   cap_cmim w=74.6u l=74.6u
xc2d     lp    vss   cap_cmim w=74.6u l=74.6u
xc2e     lp    vss   cap_cmim w=74.6u l=74.6u
xc2f     lp    vss   cap_cmim w=74.6u l=74.6u
xc2g     lp    vss   cap_cmim w=74.6u l=74.6u
xc2h     lp    vss   cap_cmim w=74.6u l=74.6u
xc2i     lp    vss   cap_cmim w=74.6u l=74.6u

* ----------------------------------------------------------------------------
* Trim, mode, comparator and bias
* ----------------------------------------------------------------------------
xdac     b0    b1    b2    b3    b4    b5    iu    seta  setb  vdd   vss   dac
xmode    osc   kick  vin   yin   vcm   lp    vdd   vss   mode
xcmp     bp    vcm   comp_en comp icmp  vdd   vss   comparator
xbias    iref  en    rst   vcm   vcmf  vb    ida   idb   icmp  iu    vdd   vss   bias

* ----------------------------------------------------------------------------
* Estimated wire loads, dropped once drawn
* ----------------------------------------------------------------------------
cwx1     x1    vss   30f
cwlp     lp    vss   30f
cwbp     bp    vss   20f
cwwa     wa    vss   10f
cwyin    yin   vss   10f
cwvcmf   vcmf  vss   30f

.ends core
