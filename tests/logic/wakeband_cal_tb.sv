// ----------------------------------------------------------------------------
// wakeband_cal_tb.sv   Self-checking testbench of the calibration logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`define CAL_LOGIC dut

module wakeband_cal_tb;

    parameter int unsigned TARGET      = 130;
    parameter int unsigned TARGET_FINE = 261;

    localparam bit CHECK_EVERY_SEARCH = 1'b0;

    `include "wakeband_cases.svh"

    // ------------------------------------------------------------------------
    // Device and oscillator
    // ------------------------------------------------------------------------

    // Frequency per DAC unit that puts code 26 on CENTRE_HZ
    localparam real TYPICAL_HZ = CENTRE_HZ / (64 + CENTRE_CODE);

    logic dead    = 1'b0;
    real  unit_hz = TYPICAL_HZ;
    logic comp;

    // The synthesised netlist has its targets built in.
`ifdef GATES
    wakeband_cal dut (
`else
    wakeband_cal #(.TARGET(TARGET), .TARGET_FINE(TARGET_FINE)) dut (
`endif
        .clk, .enable, .calibrate, .comp,
        .code, .rst, .clamp, .osc, .kick, .comp_en, .ready
    );

    osc_model oscillator (
        .osc, .comp_en, .kick, .code, .unit_hz, .dead, .comp
    );

    // ------------------------------------------------------------------------
    // Oscillator frequency
    // ------------------------------------------------------------------------

    function automatic real oscillator_at(input int code_value);
        return unit_hz * (64 + code_value);
    endfunction

    task automatic set_frequency(input real factor);
        unit_hz = TYPICAL_HZ * factor;
    endtask

    task automatic set_centre_code_hz(input real frequency);
        unit_hz = frequency / (64 + CENTRE_CODE);
    endtask

    // Frequency at which a number of periods at a code spans count clk cycles
    task automatic set_count(input int code_value, input int periods, input real count);
        unit_hz = periods * CLK_HZ / (count * (64 + code_value));
    endtask

    task automatic stop_oscillator();
        dead = 1'b1;
    endtask

    function automatic string frequency_note(input int code_value);
        return $sformatf(" at %0.1f Hz, %0.2f%% from the centre", oscillator_at(code_value),
                         100.0 * (oscillator_at(code_value) / CENTRE_HZ - 1.0));
    endfunction

    function automatic string scale_note();
        return "";
    endfunction

    // ------------------------------------------------------------------------
    // Quiet after ready
    // ------------------------------------------------------------------------

    // Dumps every net of the logic, down into the cell models, from just
    // after ready for the given span and one clk period more, for
    // tcl/transitions.tcl to count.
    task automatic quiet_after_ready_case();
        bit    seen;
        string path;
        real   span;
        logic [11:0] held;
        if (!$value$plusargs("vcd=%s", path)) begin
            fail("no dump file given (+vcd=FILE)");
            return;
        end
        if (!$value$plusargs("span=%f", span) || span <= 0.0) begin
            fail("no span given (+span=SECONDS)");
            return;
        end
        unit_hz = TYPICAL_HZ;
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready within 80 ms");
        if (!seen) return;
        #1;
        $dumpfile(path);
        $dumpvars(0, dut);
        held = outputs;
        $display("  dump from %0.6f ms, %0.3f ms after enable", $realtime / 1.0e6,
                 ($realtime - enable_time) / 1.0e6);
        #(span * 1.0e9 + CLK_NS);
        $dumpflush;
        expect_true(outputs === held, "outputs moved after ready");
        expect_true(clk_on === 1'b1, "clk stopped");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    task automatic run_own_case();
        if (case_name == "quiet_after_ready") quiet_after_ready_case();
        else fail({"unknown case ", case_name});
    endtask

    initial begin
        start_case();
        run_case();
        finish_case();
    end

endmodule

`undef CAL_LOGIC
