DAC set currents and MSB step, block run
* ----------------------------------------------------------------------------
* dac_tb.sp   DAC bench at one corner
* ----------------------------------------------------------------------------

.include corner.inc
.include sg13g2_stdcell.spice
.include cells/dac.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and unit reference
* ----------------------------------------------------------------------------
vdd       vdd   0     {vsupply}
vss       vss   0     0
iiu       vdd   iu    40n

* ----------------------------------------------------------------------------
* Code bits from kit buffers
* ----------------------------------------------------------------------------
vc0       c0    0     0
vc1       c1    0     0
vc2       c2    0     0
vc3       c3    0     0
vc4       c4    0     0
vc5       c5    0     0
xbuf0     b0    c0    vdd   vss   sg13g2_buf_1
xbuf1     b1    c1    vdd   vss   sg13g2_buf_1
xbuf2     b2    c2    vdd   vss   sg13g2_buf_1
xbuf3     b3    c3    vdd   vss   sg13g2_buf_1
xbuf4     b4    c4    vdd   vss   sg13g2_buf_1
xbuf5     b5    c5    vdd   vss   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* seta feeds a copy of the DDTA's iset diode. setb is held at vdd - 0.45 V,
* below the lowest VSG of that diode, to show the output compliance.
vma       seta  da    0
xdiodea   da    da    vdd   vdd   sg13_lv_pmos w=12u l=16u
vmb       vdd   sb    0.45
vmb0      sb    setb  0

xdac      b0 b1 b2 b3 b4 b5 iu seta setb vdd vss dac

.control
set num_threads=1

op
let vhigh = v(vdd)

* Code sweep, one operating point each (op2 to op6)
foreach code 0 26 31 32 63
    let bit = 0
    while bit < 6
        let value = vhigh * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
        alter vc$&bit dc = $&value
        let bit = bit + 1
    end
    op
    let vhigh = v(vdd)
end

* Figures
let unit = 40n / 64
let ia0 = -op2.vma#branch
let ia26 = -op3.vma#branch
let ia31 = -op4.vma#branch
let ia32 = -op5.vma#branch
let ia63 = -op6.vma#branch
let ib0 = op2.vmb0#branch
let ib26 = op3.vmb0#branch
let ib31 = op4.vmb0#branch
let ib32 = op5.vmb0#branch
let ib63 = op6.vmb0#branch
let lsb_a = (ia63 - ia0) / 63
let lsb_b = (ib63 - ib0) / 63
let dnl_a = (ia32 - ia31) / lsb_a - 1
let dnl_b = (ib32 - ib31) / lsb_b - 1
let units_a0 = ia0 / unit
let units_a26 = ia26 / unit
let units_a63 = ia63 / unit
let units_b0 = ib0 / unit
let units_b26 = ib26 / unit
let units_b63 = ib63 / unit
let a_over_b = ia26 / ib26
let vsd0 = op2.v(vdd) - op2.v(seta)
let vsd63 = op6.v(vdd) - op6.v(seta)
echo "result iseta_code0 = $&ia0"
echo "result iseta_code26 = $&ia26"
echo "result iseta_code63 = $&ia63"
echo "result isetb_code0 = $&ib0"
echo "result isetb_code26 = $&ib26"
echo "result isetb_code63 = $&ib63"
echo "result units_a_code0 = $&units_a0"
echo "result units_a_code26 = $&units_a26"
echo "result units_a_code63 = $&units_a63"
echo "result units_b_code0 = $&units_b0"
echo "result units_b_code26 = $&units_b26"
echo "result units_b_code63 = $&units_b63"
echo "result dnl_msb_a_lsb = $&dnl_a"
echo "result dnl_msb_b_lsb = $&dnl_b"
echo "result a_over_b_code26 = $&a_over_b"
echo "result vsd_seta_code0 = $&vsd0"
echo "result vsd_seta_code63 = $&vsd63"
.endc

.end
