// ----------------------------------------------------------------------------
// wakeband_model.sv   Real-number model of the wakeband filter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module wakeband_model #(
    parameter int unsigned TARGET      = 134,
    parameter int unsigned TARGET_FINE = 269,
    parameter real         STEP_NS     = 1000.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        vin,
    input  real        iref,       // drawn out of the pin, amperes
    input  logic       clk,
    input  logic       enable,
    input  logic       calibrate,
    output real        bp,
    output real        lp,
    output logic [5:0] code,
    output logic       ready
);

    // ------------------------------------------------------------------------
    // Parameters of one corner
    // ------------------------------------------------------------------------

    // Every figure comes from the file that the model bench writes at its
    // corner, named by +wakeband_params=FILE. Names and units are those of
    // the file.
    string corner;
    real   iref_measured;           // A, iref of the block runs
    real   vcm;                     // V, mid-supply reference
    real   iset_a_base;             // A, DAC output a at code 0
    real   iset_b_base;             // A, DAC output b at code 0
    real   iset_a_bit [6];          // A, DAC output a, each bit alone
    real   iset_b_bit [6];          // A, DAC output b, each bit alone
    real   k_b;                     // rad/s/A, input weight b G_A / (C1 Iset_A)
    real   k_c;                     // rad/s/A, loss weight c G_A / (C1 Iset_A)
    real   k_a;                     // rad/s/A, feedback weight a G_A / (C1 Iset_A)
    real   k_e;                     // rad/s/A, weight e G_B / (C2 Iset_B)
    real   inversion;               // 1/A, inversion coefficient per ampere of Iset
    real   offset;                  // oscillator frequency over filter centre, less 1
    real   start_s;                 // s, kick to the first comparator rise
    real   amplitude;               // V, oscillation peak on bp

    localparam real PI = 3.14159265358979;

    localparam int NAMES = 24;
    function automatic string parameter_name(input int index);
        case (index)
             0: return "iref_measured";
             1: return "vcm";
             2: return "iset_a_base";
             3: return "iset_b_base";
             4: return "iset_a_bit0";
             5: return "iset_a_bit1";
             6: return "iset_a_bit2";
             7: return "iset_a_bit3";
             8: return "iset_a_bit4";
             9: return "iset_a_bit5";
            10: return "iset_b_bit0";
            11: return "iset_b_bit1";
            12: return "iset_b_bit2";
            13: return "iset_b_bit3";
            14: return "iset_b_bit4";
            15: return "iset_b_bit5";
            16: return "k_b";
            17: return "k_c";
            18: return "k_a";
            19: return "k_e";
            20: return "offset";
            21: return "start_s";
            22: return "amplitude";
            23: return "inversion";
            default: return "";
        endcase
    endfunction

    task automatic load_parameters;
        string  path;
        string  name;
        string  text;
        real    value;
        integer file;
        integer fields;
        integer index;
        logic   seen [NAMES];
        real    values [NAMES];

        if (!$value$plusargs("wakeband_params=%s", path))
            $fatal(1, "wakeband_model: no +wakeband_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wakeband_model: cannot open %s", path);

        foreach (seen[n]) seen[n] = 1'b0;
        while (!$feof(file)) begin
            text = "";
            void'($fgets(text, file));
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n") continue;
            fields = $sscanf(text, "%s %f", name, value);
            if (name == "corner") begin
                void'($sscanf(text, "%s %s", name, corner));
                continue;
            end
            if (fields != 2)
                $fatal(1, "wakeband_model: unreadable line in %s: %s", path, text);
            index = -1;
            for (int n = 0; n < NAMES; n++)
                if (name == parameter_name(n)) index = n;
            if (index < 0)
                $fatal(1, "wakeband_model: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "wakeband_model: %s given twice in %s", name, path);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        foreach (seen[n])
            if (!seen[n]) $fatal(1, "wakeband_model: %s missing from %s", parameter_name(n), path);
        iref_measured  = values[0];
        vcm            = values[1];
        iset_a_base    = values[2];
        iset_b_base    = values[3];
        for (int k = 0; k < 6; k++) begin
            iset_a_bit[k] = values[4 + k];
            iset_b_bit[k] = values[10 + k];
        end
        k_b            = values[16];
        k_c            = values[17];
        k_a            = values[18];
        k_e            = values[19];
        offset         = values[20];
        start_s        = values[21];
        amplitude      = values[22];
        inversion      = values[23];

        if (iref_measured <= 0.0 || k_a <= 0.0 || k_e <= 0.0 || k_c <= 0.0 || start_s <= 0.0
                || inversion < 0.0)
            $fatal(1, "wakeband_model: a parameter in %s is not positive", path);
    endtask

    initial load_parameters();

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------

    // Iset = Iu (64 + code) with the measured bit currents, scaled by iref
    // as the bias mirrors scale it.
    function automatic real iset_a(input logic [5:0] trim, input real reference);
        real sum = iset_a_base;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trim[bit_index]) sum += iset_a_bit[bit_index];
        return sum * reference / iref_measured;
    endfunction

    function automatic real iset_b(input logic [5:0] trim, input real reference);
        real sum = iset_b_base;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trim[bit_index]) sum += iset_b_bit[bit_index];
        return sum * reference / iref_measured;
    endfunction

    // ------------------------------------------------------------------------
    // Transconductance and centre frequency
    // ------------------------------------------------------------------------

    // Gm = k Iset in weak inversion, less by 2 / (1 + sqrt(1 + 4 IC)) as
    // the inversion coefficient IC grows with Iset
    function automatic real gm_current(input real iset);
        return iset * 2.0 / (1.0 + $sqrt(1.0 + 4.0 * iset * inversion));
    endfunction

    // w0 = sqrt(a e G_A G_B / (C1 C2)), at the reference current of the
    // block runs unless a chip drives iref otherwise
    function automatic real centre_hz(input logic [5:0] trim, input real reference);
        return $sqrt(k_a * gm_current(iset_a(trim, reference))
                   * k_e * gm_current(iset_b(trim, reference))) / (2.0 * PI);
    endfunction

    function automatic real oscillator_hz(input logic [5:0] trim, input real reference);
        return centre_hz(trim, reference) * (1.0 + offset);
    endfunction

    // ------------------------------------------------------------------------
    // Calibration logic
    // ------------------------------------------------------------------------

    logic comp;
    logic rst;
    logic clamp;
    logic osc;
    logic kick;
    logic comp_en;

    wakeband_cal #(
        .TARGET      (TARGET),
        .TARGET_FINE (TARGET_FINE)
    ) u_cal (
        .clk       (clk),
        .enable    (enable),
        .calibrate (calibrate),
        .comp      (comp),
        .code      (code),
        .rst       (rst),
        .clamp     (clamp),
        .osc       (osc),
        .kick      (kick),
        .comp_en   (comp_en),
        .ready     (ready)
    );

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    // The oscillation starts start_s after a kick in oscillator mode, and
    // a force of dead to 1 keeps it from starting. The phase is in cycles.
    logic    dead     = 1'b0;
    logic    running  = 1'b0;
    realtime start_at = 0;
    real     phase    = 0.0;
    logic    level    = 1'b0;

    always @(posedge kick)
        if (osc === 1'b1 && dead !== 1'b1 && running !== 1'b1) begin
            start_at = $realtime + start_s * 1e9;
            running  = 1'b1;
            phase    = -1e-12;
            level    = 1'b0;
        end

    always @(negedge osc or negedge enable) begin
        running = 1'b0;
        level   = 1'b0;
    end

    // An edge scheduled within the last step can land after a stop, so the
    // output is gated by running as well.
    assign comp = (comp_en === 1'b1 && running === 1'b1) ? level : 1'b0;

    // ------------------------------------------------------------------------
    // Filter and oscillator steps
    // ------------------------------------------------------------------------

    // C1 dX1/dt = G_A (b vin - c X1 - a X2) and C2 dX2/dt = G_B e X1, with
    // voltages from vcm, G_A / C1 and G_B / C2 proportional to the Gm
    // current of each TA. Each step is one fourth-order Runge-Kutta step
    // with vin held.
    real x1 = 0.0;
    real x2 = 0.0;

    function automatic real dx1(input real u, input real v1, input real v2, input real ia);
        return ia * (k_b * u - k_c * v1 - k_a * v2);
    endfunction

    function automatic real dx2(input real v1, input real ib);
        return ib * k_e * v1;
    endfunction

    always begin : steps
        real dt;
        real u;
        real ia;
        real ib;
        real a1, a2, a3, a4;
        real b1, b2, b3, b4;
        real cycles;
        real crossing;

        #(STEP_NS);
        dt = STEP_NS * 1e-9;
        ia = gm_current(iset_a(code, iref));
        ib = gm_current(iset_b(code, iref));

        if (enable !== 1'b1) begin
            x1 = 0.0;
            x2 = 0.0;
            bp = vss;
            lp = vss;
        end else if (rst === 1'b1) begin
            // bulks held at their reset values
            x1 = 0.0;
            x2 = 0.0;
            bp = vcm;
            lp = vcm;
        end else if (osc === 1'b1) begin
            if (running === 1'b1 && $realtime >= start_at) begin
                // comparator edges at the exact crossing within the step
                cycles = oscillator_hz(code, iref) * dt;
                for (real half = $floor(2.0 * phase) + 1.0; half <= 2.0 * (phase + cycles); half += 1.0) begin
                    crossing = (half / 2.0 - phase) / cycles * STEP_NS;
                    if (half - 2.0 * $floor(half / 2.0) == 0.0) level <= #(crossing) 1'b1;
                    else                                        level <= #(crossing) 1'b0;
                end
                phase = phase + cycles;
                phase = phase - $floor(phase);
                x1 = amplitude * $sin(2.0 * PI * phase);
                x2 = -amplitude * $cos(2.0 * PI * phase);
            end
            bp = vcm + x1;
            lp = vcm + x2;
        end else begin
            u  = vin - vcm;
            a1 = dx1(u, x1, x2, ia);                       b1 = dx2(x1, ib);
            a2 = dx1(u, x1 + a1 * dt / 2, x2 + b1 * dt / 2, ia); b2 = dx2(x1 + a1 * dt / 2, ib);
            a3 = dx1(u, x1 + a2 * dt / 2, x2 + b2 * dt / 2, ia); b3 = dx2(x1 + a2 * dt / 2, ib);
            a4 = dx1(u, x1 + a3 * dt, x2 + b3 * dt, ia);         b4 = dx2(x1 + a3 * dt, ib);
            x1 = x1 + dt * (a1 + 2 * a2 + 2 * a3 + a4) / 6;
            x2 = x2 + dt * (b1 + 2 * b2 + 2 * b3 + b4) / 6;
            bp = vcm + x1;
            lp = vcm + x2;
        end
    end

endmodule
