# Wakeband filter

The wakeband filter is a self-calibrating 2 kHz band-pass channel with a Q of 2 for the baseband of a nanowatt wake-up receiver, in IHP SG13G2. It runs from 0.65 V to 0.75 V over 0 C to 70 C on under 2 uW. Two multiple-input DDTAs with bulk-driven sg13_hv_pmos inputs form a two-integrator biquad. The same two amplifiers close into a quadrature oscillator at the filter's own centre, and a successive-approximation search counts the 32.768 kHz clock over eight or sixteen oscillator periods to set a 6-bit current DAC. The filter then returns to filter mode, holds the code with its clock stopped and asserts ready.

This is the second cut. One MI-DDTA is drawn with its input capacitor array and its oscillator-mode pair, passes the kit's DRC and LVS, and every filter bench simulates it extracted from that layout. The other blocks are schematics with estimated wire loads. A real-number SystemVerilog model of the channel carries the calibration search at every corner from block runs of the transistors, the calibration logic has a self-checking bench around that model, goes through the kit's stock OpenROAD flow and runs routed on the kit's cells in ngspice at every corner, and planted faults (two circuit slips, one logic slip and, with the drawn DDTA, one layout slip) are each caught by a bench or a check. Every row of the specification and every project row is met at the four sign-off corners and under its mismatch samples. What is still open stands in signoff/pending. The datasheet is doc/datasheet.md.

## 1 Block diagram

The diagram below shows the blocks of cells/wakeband.spice and the signals between them. In oscillator mode the mode network moves DDA A's input to vcm, and a saturating negative conductance (-G) inside DDTA A, on only in that mode, sits on X1 with the loss, so every damping term of the oscillator is on X1 and the oscillator runs at the filter's own centre. -G compares X1 with a reference that clamp ties to X1 and then holds at X1's DC. No switch touches X1 or X2.

```
                 +--------------------------------------- core ---------------------------------------+
                 |             -G (oscillator mode only; reference held at X1's DC by clamp)          |
                 |              |                                                                     |
  vin ---------->| mode --> DDTA A --x1--+--> DDTA B --+--lp----------------------------------------->|--> lp
                 |  ^  ^     ^  ^        |            +--bp------------------------------------------>|--> bp
                 |  |  |     |  +--lp----+------------+        comparator (bp) --comp--+              |
                 |  |  |   seta          setb                                          |              |
  iref <---------| bias (vcm, vcmf, vb, ida, idb, icmp, iu) --> DAC (Iu x (64 + code)) |              |
                 +--^--^----------------------------------------^----------------------+--------------+
                    |  | rst clamp osc kick comp_en             | code[5:0]            |
  clk ---------->+--+--+----------------------------------------+----------------------v--------------+
  enable ------->|                      wakeband_cal (SystemVerilog, kit cells)                       |--> ready
  calibrate ---->|                                                                                    |--> code[5:0]
                 +------------------------------------------------------------------------------------+
```

The entry sequence of every calibration is: bulk release (rst falls, 32 clk periods after enable), hold of -G's reference (clamp falls, 8 periods later), oscillator mode (osc rises) and a kick on X2. The logic, the osc bench and the channel bench follow the same sequence.

## 2 Results

The table below is the results table of the datasheet (section 4), written by tools/datasheet_table.tcl from signoff's spec/table.md of the run named just above it, at the four corners with fixed-seed mismatch samples at tt. signoff marks a row "on the schematic" whenever any cell of its bench is a schematic, and the Source column says what was simulated.

<!-- results table: begin -->
<!-- written by tools/datasheet_table.tcl, do not edit -->

