Comparator hysteresis, delay, swing and current, block run
* ----------------------------------------------------------------------------
* comparator_tb.sp   Comparator bench at one corner
* ----------------------------------------------------------------------------

.include corner.inc
.include sg13g2_stdcell.spice
.include cells/comparator.spice

* Off at ss_cold some nodes are held only by femtoampere leakage, and the
* operating point fails without a shunt. The shunt carries at most 7.5 fA.
.option method=gear reltol=1e-4 rshunt=1e14

* ----------------------------------------------------------------------------
* Supply, bias sink and enable
* ----------------------------------------------------------------------------
* ibias is sunk by a copy of the bias block's thick-oxide mirror, with the
* reference proportional to absolute temperature like the bias.
vdd       vdd   0     {vsupply}
vss       vss   0     0
vmcomp    vdd   vddc  0
isink     vdd   nsink {20n * (tcelsius + 273.15) / 300.15}
xsinkd    nsink nsink vss   vss   sg13_hv_nmos w=40u l=2.5u ng=4
xsinko    ibias nsink vss   vss   sg13_hv_nmos w=40u l=2.5u ng=4
csink     nsink vss   50f
ven       cen   0     dc 0 pwl(0 0 20u 0 21u {vsupply})
xbufen    en    cen   vdd   vss   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* inp is vcm plus a triangle, a sine and a ramp, each switched in by the
* runs below, through the 100 kOhm of a follower output. inn sits at vcm.
* The reference follows inp while the comparator is off, so the operating
* point is taken with enable low, and every input starts after enable. The
* triangle starts from 30 mV below vcm so that the latch starts low. Trip
* points and crossings are read on inp less the reference, which is what
* the pair compares.
vcm       cm    0     {vsupply / 2}
vtri      tri   cm    dc 0 pwl(0 0 25u 0 60u -30m 1m 30m 2m -30m)
vsine     sine  tri   dc 0 sin(0 0 1.4k 0 0 -90)
vramp     sig   sine  dc 0 pwl(0 0 1 0)
rinp      sig   inp   100k
rinn      cm    inn   100k

xcomp     inp inn en out ibias vddc vss comparator
xload     load  out   vdd   vss   sg13g2_buf_1
cload     load  vss   5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Off, enable and hysteresis on a slow triangle
* ----------------------------------------------------------------------------
tran 1u 2m 0 1u
let half = v(vdd)[0] / 2
let mid = v(cm)[0]
meas tran supply_off find vmcomp#branch at=15u
meas tran out_off find v(out) at=15u
let diff = v(inp) - v(xcomp.ref)
meas tran trip_up find diff when v(out)=half rise=1 td=0.1m
meas tran trip_down find diff when v(out)=half fall=1 td=0.1m
meas tran supply_high find vmcomp#branch at=1m
meas tran supply_low find vmcomp#branch at=1.99m
let hys_up = trip_up
let hys_down = trip_down
echo "result supply_off = $&supply_off"
echo "result out_off = $&out_off"
echo "result hys_up = $&hys_up"
echo "result hys_down = $&hys_down"
echo "result supply_on_high = $&supply_high"
echo "result supply_on_low = $&supply_low"

