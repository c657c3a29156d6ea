// ----------------------------------------------------------------------------
// model_search.sv   Calibration search of the model at one corner
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_search #(
    parameter int unsigned TARGET      = 134,
    parameter int unsigned TARGET_FINE = 269
);

    localparam real CLK_HALF_NS = 1e9 / 32768.0 / 2.0;
    localparam real ENABLE_NS   = 50e3;
    localparam real LIMIT_NS    = 80e6;

    real        vdd;
    real        vss = 0.0;
    real        vin;
    real        iref = 0.0;
    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       calibrate = 1'b0;
    real        bp;
    real        lp;
    logic [5:0] code;
    logic       ready;

    wakeband_model #(
        .TARGET      (TARGET),
        .TARGET_FINE (TARGET_FINE)
    ) dut (
        .vdd       (vdd),
        .vss       (vss),
        .vin       (vin),
        .iref      (iref),
        .clk       (clk),
        .enable    (enable),
        .calibrate (calibrate),
        .bp        (bp),
        .lp        (lp),
        .code      (code),
        .ready     (ready)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    // ------------------------------------------------------------------------
    // Search from enable
    // ------------------------------------------------------------------------

    initial begin
        real done_ns;

        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_search: no +vdd=VOLTS");
        #1;
        iref = dut.iref_measured;
        vin  = dut.vcm;

        #(ENABLE_NS - 1);
        enable = 1'b1;
        fork
            wait (ready === 1'b1);
            #(LIMIT_NS);
        join_any
        disable fork;
        done_ns = $realtime - ENABLE_NS;

        if (ready !== 1'b1) begin
            $display("model_search: no ready within %0.1f ms of enable, code %b", LIMIT_NS / 1e6, code);
            $fatal(1);
        end

        $display("model_target = %0d", dut.u_cal.TARGET);
        $display("model_target_fine = %0d", dut.u_cal.TARGET_FINE);
        $display("model_code = %0d", code);
        $display("cal_ms = %0.4f", done_ns / 1e6);
        $display("model_f0_hz = %0.3f", dut.centre_hz(code, iref));
        $display("model_f0_code0_hz = %0.3f", dut.centre_hz(6'd0, iref));
        $display("model_f0_code32_hz = %0.3f", dut.centre_hz(6'd32, iref));
        $display("model_f0_code63_hz = %0.3f", dut.centre_hz(6'd63, iref));
        $display("model_osc_hz = %0.3f", dut.oscillator_hz(code, iref));

        // 2 kHz tone of 100 mV peak after ready, gain over its last 5 ms
        begin
            real peak_high;
            real peak_low;
            real start_ns;
            peak_high = -1.0;
            peak_low  = 2.0;
            start_ns  = $realtime;
            while ($realtime - start_ns < 15e6) begin
                vin = dut.vcm + 0.1 * $sin(2.0 * 3.14159265358979 * 2000.0 * ($realtime - start_ns) * 1e-9);
                #(1000);
                if ($realtime - start_ns > 10e6) begin
                    if (bp > peak_high) peak_high = bp;
                    if (bp < peak_low)  peak_low  = bp;
                end
            end
            $display("model_tone_gain_db = %0.3f", 20.0 * $log10((peak_high - peak_low) / 0.2));
        end
        $finish;
    end

endmodule