From `signoff run signoff/wakeband.toml` on 2026-12-25 (folder build/signoff/wakeband).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Centre frequency after calibration, extracted DDTA, code from the model's search | at least 1920, at most 2080 | 2015 | Hz | ff_hot_low | 1997 | 2015 | met on the schematic | extracted DDTA, other cells schematic, code of the model's search |
| Centre frequency after calibration under mismatch | at least 1920, at most 2080 | 1983.4 | Hz | tt sample 6 | 1983.4 | 2013.2 | met on the schematic | extracted DDTA, other cells schematic, code of the model's search |
| Centre frequency before trim, at the reset code (reported) | no limit | 1980.5 | Hz | tt | 1747.3 | 2204.3 | measured on the schematic (stretch) | extracted DDTA, other cells schematic |
| Model against transistors on centre frequency, worst of every code | at most 2 | 0.838 | % | ff_hot_low | 0.014 | 0.838 | met on the schematic | model against extracted DDTA |
| Calibration done after enable, model | at most 40 | 39.531 | ms | tt | 37.822 | 39.531 | met on the schematic (stretch) | model |
| Band-pass gain at centre | at least -1.5, at most 1.5 | 0.68085 | dB | tt | -0.046166 | 0.68085 | met on the schematic | extracted DDTA, other cells schematic |
| Band-pass gain at centre under mismatch | at least -1.5, at most 1.5 | 0.72768 | dB | tt sample 8 | 0.6635 | 0.72768 | met on the schematic | extracted DDTA, other cells schematic |
| Band-pass output noise, 200 Hz to 20 kHz, from .noise | at most 150 | 136.6 | uV | ff_hot_low | 105.31 | 136.6 | met on the schematic | extracted DDTA, other cells schematic |
| THD of the band-pass output, 200 mVpp input at 2 kHz | at most 1 | 0.66753 | % | ss_cold | 0.42324 | 0.66753 | met on the schematic | extracted DDTA, other cells schematic |
| THD under mismatch | at most 1 | 0.53063 | % | tt sample 3 | 0.41733 | 0.53063 | met on the schematic | extracted DDTA, other cells schematic |
| Dynamic range, 1%-THD input over integrated noise, typical | at least 55 | 60.046 | dB | tt | 60.046 | 60.046 | met on the schematic (stretch) | extracted DDTA, other cells schematic |
| Supply power in filter mode, logic included | at most 2 | 1.8732 | uW | tt | 1.8732 | 1.8732 | met on the schematic | extracted DDTA, other cells schematic, logic as kit cells |
| Oscillator reaches 90% of its final amplitude after enable | at most 20 | 4.3089 | periods | ff_hot | 4.2656 | 4.3089 | met on the schematic | extracted DDTA, other cells schematic |
| Oscillator start-up under mismatch | at most 20 | 5.2423 | periods | tt sample 3 | 3.2913 | 5.2423 | met on the schematic | extracted DDTA, other cells schematic |
| 2 kHz burst through the self-calibrated channel, typical | at least -1.5, at most 1.5 | 0.50194 | dB | tt | 0.50194 | 0.50194 | met on the schematic | extracted DDTA, other cells schematic, logic RTL |
| 2 kHz burst through the self-calibrated channel | at least -1.5, at most 1.5 | 0.50194 | dB | tt | -0.22224 | 0.50194 | met on the schematic | extracted DDTA, other cells schematic, logic RTL |
| Phase margin of the DDA follower loop | at least 45 | 65.693 | deg | tt | 65.693 | 72.217 | met | extracted DDTA |
| Phase margin of the DDA follower loop under mismatch | at least 45 | 65.133 | deg | tt sample 9 | 65.133 | 66.154 | met | extracted DDTA |
| Supply ramp to every floating bulk and output within 5 mV of its operating point | at most 5 | 0.80656 | ms | ss_cold | 0.54105 | 0.80656 | met on the schematic | extracted DDTA, other cells schematic |
| Calibration logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | model, with the logic RTL |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | model, with the logic RTL |
| Worst setup or hold slack, slow Liberty, 5% derate | at least 0 | 0.2741 | ns | tt | 0.2741 | 0.2741 | met | routed logic, kit Liberty |
| Worst setup or hold slack, fast Liberty, 5% derate | at least 0 | 0.1156 | ns | tt | 0.1156 | 0.1156 | met | routed logic, kit Liberty |
| Routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed logic, kit Liberty |
| Mode gate on-resistance at mid-supply, worst gate | at most 1000000 | 1.4356e+05 | Ohm | ss_cold | 21446 | 1.4356e+05 | met on the schematic | schematic |
| Mode gate off-resistance, worst gate | at least 3.5e+08 | 6.9024e+09 | Ohm | ff_hot | 6.9024e+09 | 4.855e+11 | met on the schematic | schematic |
| Centre frequency at the code the transistor channel picked | at least 1920, at most 2080 | 1966 | Hz | ss_cold | 1966 | 1984.5 | met on the schematic | extracted DDTA, other cells schematic, logic RTL |
| Oscillator-to-filter frequency offset, from its design value | at least -1, at most 1 | -0.33959 | % | ff_hot_low | -0.33959 | 0.12617 | met on the schematic | extracted DDTA, other cells schematic |
| Oscillator-to-filter frequency offset under mismatch, from its design value | at least -1, at most 1 | 0.68994 | % | tt sample 6 | -0.08861 | 0.68994 | met on the schematic | extracted DDTA, other cells schematic |
| AC centre at the trim against the centre read from the released state | at least -0.3, at most 0.3 | 0.049123 | % | ff_hot_low | -0.029371 | 0.049123 | met on the schematic | extracted DDTA, other cells schematic |
| Oscillator swing inside the compliance of X1, X2 and bp, least margin | at least 100 | 106.86 | mV | ff_hot_low | 106.86 | 167.2 | met on the schematic | extracted DDTA, other cells schematic |
| Centre at 0 C and 70 C with the code found at 27 C held, worst | at least 1920, at most 2080 | 1964.1 | Hz | tt | 1964.1 | 1982 | met on the schematic | extracted DDTA, other cells schematic |
| Centre at 0.65 V and 0.75 V with the code found at the corner's supply held, worst | at least 1920, at most 2080 | 1978.8 | Hz | tt | 1978.8 | 2010.5 | met on the schematic | extracted DDTA, other cells schematic |
| Routed logic on kit cells, outputs off their reset level 20 us after enable falls | at most 0 | 0 | outputs | tt | 0 | 0 | met | routed logic as kit cells |
| Routed logic on kit cells, outputs and gated clocks between 10% and 90% of the supply at four sample times | at most 0 | 0 | samples | tt | 0 | 0 | met | routed logic as kit cells |
| Routed logic on kit cells, gclk and fclk edges with the gate shut and with clk stopped | at most 0 | 0 | edges | tt | 0 | 0 | met | routed logic as kit cells |
| Routed logic on kit cells, data less clock arrival at the capture flop, worst of the five shortest register paths | at least 0 | 0.4108 | ns | ff_hot | 0.4108 | 2.9482 | met | routed logic as kit cells |
| Routed logic on kit cells, capture flops that took the new data on its launching edge | at most 0 | 0 | edges | tt | 0 | 0 | met | routed logic as kit cells |
| Routed logic on kit cells, gate_open change after the clk fall at the clock AND gate | at least 0 | 1.1065 | ns | ff_hot | 1.1065 | 7.8947 | met | routed logic as kit cells |
| Hold margin of the routed logic's shortest register paths under mismatch | at least 0 | 0.7916 | ns | tt sample 6 | 0.7916 | 0.9184 | met | routed logic as kit cells |
| Hold captures of the routed logic under mismatch | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met | routed logic as kit cells |
| Outputs of the routed logic off their reset level under mismatch | at most 0 | 0 | outputs | tt sample 1 | 0 | 0 | met | routed logic as kit cells |
| gclk and fclk edges of the routed logic with the gate shut or clk stopped, under mismatch | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met | routed logic as kit cells |