* ----------------------------------------------------------------------------
* Smallest, slowest input: 50 mV at 1.4 kHz
* ----------------------------------------------------------------------------
* The sine starts at vcm 30 us in, after enable, so the latch starts in
* either state. Edges are read from the first whole half period on.
alter @vtri[pwl] = [ 0 0 1 0 ]
alter @vsine[sin] = [ 0 50m 1.4k 30u 0 0 ]
tran 1u 1.5m 0 1u
let half = v(vdd)[0] / 2
let up_level = tran1.trip_up
let down_level = tran1.trip_down
let low10 = v(vdd)[0] * 0.1
let high90 = v(vdd)[0] * 0.9
let diff = v(inp) - v(xcomp.ref)
meas tran cross_up when diff=up_level rise=1 td=0.5m
meas tran edge_up when v(out)=half rise=1 td=0.5m
meas tran cross_down when diff=down_level fall=1 td=0.2m
meas tran edge_down when v(out)=half fall=1 td=0.2m
meas tran out_high max v(out) from=0.1m to=0.35m
meas tran out_low min v(out) from=0.45m to=0.7m
meas tran rise_start when v(out)=low10 rise=1 td=0.5m
meas tran rise_end when v(out)=high90 rise=1 td=0.5m
meas tran fall_start when v(out)=high90 fall=1 td=0.2m
meas tran fall_end when v(out)=low10 fall=1 td=0.2m
let delay_rise = edge_up - cross_up
let delay_fall = edge_down - cross_down
let rise_time = rise_end - rise_start
let fall_time = fall_end - fall_start
let swing_high = v(vdd)[0] - out_high
echo "result delay_rise_50mv = $&delay_rise"
echo "result delay_fall_50mv = $&delay_fall"
echo "result out_high_gap = $&swing_high"
echo "result out_low = $&out_low"
echo "result rise_time = $&rise_time"
echo "result fall_time = $&fall_time"

* ----------------------------------------------------------------------------
* Largest input: 300 mV at 2.5 kHz
* ----------------------------------------------------------------------------
* Saved from 0.1 ms, two whole periods, as above
alter @vsine[sin] = [ 0 300m 2.5k 30u 0 0 ]
tran 1u 0.93m 0.1m 1u
let half = v(vdd)[0] / 2
let up_level = tran1.trip_up
let down_level = tran1.trip_down
let diff = v(inp) - v(xcomp.ref)
meas tran cross_up when diff=up_level rise=1 td=0.3m
meas tran edge_up when v(out)=half rise=1 td=0.3m
meas tran cross_down when diff=down_level fall=1
meas tran edge_down when v(out)=half fall=1
let delay_rise = edge_up - cross_up
let delay_fall = edge_down - cross_down
* Edge count, two of each for two periods. A control-language ">" would be
* read as a redirection, so the comparisons are written gt and lt.
let above = v(out) gt half
let count = length(above)
let steps = above[1,count - 1] - above[0,count - 2]
let rising = steps gt 0.5
let falling = steps lt -0.5
let edges_up = mean(rising) * length(rising)
let edges_down = mean(falling) * length(falling)
echo "result delay_rise_300mv = $&delay_rise"
echo "result delay_fall_300mv = $&delay_fall"
echo "result edges_up_300mv = $&edges_up"
echo "result edges_down_300mv = $&edges_down"

* ----------------------------------------------------------------------------
* Small oscillation on a drifting centre: 6 mV at 2 kHz on 10 mV in 20 ms
* ----------------------------------------------------------------------------
* The centre moves as bp's does after the bulk release at the slow corners,
* and the amplitude is below the smallest oscillation on bp under mismatch.
* Each rising edge must fall in the twenty periods from one positive peak of
* the sine to the twentieth after it, and each falling edge in the twenty
* from a negative peak, once each, so a missed or a double edge shows
* whatever the phase at which the drift puts the edges.
alter @vsine[sin] = [ 0 6m 2k 30u 0 0 ]
alter @vramp[pwl] = [ 0 0 30u 0 20.03m 10m ]
tran 1u 10.5m 0.1m 1u
let half = v(vdd)[0] / 2
let above = v(out) gt half
let count = length(above)
let steps = above[1,count - 1] - above[0,count - 2]
let times = time[1,count - 1]
let rising = (steps gt 0.5) * (times gt 0.155m) * (times lt 10.155m)
let falling = (steps lt -0.5) * (times gt 0.405m) * (times lt 10.405m)
let edges_up = mean(rising) * length(rising)
let edges_down = mean(falling) * length(falling)
let diff = v(inp) - v(xcomp.ref)
meas tran ref_lag avg diff from=5.155m to=10.155m
echo "result ref_lag_drift = $&ref_lag"
echo "result edges_up_drift = $&edges_up"
echo "result edges_down_drift = $&edges_down"
.endc

.end
