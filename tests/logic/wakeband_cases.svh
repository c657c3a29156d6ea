// ----------------------------------------------------------------------------
// wakeband_cases.svh   Checks and cases of the logic testbenches
// ----------------------------------------------------------------------------

    localparam real         CLK_HZ       = 32768.0;
    localparam real         CLK_NS       = 1.0e9 / CLK_HZ;
    localparam int unsigned PERIODS      = 8;
    localparam int unsigned PERIODS_FINE = 16;
    localparam int unsigned FINE_BITS    = 2;
    localparam logic [5:0]  RESET_CODE   = 6'd26;

    // Oscillator frequency at code 26 in the typical case, half a DAC step
    // below the frequency the fine target stands for
    localparam real         CENTRE_HZ    = PERIODS_FINE * CLK_HZ / TARGET_FINE / (1.0 + 1.0 / 180.0);
    localparam int          CENTRE_CODE  = 26;

    // Entry sequence, in clk edges after enable rises
    localparam int RST_END    = 32;
    localparam int CLAMP_END  = 40;
    localparam int MODE_EDGE  = 41;
    localparam int KICK_START = 42;
    localparam int KICK_END   = 44;
    localparam int WATCHDOG   = 255;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic       clk       = 1'bx;
    logic       clk_on    = 1'b0;
    logic       enable    = 1'bx;
    logic       calibrate = 1'bx;
    logic [5:0] code;
    logic       rst, clamp, osc, kick, comp_en, ready;

    always begin
        #(CLK_NS / 2.0);
        if (clk_on) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    string case_name;
    int    errors = 0;

    task automatic fail(input string message);
        errors++;
        $display("  error at %0.3f ms: %s", $realtime / 1.0e6, message);
    endtask

    task automatic expect_true(input bit condition, input string message);
        if (!condition) fail(message);
    endtask

    // Outputs must stay known once enable has been low.
    logic        watch_unknown = 1'b0;
    logic [11:0] outputs;
    assign outputs = {code, rst, clamp, osc, kick, comp_en, ready};

    always @(outputs) begin
        if (watch_unknown && $isunknown(outputs))
            fail($sformatf("unknown output %b", outputs));
    end

    // Phase edges, sampled just after each clk edge
    int cycle      = 0;
    int rst_fall   = -1;
    int clamp_fall = -1;
    int en_rise    = -1;
    int osc_rises[$];
    int kick_rises[$];
    int kick_falls[$];
    int ready_rises = 0;
    logic last_rst, last_clamp, last_osc, last_kick, last_en;

    realtime enable_time = 0;

    always @(posedge enable) begin
        enable_time = $realtime;
        cycle      = 0;
        rst_fall   = -1;
        clamp_fall = -1;
        en_rise    = -1;
        osc_rises.delete();
        kick_rises.delete();
        kick_falls.delete();
    end

    always @(posedge clk) begin
        #1;
        if (enable === 1'b1) begin
            cycle++;
            if (last_rst   === 1'b1 && rst   === 1'b0) rst_fall   = cycle;
            if (last_clamp === 1'b1 && clamp === 1'b0) clamp_fall = cycle;
            if (last_en    === 1'b0 && comp_en === 1'b1 && en_rise < 0) en_rise = cycle;
            if (last_osc   === 1'b0 && osc   === 1'b1) osc_rises.push_back(cycle);
            if (last_kick  === 1'b0 && kick  === 1'b1) kick_rises.push_back(cycle);
            if (last_kick  === 1'b1 && kick  === 1'b0) kick_falls.push_back(cycle);
        end
        {last_rst, last_clamp, last_osc, last_kick, last_en} = {rst, clamp, osc, kick, comp_en};
    end

    always @(posedge ready) ready_rises++;

    int gated_edges  = 0;
    int enable_edges = 0;
    always @(posedge `CAL_LOGIC.gclk) gated_edges++;
    always @(posedge `CAL_LOGIC.fclk) enable_edges++;

    // Every gated clock pulse, high or low, must be as long as the clk half
    // period it comes from.
    realtime gclk_changed = 0;
    logic    gclk_last    = 1'bx;
    always @(`CAL_LOGIC.gclk) begin
        if (watch_unknown && (gclk_last === 1'b0 || gclk_last === 1'b1)
                && (`CAL_LOGIC.gclk === 1'b0 || `CAL_LOGIC.gclk === 1'b1)
                && $realtime - gclk_changed < CLK_NS / 2.0 - 1.0)
            fail($sformatf("gated clock %s pulse of %0.3f ns",
                           gclk_last ? "high" : "low", $realtime - gclk_changed));
        gclk_changed = $realtime;
        gclk_last    = `CAL_LOGIC.gclk;
    end

    // ------------------------------------------------------------------------
    // Search arithmetic
    // ------------------------------------------------------------------------

    function automatic int periods_for(input int bit_index);
        return (bit_index < FINE_BITS) ? PERIODS_FINE : PERIODS;
    endfunction

    function automatic int target_for(input int bit_index);
        return (bit_index < FINE_BITS) ? TARGET_FINE : TARGET;
    endfunction

    // clk cycles over a number of oscillator periods at a code
    function automatic real count_at(input int code_value, input int periods);
        return periods * CLK_HZ / oscillator_at(code_value);
    endfunction

    // A count over x clk periods reads floor(x) or floor(x) + 1 with the
    // phase, so a bit is cleared at every phase for x <= target and kept for
    // x >= target + 1. This is the set of codes the search can end on.
    function automatic logic [63:0] possible_codes();
        logic [63:0] prefixes;
        logic [63:0] next;
        int          trial_code;
        real         count;
        prefixes = 64'd1;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            next = '0;
            for (int prefix = 0; prefix < 64; prefix++) begin
                if (prefixes[prefix]) begin
                    trial_code = prefix | (1 << bit_index);
                    count = count_at(trial_code, periods_for(bit_index));
                    if (count > target_for(bit_index))     next[trial_code] = 1'b1;
                    if (count < target_for(bit_index) + 1) next[prefix]     = 1'b1;
                end
            end
            prefixes = next;
        end
        return prefixes;
    endfunction

    function automatic string code_list(input logic [63:0] codes);
        string text = "";
        for (int index = 0; index < 64; index++)
            if (codes[index]) text = {text, (text == "") ? "" : " ", $sformatf("%0d", index)};
        return text;
    endfunction

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic start_case();
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("FAIL no case given (+case=NAME)");
            $finish;
        end
        $display("case %s, TARGET %0d, TARGET_FINE %0d", case_name, TARGET, TARGET_FINE);
    endtask

    task automatic power_up(input logic calibrate_level);
        calibrate = calibrate_level;
        clk       = 1'b0;
        clk_on    = 1'b1;
        #1 enable = 1'b0;
        #1 watch_unknown = 1'b1;
        #(5 * CLK_NS + 1234.5);
        enable = 1'b1;
    endtask

    task automatic wait_ready(input real limit_ms, output bit seen);
        fork : wait_for
            begin
                wait (ready === 1'b1);
                seen = 1'b1;
            end
            begin
                #(limit_ms * 1.0e6);
                seen = 1'b0;
            end
        join_any
        disable wait_for;
    endtask

    task automatic pulse_calibrate(input real width_ns);
        calibrate = 1'b1;
        #(width_ns);
        calibrate = 1'b0;
    endtask

    task automatic check_phases();
        expect_true(rst_fall == RST_END,
                    $sformatf("rst fell at edge %0d, not %0d", rst_fall, RST_END));
        expect_true(clamp_fall == CLAMP_END,
                    $sformatf("clamp fell at edge %0d, not %0d", clamp_fall, CLAMP_END));
        expect_true(osc_rises.size() > 0 && osc_rises[0] == MODE_EDGE,
                    $sformatf("osc did not rise at edge %0d", MODE_EDGE));
        expect_true(en_rise == MODE_EDGE,
                    $sformatf("comp_en rose at edge %0d, not %0d", en_rise, MODE_EDGE));
        expect_true(kick_rises.size() > 0 && kick_rises[0] == KICK_START,
                    $sformatf("kick did not rise at edge %0d", KICK_START));
        expect_true(kick_falls.size() > 0 && kick_falls[0] == KICK_END,
                    $sformatf("kick did not fall at edge %0d", KICK_END));
    endtask

    // The gate shuts on the falling edge that raises ready, so nothing may
    // be clocked from then on. After a failed search it shuts within two
    // cycles.
    task automatic check_idle(input logic ready_level, input logic [5:0] held_code);
        int gated_before;
        int enable_before;
        logic [11:0] held;
        expect_true(ready === ready_level, $sformatf("ready is %b", ready));
        expect_true(code === held_code, $sformatf("code %0d, expected %0d", code, held_code));
        expect_true({rst, clamp, osc, kick, comp_en} === 5'b00000,
                    $sformatf("rst clamp osc kick comp_en = %b",
                              {rst, clamp, osc, kick, comp_en}));
        if (!ready_level) #(2 * CLK_NS);
        #1;
        gated_before  = gated_edges;
        enable_before = enable_edges;
        held = outputs;
        #(10.0e6);
        expect_true(gated_edges == gated_before,
                    $sformatf("%0d gated clock edges while idle", gated_edges - gated_before));
        expect_true(enable_edges == enable_before,
                    $sformatf("%0d enable flop clock edges while idle",
                              enable_edges - enable_before));
        expect_true(outputs === held, "outputs moved while idle");
    endtask

    task automatic check_search();
        logic [63:0] codes;
        int          found;
        codes = possible_codes();
        found = code;
        $display("  code %0d%s, possible codes %s", found, frequency_note(found), code_list(codes));
        expect_true(codes[found], "code found is not one the search rule allows");
    endtask

    task automatic finish_case();
        if (errors == 0) $display("PASS %s", case_name);
        else             $display("FAIL %s (%0d errors)", case_name, errors);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic search_case(input real factor);
        set_frequency(factor);
        single_search();
    endtask

    task automatic single_search();
        bit seen;
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready within 80 ms");
        $display("  ready %0.3f ms after enable", ($realtime - enable_time) / 1.0e6);
        check_phases();
        expect_true(kick_rises.size() == 1, $sformatf("%0d kicks", kick_rises.size()));
        check_search();
        check_idle(1'b1, code);
        expect_true(ready_rises == 1, $sformatf("ready rose %0d times", ready_rises));
    endtask

    // Puts the count over the periods of one bit, at its trial code, a tenth
    // of a count outside the band where the clock phase decides the bit. The
    // bits above must come out as in the trial code, and no code the rule
    // allows may differ in them or in the bit itself.
    task automatic threshold_case(input int trial_code, input int bit_index, input bit kept);
        bit          seen;
        logic [63:0] codes;
        int          upper;
        real         count;
        count = target_for(bit_index) + (kept ? 1.1 : -0.1);
        set_count(trial_code, periods_for(bit_index), count);
        upper = (trial_code >> bit_index) & ~(kept ? 0 : 1);
        codes = possible_codes();
        for (int index = 0; index < 64; index++)
            if (codes[index] && (index >> bit_index) != upper)
                fail($sformatf("case set up wrongly, possible codes %s", code_list(codes)));
        $display("  bit %0d at code %0d counts %0.2f over %0d periods, target %0d%s",
                 bit_index, trial_code, count_at(trial_code, periods_for(bit_index)),
                 periods_for(bit_index), target_for(bit_index), scale_note());
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready within 80 ms");
        check_search();
        expect_true((code >> bit_index) == upper,
                    $sformatf("code %0d, bits %0d and up should read %0d", code, bit_index, upper));
    endtask

    task automatic recalibrate_case();
        bit seen;
        logic [5:0] first;
        set_frequency(1.0);
        expect_true($countones(possible_codes()) == 1, "more than one code possible");
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready from the first search");
        first = code;
        #(2.0e6);
        fork
            pulse_calibrate(100.0e3);
            begin
                #(5 * CLK_NS);
                expect_true(ready === 1'b0, "ready still high after calibrate");
                expect_true(osc === 1'b1 && comp_en === 1'b1, "oscillator mode not entered");
            end
        join
        wait_ready(80.0, seen);
        expect_true(seen, "no ready from the second search");
        expect_true(kick_rises.size() == 2 && osc_rises.size() == 2,
                    $sformatf("%0d kicks, %0d oscillator mode entries",
                              kick_rises.size(), osc_rises.size()));
        if (kick_rises.size() == 2 && osc_rises.size() == 2 && kick_falls.size() == 2) begin
            $display("  oscillator mode at edge %0d, kick at edges %0d to %0d",
                     osc_rises[1], kick_rises[1], kick_falls[1]);
            expect_true(kick_rises[1] == osc_rises[1] + 1,
                        "kick not one edge after oscillator mode");
            expect_true(kick_falls[1] == kick_rises[1] + 2, "kick not two cycles long");
        end
        expect_true(rst_fall == RST_END && clamp_fall == CLAMP_END,
                    "bulk reset or clamp repeated");
        expect_true(code === first,
                    $sformatf("second search found %0d, first %0d", code, first));
        check_search();
        check_idle(1'b1, first);
    endtask

    // A calibrate edge at each of 16 phases of clk, some a nanosecond from
    // an edge, must wake the gate without a short pulse. A fast oscillator
    // keeps each search short.
    task automatic wake_phases_case();
        bit  seen;
        real phases[16] = '{1.0, CLK_NS / 8, CLK_NS / 4, 3 * CLK_NS / 8,
                            CLK_NS / 2 - 1.0, CLK_NS / 2 - 0.001, CLK_NS / 2 + 0.001,
                            CLK_NS / 2 + 1.0, 5 * CLK_NS / 8, 3 * CLK_NS / 4,
                            7 * CLK_NS / 8, CLK_NS - 1.0, CLK_NS - 0.001, 0.001,
                            CLK_NS / 3, 2 * CLK_NS / 3};
        set_centre_code_hz(5000.0);
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready from the first search");
        if (CHECK_EVERY_SEARCH) check_search();
        foreach (phases[index]) begin
            calibrate = 1'b0;
            @(posedge clk);
            #(phases[index]);
            calibrate = 1'b1;
            #(2.5 * CLK_NS);
            expect_true(ready === 1'b0, $sformatf("ready high 2.5 cycles after calibrate at %0.3f ns",
                                                  phases[index]));
            wait_ready(80.0, seen);
            expect_true(seen, $sformatf("no ready after calibrate at %0.3f ns", phases[index]));
            if (CHECK_EVERY_SEARCH) check_search();
            #1;
        end
        $display("  %0d wakes, %0d gated clock edges", 16, gated_edges);
        check_idle(1'b1, code);
        expect_true(ready_rises == 17, $sformatf("ready rose %0d times", ready_rises));
    endtask

    task automatic pulse_during_search_case();
        bit seen;
        set_frequency(1.0);
        power_up(1'b0);
        #(20.0e6);
        expect_true(osc === 1'b1 && ready === 1'b0, "search not running at 20 ms");
        pulse_calibrate(100.0e3);
        #(3.0e6);
        pulse_calibrate(10.0);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready");
        expect_true(kick_rises.size() == 1, $sformatf("%0d kicks", kick_rises.size()));
        check_phases();
        check_search();
        check_idle(1'b1, code);
        expect_true(ready_rises == 1, $sformatf("ready rose %0d times", ready_rises));
    endtask

    task automatic calibrate_level_case(input logic level);
        bit seen;
        set_frequency(1.0);
        power_up(level);
        wait_ready(80.0, seen);
        expect_true(seen, "no ready");
        check_phases();
        check_search();
        check_idle(1'b1, code);
        expect_true(kick_rises.size() == 1, $sformatf("%0d kicks", kick_rises.size()));

        // A later rising edge still starts a search.
        calibrate = 1'b0;
        #(1.0e6);
        calibrate = 1'b1;
        #(5 * CLK_NS);
        expect_true(ready === 1'b0 && osc === 1'b1, "a later calibrate edge started nothing");
        wait_ready(80.0, seen);
        expect_true(seen, "no ready after the later calibrate edge");
        if (CHECK_EVERY_SEARCH) check_search();
    endtask

    task automatic clock_stuck_case(input logic level);
        set_frequency(1.0);
        calibrate = 1'b0;
        clk       = level;
        clk_on    = 1'b0;
        #1 enable = 1'b0;
        #1 watch_unknown = 1'b1;
        #(100.0e3);
        enable = 1'b1;
        #(1.0e6);
        pulse_calibrate(100.0e3);
        #(50.0e6);
        expect_true(!$isunknown(outputs), "unknown output");
        expect_true(ready === 1'b0, "ready high without a clock");
        expect_true({rst, clamp, osc, kick, comp_en} === 5'b11000,
                    $sformatf("rst clamp osc kick comp_en = %b", {rst, clamp, osc, kick, comp_en}));
        expect_true(code === RESET_CODE, $sformatf("code %0d", code));
    endtask

    task automatic clock_stops_case();
        set_frequency(1.0);
        power_up(1'b0);
        #(20.0e6);
        @(posedge clk);
        #1 clk_on = 1'b0;
        expect_true(osc === 1'b1, "search not running when the clock stopped");
        #(50.0e6);
        expect_true(!$isunknown(outputs), "unknown output");
        expect_true(ready === 1'b0, "ready high without a clock");
    endtask

    task automatic dead_oscillator_case();
        bit seen;
        set_frequency(1.0);
        stop_oscillator();
        power_up(1'b0);
        wait_ready(80.0, seen);
        expect_true(!seen, "ready rose with no oscillation");
        expect_true(kick_rises.size() == 2, $sformatf("%0d kicks", kick_rises.size()));
        if (kick_rises.size() == 2 && kick_falls.size() == 2) begin
            $display("  kicks at edges %0d to %0d and %0d to %0d",
                     kick_rises[0], kick_falls[0], kick_rises[1], kick_falls[1]);
            expect_true(kick_rises[1] == KICK_END + WATCHDOG,
                        "second kick not one watchdog after the first");
            expect_true(kick_falls[1] - kick_rises[1] == 2, "second kick not two cycles long");
        end
        check_phases();
        check_idle(1'b0, RESET_CODE);
    endtask

    task automatic enable_low_case();
        bit seen;
        set_frequency(1.0);
        power_up(1'b0);
        #(25.0e6);
        expect_true(osc === 1'b1, "search not running at 25 ms");

        // Inputs undriven while enable falls
        calibrate = 1'bx;
        enable    = 1'b0;
        #1;
        expect_true(!$isunknown(outputs), "unknown output after enable fell");
        expect_true({code, rst, clamp, osc, kick, comp_en, ready} ===
                    {RESET_CODE, 6'b110000},
                    $sformatf("outputs %b after enable fell", outputs));
        #(5.0e6);
        expect_true({code, rst, clamp, osc, kick, comp_en, ready} ===
                    {RESET_CODE, 6'b110000}, "outputs moved while enable was low");

        // Every rise of enable starts a whole search again.
        calibrate = 1'b0;
        enable    = 1'b1;
        wait_ready(80.0, seen);
        expect_true(seen, "no ready after enable rose again");
        check_phases();
        if (CHECK_EVERY_SEARCH) check_search();

        // From idle, enable low wakes the gate and a rise starts the
        // sequence on time.
        #(1.0e6);
        enable = 1'b0;
        #1;
        expect_true({code, rst, clamp, osc, kick, comp_en, ready} ===
                    {RESET_CODE, 6'b110000}, "outputs not reset from idle");
        #(3 * CLK_NS);
        enable = 1'b1;
        wait_ready(80.0, seen);
        expect_true(seen, "no ready after enable rose from idle");
        check_phases();
        if (CHECK_EVERY_SEARCH) check_search();
    endtask

    task automatic enable_low_at_start_case();
        clk_on = 1'b0;
        #1 enable = 1'b0;
        #1;
        expect_true(!$isunknown(outputs), $sformatf("outputs %b with only enable driven", outputs));
        watch_unknown = 1'b1;
        clk    = 1'b0;
        clk_on = 1'b1;
        #(1.0e6);
        expect_true({code, rst, clamp, osc, kick, comp_en, ready} ===
                    {RESET_CODE, 6'b110000}, $sformatf("outputs %b", outputs));
    endtask

    // A name not listed here goes to the testbench's own run_own_case.
    task automatic run_case();
        if (case_name == "search_typical") search_case(1.00);
        else if (case_name == "search_17pct_slow") search_case(0.83);
        else if (case_name == "search_17pct_fast") search_case(1.17);
        else if (case_name == "search_20pct_slow") search_case(0.80);
        else if (case_name == "search_20pct_fast") search_case(1.20);
        else if (case_name == "search_below_range") search_case(0.65);
        else if (case_name == "search_above_range") search_case(1.45);
        else if (case_name == "threshold_coarse_kept") threshold_case(28, 2, 1'b1);
        else if (case_name == "threshold_coarse_cleared") threshold_case(28, 2, 1'b0);
        else if (case_name == "threshold_fine_kept") threshold_case(27, 0, 1'b1);
        else if (case_name == "threshold_fine_cleared") threshold_case(27, 0, 1'b0);
        else if (case_name == "recalibrate") recalibrate_case();
        else if (case_name == "wake_phases") wake_phases_case();
        else if (case_name == "calibrate_during_search") pulse_during_search_case();
        else if (case_name == "calibrate_high_at_enable") calibrate_level_case(1'b1);
        else if (case_name == "calibrate_low_at_enable") calibrate_level_case(1'b0);
        else if (case_name == "clock_stuck_low") clock_stuck_case(1'b0);
        else if (case_name == "clock_stuck_high") clock_stuck_case(1'b1);
        else if (case_name == "clock_stops") clock_stops_case();
        else if (case_name == "dead_oscillator") dead_oscillator_case();
        else if (case_name == "enable_low") enable_low_case();
        else if (case_name == "enable_low_at_start") enable_low_at_start_case();
        else run_own_case();
    endtask
