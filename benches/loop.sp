DDA follower loop gain and phase margin
* ----------------------------------------------------------------------------
* loop.sp   DDA follower loop gain and phase margin
* ----------------------------------------------------------------------------

.param code = 26

* ----------------------------------------------------------------------------
* Supply and reset
* ----------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vground  vss    0      0

vrst     rst    vss    0

* ----------------------------------------------------------------------------
* Follower A, wired as DDTA A of the biquad
* ----------------------------------------------------------------------------
* y1 is the channel input behind its 100 kOhm source, w drives only its own
* TA, and the TA closes on C1 as in the filter. Iset is the DAC's current at
* the typical code, 4/3 of DDTA B's as the DAC gives it, and the DDA bias
* the bias block's, both PTAT.
vsrca    srca   vss    dc {vdd / 2} ac 0
rsrca    srca   ya1    100k                         ; channel source impedance
vy2a     ya2    vss    dc {vdd / 2} ac 0
vy3a     ya3    vss    dc {vdd / 2} ac 0
vcma     cma    vss    {vdd / 2}
iwa      vss    wa     dc 0 ac 0
bseta    iseta  vss    i = {10n / 16 * (64 + code) * 4 / 3} * (temper + 273.15) / 300.15
+        * (1 - exp(-v(iseta) / 50m))
bbiasa   ibiasa vss    i = 30n * (temper + 273.15) / 300.15
+        * (1 - exp(-v(ibiasa) / 50m))
xdtaa    ya1 ya2 ya3 wa cma vss oa cma oa iseta ibiasa vss rst vss rst cma vdd vss ddta
cwa      wa     vss    10f                          ; wire load of wa, as in the core
xc1a     oa     vss    cap_cmim w=76.6u l=76.6u     ; C1, as in the core
xc1b     oa     vss    cap_cmim w=76.6u l=76.6u
xc1c     oa     vss    cap_cmim w=76.6u l=76.6u
xc1d     oa     vss    cap_cmim w=76.6u l=76.6u
xc1e     oa     vss    cap_cmim w=76.6u l=76.6u
xc1f     oa     vss    cap_cmim w=76.6u l=76.6u
xc1g     oa     vss    cap_cmim w=76.6u l=76.6u
xc1h     oa     vss    cap_cmim w=76.6u l=76.6u

* ----------------------------------------------------------------------------
* Follower B, wired as DDTA B of the biquad
* ----------------------------------------------------------------------------
* y1 is X1, driven hard by C1, and w is the bp output with its 1 pF load.
vy1b     yb1    vss    dc {vdd / 2} ac 0
vy2b     yb2    vss    dc {vdd / 2} ac 0
vy3b     yb3    vss    dc {vdd / 2} ac 0
vcmb     cmb    vss    {vdd / 2}
iwb      vss    bp     dc 0 ac 0
bsetb    isetb  vss    i = {10n / 16 * (64 + code)} * (temper + 273.15) / 300.15
+        * (1 - exp(-v(isetb) / 50m))
bbiasb   ibiasb vss    i = 60n * (temper + 273.15) / 300.15
+        * (1 - exp(-v(ibiasb) / 50m))
xdtab    yb1 yb2 yb3 bp bp bp cmb cmb ob isetb ibiasb vss rst vss rst cmb vdd vss ddta
cbp      bp     vss    1p                           ; bp load
cwbp     bp     vss    20f                          ; wire load of bp, as in the core
xc2a     ob     vss    cap_cmim w=74.6u l=74.6u     ; C2, as in the core
xc2b     ob     vss    cap_cmim w=74.6u l=74.6u
xc2c     ob     vss    cap_cmim w=74.6u l=74.6u
xc2d     ob     vss    cap_cmim w=74.6u l=74.6u
xc2e     ob     vss    cap_cmim w=74.6u l=74.6u
xc2f     ob     vss    cap_cmim w=74.6u l=74.6u
xc2g     ob     vss    cap_cmim w=74.6u l=74.6u
xc2h     ob     vss    cap_cmim w=74.6u l=74.6u
xc2i     ob     vss    cap_cmim w=74.6u l=74.6u
clp      ob     vss    1p                           ; lp load

* ----------------------------------------------------------------------------
* Released-state operating point
* ----------------------------------------------------------------------------
* As in bulk_hold.inc, each floating bulk is held at DC where its reset
* leaves it, by an inductor that is open from 1 Hz up.
lholda1  xdtaa.dbp  ya1  1e12
lholda2  xdtaa.dbn  wa   1e12
lholda3  xdtaa.tbp  wa   1e12
lholda4  xdtaa.tbn  oa   1e12
lholdb1  xdtab.dbp  yb1  1e12
lholdb2  xdtab.dbn  bp   1e12
lholdb3  xdtab.tbp  bp   1e12
lholdb4  xdtab.tbn  ob   1e12
lholda5  xdtaa.lr   cma  1e12
lholdb5  xdtab.lr   cmb  1e12