<!-- results table: end -->

Two design targets of the architecture are missed while their rows are met: the noise target of 120 uV at ff_hot (125.3 uV) and ff_hot_low (136.6 uV), and the power target of 1.7 uW (1.873 uW at tt), in the run of the table, extracted DDTA and schematic cells. Both stand in signoff/pending. The DDTA alone is signed off by `signoff run signoff/ddta.toml` (DRC, LVS, extraction and its stability row); see the drawn DDTA note.

In the same run the channel bench at typical, with the extracted DDTA and the RTL co-simulated, reaches ready 39.52 ms after enable with code 27, passes the 2 kHz burst at +0.50 dB, and puts the centre at 1974.8 Hz at that code. The plot below was drawn by tools/plot_channel.gp from that bench's data at typical (spec/channel/tt of the same run). `make channel` runs the same bench on its own and redraws it.

![Calibration and burst at typical](doc/channel_burst.png)

The drawn DDTA (874 um by 301 um) is shown below, from `make layout-picture`.

![Drawn DDTA](doc/ddta_layout.png)

## 3 Use

The main job runs the whole channel at typical, with the logic co-simulated in Icarus, from enable through the calibration to a 2 kHz burst, and plots the burst into doc/channel_burst.png:

    make channel

The tests run the tcltest cases of the measurement scripts, the model bench, the logic bench, the flow's report reading and the datasheet generators, the Icarus cases of the calibration logic and its co-simulation and gate-level smoke decks, and the project's own rule check of the drawn DDTA. This is the test command that CI calls:

    make test

