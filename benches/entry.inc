* ----------------------------------------------------------------------------
* entry.inc   Calibration entry sequence from enable
* ----------------------------------------------------------------------------
* The logic's sequence in clk edges after enable: bulk release at 32, clamp
* release at 40, oscillator mode at 41, kick from 42 to 44. The including
* deck sets t_en, the enable edge, and keeps dosc at vss for filter mode
* through osc_on = 0. The DC values hold filter mode with enable high, for
* the small-signal runs before the transient.
.param tclk    = {1 / 32768}
.param edge    = 100n
.param t_rst   = {t_en + 32 * tclk}
.param t_clamp = {t_en + 40 * tclk}
.param t_osc   = {t_en + 41 * tclk}
.param t_kick  = {t_en + 42 * tclk}
.param t_kend  = {t_en + 44 * tclk}

ven      den    vss    dc {vdd} pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
vrst     drst   vss    dc 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + edge} 0)
vclamp   dclamp vss    dc 0 pwl(0 {vdd} {t_clamp} {vdd} {t_clamp + edge} 0)
vosc     dosc   vss    dc 0 pwl(0 0 {t_osc} 0 {t_osc + edge} {vdd * osc_on})
vkick    dkick  vss    dc 0 pwl(0 0 {t_kick} 0 {t_kick + edge} {vdd * osc_on}
+                               {t_kend} {vdd * osc_on} {t_kend + edge} 0)
