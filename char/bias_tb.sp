Bias currents, vcm and start-up from enable, block run
* ----------------------------------------------------------------------------
* bias_tb.sp   Bias bench at one corner
* ----------------------------------------------------------------------------

.include corner.inc
.include sg13g2_stdcell.spice
.include cells/bias.spice
.include cells/dac.spice

* Off at ss_cold, several nodes are held only by femtoampere leakage of the
* thick-oxide devices and the operating point fails without a shunt. The
* 1e14 Ohm shunt carries at most 7.5 fA.
.option method=gear reltol=1e-4 rshunt=1e14

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* rst falls 32 clk cycles after the en edge, as the logic releases it. The
* off state is read 10 us before the edge.
.param t_en    = 200u
.param t_off   = {t_en - 10u}
.param t_rst   = {t_en + 32 / 32768}
.param t_drift = {t_rst + 0.1m}
.param t_stop  = {t_rst + 1.1m}
.csparam t_en    = {t_en}
.csparam t_off   = {t_off}
.csparam t_rst   = {t_rst}
.csparam t_drift = {t_drift}
.csparam t_stop  = {t_stop}

* ----------------------------------------------------------------------------
* Supply, reference, enable and reset
* ----------------------------------------------------------------------------
* The operating point and the AC runs take the DC values, with the supply
* up, en high and rst low. The transient starts from zero with the supply
* ramp, en low and rst high, as the core benches do, because the operating
* point with every bias off does not converge at every corner. The sink
* loses its current below about 50 mV, as a transistor sink does, so it
* does not pull iref below vss during the ramp.
vdd       vdd   0     dc {vsupply} pwl(0 0 20u {vsupply})
vss       vss   0     0
vmbias    vdd   vddb  0
vmiref    iref  irefs 0
biref     irefs 0     i = {100n * (tcelsius + 273.15) / 300.15} * (1 - exp(-v(irefs) / 10m))
ven       cen   0     dc {vsupply} pwl(0 0 {t_en} 0 {t_en + 1u} {vsupply})
vrst      crst  0     dc 0 pwl(0 {vsupply} {t_rst} {vsupply} {t_rst + 1u} 0)
xbufen    en    cen   vdd   vss   sg13g2_buf_1
xbufrst   rst   crst  vdd   vss   sg13g2_buf_1

xbias     iref en rst vcm vcmf vb ida idb icmp iu vddb vss bias

* With rst low vcmf is held by picoamperes that ngspice cannot resolve. A
* 1 TH inductor to vcm holds it at DC where the reset leaves it, and from
* 200 Hz up its admittance is below 1 fS.
lhold     vcmf  vcm   1e12

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ida, idb and icmp feed copies of the DDTA and comparator bias diodes, iu
* feeds the DAC itself at code 0, and vcmf carries the plates it feeds, about
* 5 pF in series with their bulks.
vmida     vdd   lda   0
xldida    lda   ida   ida   vdd   sg13_lv_pmos w=4u l=8u
vmidb     vdd   ldb   0
xldidb    ldb   idb   idb   vdd   sg13_lv_pmos w=4u l=8u
vmicmp    vdd   ldc   0
xldicmp   ldc   icmp  icmp  vdd   sg13_lv_pmos w=2u l=8u
vmiu      iu    iud   0
xdac      vss vss vss vss vss vss iud seta setb vdd vss dac
bseta     vdd   seta  v = min(0.4, v(vdd))                 ; 0.4 V below vdd, never below vss
bsetb     vdd   setb  v = min(0.4, v(vdd))
cplates   vcmf  vss   5p
iprobe    0     vcm   dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Enabled operating point
* ----------------------------------------------------------------------------
op
let ida_on = vmida#branch
let idb_on = vmidb#branch
let icmp_on = vmicmp#branch
let iu_on = vmiu#branch
let supply_on = vmbias#branch
let iref_on = vmiref#branch
let vcm_offset = v(vcm) - v(vdd) / 2
let vcmf_offset = v(vcmf) - v(vdd) / 2
let vref_offset = v(xbias.vref) - v(vdd) / 2
let own = supply_on - iref_on - iu_on
let divider = @n.xbias.xrefa1.nsg13_lv_pmos[ids]
let buffer = @n.xbias.xbftail.nsg13_hv_nmos[ids]
let vcm_current = abs(divider) + abs(buffer)
let divider = abs(divider)
let vsg_ref = v(vdd) - v(iref)
echo "result ida_on = $&ida_on"
echo "result idb_on = $&idb_on"
echo "result icmp_on = $&icmp_on"
echo "result iu_on = $&iu_on"
echo "result supply_on = $&supply_on"
echo "result supply_own = $&own"
echo "result vcm_current = $&vcm_current"
echo "result divider_current = $&divider"
echo "result vcm_offset = $&vcm_offset"
echo "result vcmf_offset = $&vcmf_offset"
echo "result vref_offset = $&vref_offset"
echo "result vsg_iref = $&vsg_ref"