The real-number model's search, the logic's bench around the model and the logic's stock OpenROAD flow are built and run by

    make model
    make logic-bench
    make flow

The layout of the DDTA is drawn into build/layout/ddta.gds from the kit's parameterised cells, checked, and pictured by

    make layout
    make layout-check
    make layout-picture

The sign-off of every row, and of the drawn DDTA alone, is

    signoff run signoff/wakeband.toml
    signoff run signoff/ddta.toml

After a sign-off run the datasheet's curves and its results table, which is also the table of section 2, are redrawn from that run by

    make datasheet-plots
    tclsh tools/datasheet_table.tcl --run build/signoff/wakeband --config signoff/wakeband.toml \
        --date YYYY-MM-DD --into doc/datasheet.md --into README.md

`make crossings` runs each block's shortest bench at seven crossings of the specification's ranges, and the whole search at the slow, hot, low-supply crossing and under mismatch at ss_cold, outside CI (crossing corners note). `make comparator-mismatch` runs the comparator's block bench under the kit's mismatch with 24 fixed seeds (block notes, section 3.4). CI runs .ci/run, which builds the logic, the model, the flow and the layout, runs `make test` and both sign-off runs, and prints signoff/pending.

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, KLayout with its Python module ($PYTHON_EXE), tclsh with tcllib, GNU make, gnuplot for the plots and their tests, the IHP SG13G2 kit under $PDK_ROOT, and signoff. signoff is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 5 Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Datasheet: pins, operating conditions, every row with its source, calibration timing, curves |
| doc/design_review.rst | Review findings R1 to R23 and C1 to C5, with fixes and covering runs |
| doc/bulk_device.md | Choice of the bulk-driven input device |
| doc/blocks.md | Bias, comparator and DAC |
| doc/mode.md | Mode network |
| doc/dac_mismatch.md | One DAC bit under mismatch, both ways |
| doc/logic.md | Calibration logic, its bench around the model and its kit-cell runs |
| doc/model.md | Real-number model and the model bench |
| doc/flow.md | The logic through the stock OpenROAD flow |
| doc/benches.md | Filter benches, with the released-state comparison, the held centre, the oscillator and the channel |
| doc/layout.md | Drawn DDTA, its sign-off and the own rule check |
| doc/crossings.md | Block benches and the whole search at the crossings of the specification's ranges |
| doc/failures.md | Design failures met, with cause and fix |
| doc/cpu_time.md | CPU time of every bench at every corner, and the whole run |
