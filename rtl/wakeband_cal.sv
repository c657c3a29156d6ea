// ----------------------------------------------------------------------------
// wakeband_cal.sv   Calibration logic of the wakeband filter
// ----------------------------------------------------------------------------

// The d_cosim shim reports a SPICE step backed up by more than one tick as
// a time reversal, and ngspice backs up by tens of picoseconds at output
// events, so the precision is 1 ns.
`timescale 1ns / 1ns

module wakeband_cal #(
    parameter logic [5:0]  RESET_CODE      = 6'd26,
    parameter int unsigned TARGET          = 130,
    parameter int unsigned TARGET_FINE     = 261,
    parameter int unsigned PERIODS         = 8,
    parameter int unsigned PERIODS_FINE    = 16,
    parameter int unsigned FINE_BITS       = 2,
    parameter int unsigned RST_CYCLES      = 32,
    parameter int unsigned CLAMP_CYCLES    = 8,
    parameter int unsigned KICK_CYCLES     = 2,
    parameter int unsigned START_EDGES     = 3,
    parameter int unsigned SETTLE_EDGES    = 1,
    parameter int unsigned WATCHDOG_CYCLES = 255
) (
    input  logic       clk,        // 32.768 kHz reference
    input  logic       enable,     // low resets everything
    input  logic       calibrate,  // rising edge starts a search
    input  logic       comp,       // comparator, asynchronous
    output logic [5:0] code,       // DAC trim code
    output logic       rst,        // floating-bulk reset
    output logic       clamp,      // hold of the oscillator reference
    output logic       osc,        // oscillator mode
    output logic       kick,       // start kick
    output logic       comp_en,    // comparator enable
    output logic       ready       // code found and held
);

    // ------------------------------------------------------------------------
    // Sizes
    // ------------------------------------------------------------------------

    // The reset synchroniser takes two of the RST_CYCLES cycles.
    localparam int unsigned SYNC_STAGES = 2;
    localparam int unsigned RST_SKIP    = (RST_CYCLES > SYNC_STAGES) ? SYNC_STAGES : 0;

    function automatic int unsigned max2(input int unsigned a, input int unsigned b);
        return (a > b) ? a : b;
    endfunction

    // Phase timer and edge watchdog
    localparam int unsigned TIMER_MAX = max2(max2(RST_CYCLES, CLAMP_CYCLES),
                                             max2(KICK_CYCLES, WATCHDOG_CYCLES));
    localparam int unsigned TW = $clog2(TIMER_MAX + 1);

    // Start, settle and measure edges
    localparam int unsigned EDGE_MAX = max2(max2(START_EDGES, SETTLE_EDGES),
                                            max2(PERIODS, PERIODS_FINE));
    localparam int unsigned EW = $clog2(EDGE_MAX + 1);

    // The watchdog ends a search before any period passes WATCHDOG_CYCLES,
    // so the period counter needs no saturation.
    localparam int unsigned PW = $clog2(max2(PERIODS, PERIODS_FINE) * WATCHDOG_CYCLES + 1);

    localparam logic [TW-1:0] T_RST_LAST    = TW'(RST_CYCLES - 1);
    localparam logic [TW-1:0] T_RST_FIRST   = TW'(RST_SKIP);
    localparam logic [TW-1:0] T_CLAMP_LAST  = TW'(CLAMP_CYCLES - 1);
    localparam logic [TW-1:0] T_KICK_LAST   = TW'(KICK_CYCLES - 1);
    localparam logic [TW-1:0] T_WDOG_LAST   = TW'(WATCHDOG_CYCLES - 1);
    localparam logic [EW-1:0] E_START_LAST  = EW'(START_EDGES - 1);
    localparam logic [EW-1:0] E_SETTLE_LAST = EW'(SETTLE_EDGES - 1);
    localparam logic [EW-1:0] E_MEAS_LAST   = EW'(PERIODS - 1);
    localparam logic [EW-1:0] E_FINE_LAST   = EW'(PERIODS_FINE - 1);
    localparam logic [5:0]    FINE_MASK     = 6'((1 << FINE_BITS) - 1);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        S_RST    = 3'd0,  // bulks reset, reference held
        S_CLAMP  = 3'd1,  // reference held
        S_MODE   = 3'd2,  // reference released
        S_KICK   = 3'd3,  // oscillator mode, kick
        S_START  = 3'd4,  // wait for the oscillation
        S_SETTLE = 3'd5,  // trial bit set, skip edges
        S_MEAS   = 3'd6,  // count clk over the periods
        S_IDLE   = 3'd7   // code held, clock stopped
    } state_t;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic          gclk;
    logic          fclk;
    logic          hold_n;
    logic          gate_sync;
    logic          gate_open;
    logic [1:0]    rst_sync;
    logic          srst_n;
    logic          run;
    logic          found;
    logic          cal_req;
    logic          cal_clr;
    logic [1:0]    cal_sync;
    logic [2:0]    comp_sync;
    logic          comp_rise;

    // Binary encoding kept on purpose: three flops instead of eight.
    (* fsm_encoding = "none" *)
    state_t        state;
    logic [TW-1:0] timer;
    logic [EW-1:0] edges;
    logic [PW-1:0] period;
    logic [5:0]    trial;
    logic          retried;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // clk reaches only the AND gate and the NOR that clocks the enable flops
    // on its falling edge. Once the gate is shut both outputs sit low, so no
    // node behind the clk pin moves.
    sg13g2_nor3_1 u_hold (.Y(hold_n), .A(gate_open), .B(run), .C(cal_req));
    sg13g2_nor2_1 u_fclk (.Y(fclk), .A(clk), .B(hold_n));
    sg13g2_and2_1 u_gclk (.X(gclk), .A(clk), .B(gate_open));

    // A wake-up just before a rising clk edge can cut the first flop's clock
    // short. The second flop samples it half a period later, so only a
    // settled level reaches the AND gate, and always while clk is low.
    always_ff @(posedge fclk) begin
        gate_sync <= run | cal_req;
        gate_open <= gate_sync;
    end

    // ready rises on the same falling edge that shuts the gate, so nothing
    // in the logic is clocked after it.
    always_ff @(posedge fclk or negedge srst_n) begin
        if (!srst_n) ready <= 1'b0;
        else         ready <= found & ~gate_sync;
    end

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge enable) begin
        if (!enable) rst_sync <= 2'b00;
        else         rst_sync <= {rst_sync[0], 1'b1};
    end

    assign srst_n = rst_sync[1];

    // ------------------------------------------------------------------------
    // Calibrate capture
    // ------------------------------------------------------------------------

    // Held clear in reset and while a search runs, so an edge during a
    // search, or a level already high as enable rises, starts nothing.
    assign cal_clr = run | ~srst_n;

    always_ff @(posedge calibrate or posedge cal_clr) begin
        if (cal_clr) cal_req <= 1'b0;
        else         cal_req <= 1'b1;
    end

    always_ff @(posedge gclk or negedge srst_n) begin
        if (!srst_n) cal_sync <= 2'b00;
        else         cal_sync <= {cal_sync[0], cal_req};
    end

    // ------------------------------------------------------------------------
    // Comparator edge detector
    // ------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge srst_n) begin
        if (!srst_n) comp_sync <= 3'b000;
        else         comp_sync <= {comp_sync[1:0], comp};
    end

    assign comp_rise = comp_sync[1] & ~comp_sync[2];

    // ------------------------------------------------------------------------
    // Bit decision
    // ------------------------------------------------------------------------

    logic       fine;
    logic       last_edge;
    logic       too_slow;
    logic [5:0] code_decided;

    assign fine         = |(trial & FINE_MASK);
    assign last_edge    = (edges == (fine ? E_FINE_LAST : E_MEAS_LAST));
    assign too_slow     = 32'(period) > (fine ? TARGET_FINE : TARGET);
    assign code_decided = too_slow ? code : (code & ~trial);

    // ------------------------------------------------------------------------
    // Sequencer and search
    // ------------------------------------------------------------------------

    // run resets high, so the clock gate opens while the logic is in reset.
    always_ff @(posedge gclk or negedge srst_n) begin
        if (!srst_n) begin
            state   <= S_RST;
            timer   <= T_RST_FIRST;
            edges   <= '0;
            period  <= '0;
            trial   <= '0;
            retried <= 1'b0;
            run     <= 1'b1;
            found   <= 1'b0;
            code    <= RESET_CODE;
            rst     <= 1'b1;
            clamp   <= 1'b1;
            osc     <= 1'b0;
            kick    <= 1'b0;
            comp_en <= 1'b0;
        end else begin
            case (state)

                S_RST: begin
                    if (timer == T_RST_LAST) begin
                        rst   <= 1'b0;
                        timer <= '0;
                        state <= S_CLAMP;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_CLAMP: begin
                    if (timer == T_CLAMP_LAST) begin
                        clamp <= 1'b0;
                        timer <= '0;
                        state <= S_MODE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_MODE: begin
                    osc     <= 1'b1;
                    comp_en <= 1'b1;
                    state   <= S_KICK;
                end

                // Entered with kick low from the mode change, so the kick
                // comes one edge after oscillator mode. A retry enters with
                // kick already high.
                S_KICK: begin
                    if (!kick) begin
                        kick <= 1'b1;
                    end else if (timer == T_KICK_LAST) begin
                        kick  <= 1'b0;
                        timer <= '0;
                        edges <= '0;
                        state <= S_START;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_START: begin
                    if (comp_rise) begin
                        timer <= '0;
                        if (edges == E_START_LAST) begin
                            // oscillation found, try bit 5
                            code  <= 6'b100000;
                            trial <= 6'b100000;
                            edges <= '0;
                            state <= S_SETTLE;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end else if (timer == T_WDOG_LAST) begin
                        timer <= '0;
                        if (!retried) begin
                            // no oscillation, kick once more
                            retried <= 1'b1;
                            kick    <= 1'b1;
                            state   <= S_KICK;
                        end else begin
                            // still none, give up
                            code    <= RESET_CODE;
                            osc     <= 1'b0;
                            comp_en <= 1'b0;
                            run     <= 1'b0;
                            state   <= S_IDLE;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_SETTLE: begin
                    if (comp_rise) begin
                        timer <= '0;
                        if (edges == E_SETTLE_LAST) begin
                            // this edge opens the count
                            period <= PW'(1);
                            edges  <= '0;
                            state  <= S_MEAS;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end else if (timer == T_WDOG_LAST) begin
                        timer   <= '0;
                        code    <= RESET_CODE;
                        osc     <= 1'b0;
                        comp_en <= 1'b0;
                        run     <= 1'b0;
                        state   <= S_IDLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                S_MEAS: begin
                    if (comp_rise) begin
                        timer <= '0;
                        if (last_edge) begin
                            // decide this bit, try the next
                            code  <= code_decided | (trial >> 1);
                            trial <= trial >> 1;
                            edges <= '0;
                            if (trial[0]) begin
                                osc     <= 1'b0;
                                comp_en <= 1'b0;
                                found   <= 1'b1;
                                run     <= 1'b0;
                                state   <= S_IDLE;
                            end else begin
                                state <= S_SETTLE;
                            end
                        end else begin
                            edges  <= edges + 1'b1;
                            period <= period + 1'b1;
                        end
                    end else if (timer == T_WDOG_LAST) begin
                        timer   <= '0;
                        trial   <= '0;
                        code    <= RESET_CODE;
                        osc     <= 1'b0;
                        comp_en <= 1'b0;
                        run     <= 1'b0;
                        state   <= S_IDLE;
                    end else begin
                        timer  <= timer + 1'b1;
                        period <= period + 1'b1;
                    end
                end

                // Every register but the synchronisers holds here. A new
                // search skips the bulk reset and the clamp but keeps the
                // order of oscillator mode and kick.
                S_IDLE: begin
                    if (cal_sync[1]) begin
                        run     <= 1'b1;
                        found   <= 1'b0;
                        retried <= 1'b0;
                        osc     <= 1'b1;
                        comp_en <= 1'b1;
                        timer   <= '0;
                        state   <= S_KICK;
                    end
                end

            endcase
        end
    end

endmodule
