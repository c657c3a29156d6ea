// ----------------------------------------------------------------------------
// model_tb.sv   Self-checking testbench of the logic inside the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`define CAL_LOGIC dut.u_cal

module wakeband_model_tb;

    parameter int unsigned TARGET      = 134;
    parameter int unsigned TARGET_FINE = 269;

    localparam bit CHECK_EVERY_SEARCH = 1'b1;

    `include "wakeband_cases.svh"

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    localparam real VDD = 0.7;

    real vdd  = VDD;
    real vss  = 0.0;
    real vin  = 0.0;
    real iref = 0.0;
    real bp;
    real lp;

    wakeband_model #(.TARGET(TARGET), .TARGET_FINE(TARGET_FINE)) dut (
        .vdd, .vss, .vin, .iref, .clk, .enable, .calibrate,
        .bp, .lp, .code, .ready
    );

    // Logic outputs inside the model
    assign rst     = dut.rst;
    assign clamp   = dut.clamp;
    assign osc     = dut.osc;
    assign kick    = dut.kick;
    assign comp_en = dut.comp_en;

    // ------------------------------------------------------------------------
    // Oscillator frequency
    // ------------------------------------------------------------------------

    // The four integrator weights are multiplied by one factor, which scales
    // the filter and the oscillator in frequency and leaves Q and gain as
    // the parameter file gives them.
    real k_a_base, k_b_base, k_c_base, k_e_base;
    real scale   = 1.0;
    real typical = 1.0;

    task automatic set_scale(input real factor);
        scale     = factor;
        dut.k_a   = k_a_base * factor;
        dut.k_b   = k_b_base * factor;
        dut.k_c   = k_c_base * factor;
        dut.k_e   = k_e_base * factor;
    endtask

    function automatic real oscillator_at(input int code_value);
        return dut.oscillator_hz(6'(code_value), iref);
    endfunction

    function automatic real centre_at(input int code_value);
        return dut.centre_hz(6'(code_value), iref);
    endfunction

    // Reads the file's weights after the model has loaded it, drives iref
    // and vin at the values of the block runs, and finds the factor that
    // puts the oscillator at code 26 on CENTRE_HZ.
    task automatic load_base();
        k_a_base = dut.k_a;
        k_b_base = dut.k_b;
        k_c_base = dut.k_c;
        k_e_base = dut.k_e;
        iref     = dut.iref_measured;
        vin      = dut.vcm;
        typical  = CENTRE_HZ / oscillator_at(CENTRE_CODE);
        $display("  parameters of corner %s, oscillator %0.1f Hz at code %0d, typical scale %0.4f",
                 dut.corner, oscillator_at(CENTRE_CODE), CENTRE_CODE, typical);
    endtask

    task automatic set_frequency(input real factor);
        set_scale(typical * factor);
    endtask

    task automatic set_centre_code_hz(input real frequency);
        set_scale(typical * frequency / CENTRE_HZ);
    endtask

    // Frequency at which a number of periods at a code spans count clk cycles
    task automatic set_count(input int code_value, input int periods, input real count);
        set_scale(1.0);
        set_scale(periods * CLK_HZ / (count * oscillator_at(code_value)));
    endtask

    task automatic stop_oscillator();
        force dut.dead = 1'b1;
    endtask

    function automatic string frequency_note(input int code_value);
        return $sformatf(", oscillator %0.1f Hz, filter %0.1f Hz, %0.2f%% from the typical",
                         oscillator_at(code_value), centre_at(code_value),
                         100.0 * (oscillator_at(code_value) / CENTRE_HZ - 1.0));
    endfunction

    function automatic string scale_note();
        return $sformatf(", scale %0.4f", scale);
    endfunction

    // ------------------------------------------------------------------------
    // Analog outputs
    // ------------------------------------------------------------------------

    function automatic bit is_number(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // bp and lp must be numbers once enable has been low, and each is
    // reported once. They are read every 10 us, half a model step off its
    // steps. A value that is not a number stays so in the integrators.
    bit bp_reported = 1'b0;
    bit lp_reported = 1'b0;
    bit staged      = 1'b0;

    initial begin
        #(500.0);
        forever begin
            if (staged) scan_outputs();
            if (watch_unknown && !bp_reported && !is_number(bp)) begin
                bp_reported = 1'b1;
                fail($sformatf("bp is %f", bp));
            end
            if (watch_unknown && !lp_reported && !is_number(lp)) begin
                lp_reported = 1'b1;
                fail($sformatf("lp is %f", lp));
            end
            #(10.0e3);
        end
    end

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------

    // Every output is watched from 1 ns after enable first falls, and is
    // counted once in each stage in which it is unknown, or for bp and lp
    // not a number. The stages run for fixed times, so the count does not
    // depend on the search finding a code.
    string    stage = "";
    int       unknown_outputs = 0;
    bit [8:0] flagged = '0;

    task automatic flag_unknown(input int index, input string name);
        if (!staged || flagged[index]) return;
        flagged[index] = 1'b1;
        unknown_outputs++;
        $display("  unknown %s in stage '%s' at %0.3f ms", name, stage, $realtime / 1.0e6);
    endtask

    task automatic scan_outputs();
        if ($isunknown(code))    flag_unknown(0, "code");
        if ($isunknown(ready))   flag_unknown(1, "ready");
        if ($isunknown(rst))     flag_unknown(2, "rst");
        if ($isunknown(clamp))   flag_unknown(3, "clamp");
        if ($isunknown(osc))     flag_unknown(4, "osc");
        if ($isunknown(kick))    flag_unknown(5, "kick");
        if ($isunknown(comp_en)) flag_unknown(6, "comp_en");
        if (!is_number(bp))      flag_unknown(7, "bp");
        if (!is_number(lp))      flag_unknown(8, "lp");
    endtask

    always @(outputs) if (staged) scan_outputs();

    task automatic begin_stage(input string name, input real length_ms);
        if (staged) scan_outputs();
        stage   = name;
        staged  = 1'b1;
        flagged = '0;
        scan_outputs();
        #(length_ms * 1.0e6);
        scan_outputs();
    endtask

    task automatic reset_case();
        set_scale(typical);
        #1 enable = 1'b0;
        #1;
        begin_stage("enable low, clk and calibrate unknown", 0.1);
        clk_on = 1'b0;
        clk    = 1'b0;
        begin_stage("enable low, clk stopped low", 0.1);
        clk_on = 1'b1;
        begin_stage("enable low, clk running", 1.0);
        calibrate = 1'b0;
        enable    = 1'b1;
        begin_stage("entry sequence and search", 45.0);
        pulse_calibrate(100.0e3);
        begin_stage("after a calibrate edge", 20.0);
        calibrate = 1'bx;
        enable    = 1'b0;
        begin_stage("enable low in a search, calibrate unknown", 2.0);
        clk_on = 1'b0;
        clk    = 1'b1;
        calibrate = 1'b0;
        enable    = 1'b1;
        begin_stage("enable high, clk stopped high", 5.0);
        clk_on = 1'b1;
        begin_stage("clk running again", 45.0);
        stop_oscillator();
        enable = 1'b0;
        #(1.0e6);
        enable = 1'b1;
        begin_stage("oscillator dead", 20.0);
        staged = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        errors += unknown_outputs;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // The search at the weights of the parameter file, without the scale
    task automatic search_as_given_case();
        set_scale(1.0);
        single_search();
    endtask

    task automatic run_own_case();
        if (case_name == "search_as_given") search_as_given_case();
        else if (case_name == "reset") reset_case();
        else fail({"unknown case ", case_name});
    endtask

    initial begin
        start_case();

        // The model reads its file at time 0.
        #0.5;
        load_base();

        run_case();
        finish_case();
    end

endmodule

`undef CAL_LOGIC