.control
set num_threads = 1
op

* ----------------------------------------------------------------------------
* Four injections at the ports
* ----------------------------------------------------------------------------
* The feedback plate runs from w to the bulk dbn inside the cell, so the loop
* cannot be cut. Current into w and voltage on the small plate y2 give the
* two-port at (w, dbn). The plate pairs y1/y3 and feedback/y2 are drawn
* alike, so the y1 and y3 runs give the feedback branch as y2's admittance
* times Y1/Y3. Removing that branch from the two-port gives Middlebrook's
* voltage and current injection ratios, as if the plate were cut at w.
alter @iwa[acmag] = 1
alter @iwb[acmag] = 1
ac dec 20 10 1e8
let zwwa = v(wa)
let znwa = v(xdtaa.dbn)
let zwwb = v(bp)
let znwb = v(xdtab.dbn)
alter @iwa[acmag] = 0
alter @iwb[acmag] = 0

alter @vy2a[acmag] = 1
alter @vy2b[acmag] = 1
ac dec 20 10 1e8
let y2a = -i(vy2a) / (v(ya2) - v(xdtaa.dbn))
let zwna = v(wa) / y2a
let znna = v(xdtaa.dbn) / y2a
let y2b = -i(vy2b) / (v(yb2) - v(xdtab.dbn))
let zwnb = v(bp) / y2b
let znnb = v(xdtab.dbn) / y2b
alter @vy2a[acmag] = 0
alter @vy2b[acmag] = 0

* y1 of follower A moves through its source resistance in this run, so its
* part is taken out with the y1 run below.
alter @vy3a[acmag] = 1
alter @vy3b[acmag] = 1
ac dec 20 10 1e8
let w3a = v(wa)
let y13a = v(ya1)
let y33a = v(ya3)
let w3b = v(bp)
let y13b = v(yb1)
let y33b = v(yb3)
alter @vy3a[acmag] = 0
alter @vy3b[acmag] = 0

alter @vsrca[acmag] = 1
alter @vy1b[acmag] = 1
ac dec 20 10 1e8
let k1a = v(wa) / v(ya1)
let k1b = v(bp) / v(yb1)

* ----------------------------------------------------------------------------
* Loop gain of follower A
* ----------------------------------------------------------------------------
let k3 = (ac3.w3a - k1a * ac3.y13a) / ac3.y33a
let f = ac2.y2a * k1a / k3
let det = ac1.zwwa * ac2.znna - ac2.zwna * ac1.znwa
let a = ac2.znna / det - f
let b = -ac2.zwna / det + f
let c = -ac1.znwa / det + f
let d = ac1.zwwa / det - f
let tv = f * (b + d) / (f * (a + c) + a * d - b * c)
let ti = (a * (d + f) + b * (f - c)) / (f * (c + d))
let loopa = (tv * ti - 1) / (tv + ti + 2)
let loopa_db = db(loopa)
let loopa_deg = 180 / pi * cph(loopa)

* ----------------------------------------------------------------------------
* Loop gain of follower B
* ----------------------------------------------------------------------------
let k3 = (ac3.w3b - k1b * ac3.y13b) / ac3.y33b
let f = ac2.y2b * k1b / k3
let det = ac1.zwwb * ac2.znnb - ac2.zwnb * ac1.znwb
let a = ac2.znnb / det - f
let b = -ac2.zwnb / det + f
let c = -ac1.znwb / det + f
let d = ac1.zwwb / det - f
let tv = f * (b + d) / (f * (a + c) + a * d - b * c)
let ti = (a * (d + f) + b * (f - c)) / (f * (c + d))
let loopb = (tv * ti - 1) / (tv + ti + 2)
let loopb_db = db(loopb)
let loopb_deg = 180 / pi * cph(loopb)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
meas ac ugf_a_hz when loopa_db = 0 fall = 1
meas ac ugf_b_hz when loopb_db = 0 fall = 1
meas ac phase_a_deg find loopa_deg when loopa_db = 0 fall = 1
meas ac phase_b_deg find loopb_deg when loopb_db = 0 fall = 1

* The low-frequency gain is read at 100 Hz, above the bulk corner that the
* pseudo-resistors set at the hot corners.
meas ac loop_gain_a_db find loopa_db at = 100
meas ac loop_gain_b_db find loopb_db at = 100
let pm_a = 180 + phase_a_deg
let pm_b = 180 + phase_b_deg
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"

* The row takes the follower with the lower margin.
if pm_a < pm_b
    let pm = pm_a
    let ugf = ugf_a_hz
    let gain = loop_gain_a_db
else
    let pm = pm_b
    let ugf = ugf_b_hz
    let gain = loop_gain_b_db
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_db = $&gain"
.endc

.end
