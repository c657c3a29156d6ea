Centre with the code held over temperature and supply
* ----------------------------------------------------------------------------
* hold.sp   Centre over temperature and supply with the 27 C code held
* ----------------------------------------------------------------------------

.param code = 26

.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/core_bench.inc
.include $ROOT/benches/filter_pins.inc
.include $ROOT/benches/bulk_hold.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vsource  vsrc   vss    {vdd / 2} ac 1
rsource  vsrc   vin    100k

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Trim at 27 C
* ----------------------------------------------------------------------------
* The search of trim.inc, with the temperature set to 27 C after each reset,
* since a reset restores the corner's own temperature.
set trim_code = 0
foreach trim_bit 32 16 8 4 2 1
    let trim_trial = $trim_code + $trim_bit
    alterparam code = $&trim_trial
    reset
    option temp = 27
    ac dec 200 300 12000
    meas ac trim_peak max vdb(bp)
    let trim_level = trim_peak - 3
    meas ac trim_low when vdb(bp) = trim_level rise = 1
    meas ac trim_high when vdb(bp) = trim_level fall = 1
    let trim_f0 = sqrt(trim_low * trim_high)
    echo trim: code $&trim_trial f0 $&trim_f0 Hz
    if trim_f0 < 2000
        set trim_code = $&trim_trial
    end
    destroy all
end
alterparam code = $trim_code
reset

* ----------------------------------------------------------------------------
* Centre at each temperature and supply with the code held
* ----------------------------------------------------------------------------
* Each point is the AC centre from the operating point that bulk_hold.inc
* gives, which the released bench shows to agree with the released state.
* The temperature is changed without a reset, which would restore the
* corner's own.
set f_trim = 0
set f_temp = 2000
foreach point 27 0 70
    option temp = $point
    ac dec 200 300 12000
    meas ac peak max vdb(bp)
    let level = peak - 3
    meas ac low when vdb(bp) = level rise = 1
    meas ac high when vdb(bp) = level fall = 1
    let centre = sqrt(low * high)
    echo "hold: $point C centre $&centre Hz"
    if $point eq 27
        set f_trim = $&centre
    end
    let worse = abs(centre - 2000) gt abs($f_temp - 2000)
    if worse
        set f_temp = $&centre
    end
    destroy all
end

set f_supply = 2000
foreach rail 0.65 0.75
    alterparam vdd = $rail
    reset
    option temp = 27
    ac dec 200 300 12000
    meas ac peak max vdb(bp)
    let level = peak - 3
    meas ac low when vdb(bp) = level rise = 1
    meas ac high when vdb(bp) = level fall = 1
    let centre = sqrt(low * high)
    echo "hold: $rail V centre $&centre Hz"
    let worse = abs(centre - 2000) gt abs($f_supply - 2000)
    if worse
        set f_supply = $&centre
    end
    destroy all
end

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
let drift_temp = 100 * ($f_temp / $f_trim - 1)
let drift_supply = 100 * ($f_supply / $f_trim - 1)
echo "code_trimmed = $trim_code"
echo "trim_centre_hz = $f_trim"
echo "temperature_hold_hz = $f_temp"
echo "temperature_drift_pct = $&drift_temp"
echo "supply_hold_hz = $f_supply"
echo "supply_drift_pct = $&drift_supply"
.endc

.end