* ----------------------------------------------------------------------------
* vcm impedance and its share at vcmf
* ----------------------------------------------------------------------------
* A current into vcm also gives the share of vcm that reaches vcmf, at the
* low end of the band and at the centre.
ac lin 1 200 200
let share = mag(v(vcmf) / v(vcm))
set vcm_to_vcmf_200hz = $&share
ac lin 1 2k 2k
let zvcm = mag(v(vcm))
let vcm_to_vcmf_2khz = mag(v(vcmf) / v(vcm))
echo "result zvcm_2khz = $&zvcm"
echo "result vcm_to_vcmf_200hz = $vcm_to_vcmf_200hz"
echo "result vcm_to_vcmf_2khz = $&vcm_to_vcmf_2khz"

* ----------------------------------------------------------------------------
* Start-up from every bias off
* ----------------------------------------------------------------------------
tran 1u $&t_stop 0 2u uic
let last = length(time) - 1
let ida_end = vmida#branch[last]
let iu_end = vmiu#branch[last]
let icmp_end = vmicmp#branch[last]
let idb_end = vmidb#branch[last]
let ida_err = abs(vmida#branch / ida_end - 1)
let idb_err = abs(vmidb#branch / idb_end - 1)
let icmp_err = abs(vmicmp#branch / icmp_end - 1)
let iu_err = abs(vmiu#branch / iu_end - 1)
let vcm_err = abs(v(vcm) - v(vdd) / 2)
let vcmf_err = abs(v(vcmf) - v(vdd) / 2)
let vcmf_gap = v(vcmf) - v(vcm)
let vcm_mid = v(vcm) - v(vdd) / 2
meas tran settle_ida when ida_err=0.02 cross=last
meas tran settle_idb when idb_err=0.02 cross=last
meas tran settle_icmp when icmp_err=0.02 cross=last
meas tran settle_iu when iu_err=0.02 cross=last
meas tran settle_vcm when vcm_err=0.01 cross=last
meas tran settle_vcmf when vcmf_err=0.01 cross=last
let before = t_rst - 10u
meas tran vcmf_held find vcmf_gap at=$&before
meas tran vcmf_released find vcmf_gap at=$&t_drift
meas tran vcmf_later find vcmf_gap at=$&t_stop
meas tran vcm_released find vcm_mid at=$&t_drift
meas tran vcm_later find vcm_mid at=$&t_stop
meas tran ida_off find vmida#branch at=$&t_off
meas tran idb_off find vmidb#branch at=$&t_off
meas tran icmp_off find vmicmp#branch at=$&t_off
meas tran iu_off find vmiu#branch at=$&t_off
meas tran supply_off find vmbias#branch at=$&t_off
meas tran iref_off find vmiref#branch at=$&t_off
meas tran vcm_off find v(vcm) at=$&t_off
let enable_at = t_en + 0.5u
let latest = settle_ida
if settle_idb > latest
    let latest = settle_idb
end
if settle_icmp > latest
    let latest = settle_icmp
end
if settle_iu > latest
    let latest = settle_iu
end
if settle_vcm > latest
    let latest = settle_vcm
end
if settle_vcmf > latest
    let latest = settle_vcmf
end
let startup = latest - enable_at
let own_off = supply_off - iref_off
echo "result startup = $&startup"
echo "result settle_vcm = $&settle_vcm"
echo "result settle_vcmf = $&settle_vcmf"
let vcm_drift = vcm_later - vcm_released
echo "result vcmf_gap_reset = $&vcmf_held"
echo "result vcmf_gap_release = $&vcmf_released"
echo "result vcmf_gap_later = $&vcmf_later"
echo "result vcm_drift_after_release = $&vcm_drift"
echo "result ida_off = $&ida_off"
echo "result idb_off = $&idb_off"
echo "result icmp_off = $&icmp_off"
echo "result iu_off = $&iu_off"
echo "result supply_own_off = $&own_off"
echo "result vcm_off = $&vcm_off"
.endc

.end
