* ----------------------------------------------------------------------------
* trim.inc   In-deck trim, binary search of the code
* ----------------------------------------------------------------------------
* The including deck holds .param code, drives b0 to b5 from it, has the
* channel in filter mode at DC with the floating nodes of bulk_hold.inc, and
* probes the band-pass output at bp. Bits are tried from the MSB and kept
* while the AC centre frequency stays below 2 kHz. The centre is the
* geometric mean of the -3 dB points, exact for a second-order band-pass.
* trim_code holds the result.

.control
set num_threads = 1
set trim_code = 0

foreach trim_bit 32 16 8 4 2 1
    let trim_trial = $trim_code + $trim_bit
    alterparam code = $&trim_trial
    reset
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
echo trim: code $trim_code
.endc
