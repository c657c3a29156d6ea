# Wakeband filter

The wakeband filter is a self-calibrating 2 kHz band-pass channel with a Q of 2 for the baseband of a nanowatt wake-up receiver, in IHP SG13G2. It runs from 0.65 V to 0.75 V over 0 C to 70 C on under 2 uW. Two multiple-input DDTAs with bulk-driven sg13_hv_pmos inputs form a two-integrator biquad. The same two amplifiers close into a quadrature oscillator at the filter's own centre, and a successive-approximation search counts the 32.768 kHz clock over eight or sixteen oscillator periods to set a 6-bit current DAC. The filter then returns to filter mode, holds the code with its clock stopped and asserts ready.

This is the second cut. One MI-DDTA is drawn with its input capacitor array and its oscillator-mode pair, passes the kit's DRC and LVS, and every filter bench simulates it extracted from that layout. The other blocks are schematics with estimated wire loads. Every transistor row of the specification and every project row is met at the four sign-off corners and under its mismatch samples. The model bench, the logic's flow and the planted circuit and logic faults are still to come, and they stand in signoff/pending with every other open item.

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

The table below is signoff's spec/table.md from the run `signoff run signoff/wakeband.toml` of 2026-12-24 on the sources of this release (folder build/signoff/wakeband), at the four corners with fixed-seed mismatch samples at tt. The CI run of .ci/run on a clean clone of the same day gave the same table, with SIGNOFF PASS for the DDTA and SIGNOFF OPEN for the channel, in 8 min 35 s of wall time on 8 cores (commit 2eee11d). Every bench simulated the DDTA extracted from its layout. signoff marks a row "on the schematic" because the other cells (DAC, mode network, comparator, bias and the kit cells) are schematics with estimated wire loads. Rows marked not measured belong to the model bench, the logic bench and the logic's flow, which are not built yet. They, and every other open item, stand in signoff/pending with their reasons, so the sign-off verdict is SIGNOFF OPEN and not SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after calibration, extracted DDTA, code from the model's search | at least 1920, at most 2080 |  | Hz |  |  |  | not measured |
| Centre frequency after calibration under mismatch | at least 1920, at most 2080 |  | Hz |  |  |  | not measured |
| Centre frequency before trim, at the reset code (reported) | no limit | 1982.6 | Hz | tt | 1749.2 | 2207.6 | measured on the schematic (stretch) |
| Model against transistors on centre frequency, worst of every code | at most 2 |  | % |  |  |  | not measured |
| Calibration done after enable, model | at most 40 |  | ms |  |  |  | not measured (stretch) |
| Band-pass gain at centre | at least -1.5, at most 1.5 | 0.50721 | dB | tt | -0.22407 | 0.50721 | met on the schematic |
| Band-pass gain at centre under mismatch | at least -1.5, at most 1.5 | 0.54253 | dB | tt sample 8 | 0.48593 | 0.54253 | met on the schematic |
| Band-pass output noise, 200 Hz to 20 kHz, from .noise | at most 150 | 135.69 | uV | ff_hot_low | 104.8 | 135.69 | met on the schematic |
| THD of the band-pass output, 200 mVpp input at 2 kHz | at most 1 | 0.63582 | % | ss_cold | 0.41597 | 0.63582 | met on the schematic |
| THD under mismatch | at most 1 | 0.52193 | % | tt sample 3 | 0.41023 | 0.52193 | met on the schematic |
| Dynamic range, 1%-THD input over integrated noise, typical | at least 55 | 60.04 | dB | tt | 60.04 | 60.04 | met on the schematic (stretch) |
| Supply power in filter mode, logic included | at most 2 | 1.8732 | uW | tt | 1.8732 | 1.8732 | met on the schematic |
| Oscillator reaches 90% of its final amplitude after enable | at most 20 | 4.3238 | periods | ff_hot | 4.2737 | 4.3238 | met on the schematic |
| Oscillator start-up under mismatch | at most 20 | 4.2934 | periods | tt sample 5 | 2.4964 | 4.2934 | met on the schematic |
| 2 kHz burst through the self-calibrated channel, typical | at least -1.5, at most 1.5 | 0.34448 | dB | tt | 0.34448 | 0.34448 | met on the schematic |
| 2 kHz burst through the self-calibrated channel | at least -1.5, at most 1.5 | -0.3744 | dB | ff_hot_low | -0.3744 | 0.34448 | met on the schematic |
| Phase margin of the DDA follower loop | at least 45 | 65.693 | deg | tt | 65.693 | 72.217 | met |
| Phase margin of the DDA follower loop under mismatch | at least 45 | 65.133 | deg | tt sample 9 | 65.133 | 66.154 | met |
| Supply ramp to every floating bulk and output within 5 mV of its operating point | at most 5 | 0.78085 | ms | ss_cold | 0.51413 | 0.78085 | met on the schematic |
| Calibration logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack, slow Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack, fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Mode gate on-resistance at mid-supply, worst gate | at most 1000000 | 1.4356e+05 | Ohm | ss_cold | 21446 | 1.4356e+05 | met on the schematic |
| Mode gate off-resistance, worst gate | at least 3.5e+08 | 6.9024e+09 | Ohm | ff_hot | 6.9024e+09 | 4.855e+11 | met on the schematic |
| Centre frequency at the code the transistor channel picked | at least 1920, at most 2080 | 1969.8 | Hz | ss_cold | 1969.8 | 1989.1 | met on the schematic |
| Oscillator-to-filter frequency offset, from its design value | at least -1, at most 1 | 0.37771 | % | ff_hot | -0.3539 | 0.37771 | met on the schematic |
| Oscillator-to-filter frequency offset under mismatch, from its design value | at least -1, at most 1 | 0.62846 | % | tt sample 6 | -0.14887 | 0.62846 | met on the schematic |
| AC centre at the trim against the centre read from the released state | at least -0.3, at most 0.3 | 0.047724 | % | ff_hot_low | -0.036977 | 0.047724 | met on the schematic |
| Oscillator swing inside the compliance of X1, X2 and bp, least margin | at least 100 | 108.37 | mV | ff_hot_low | 108.37 | 167.34 | met on the schematic |
| Centre at 0 C and 70 C with the code found at 27 C held, worst | at least 1920, at most 2080 | 1953 | Hz | ss_cold | 1953 | 1984.1 | met on the schematic |
| Centre at 0.65 V and 0.75 V with the code found at the corner's supply held, worst | at least 1920, at most 2080 | 1976.6 | Hz | ss_cold | 1976.6 | 1989.7 | met on the schematic |

Two design targets of the architecture are missed while their rows are met: the noise target of 120 uV at ff_hot (124 uV) and ff_hot_low (136 uV), and the power target of 1.7 uW (1.873 uW at tt). Both stand in signoff/pending. The DDTA alone is signed off by `signoff run signoff/ddta.toml` (DRC, LVS, extraction and its stability row), with SIGNOFF PASS in the run of the same day; see the drawn DDTA note.

In the same run the channel bench at typical, with the extracted DDTA, reaches ready 39.0 ms after enable with code 27, passes the 2 kHz burst at +0.34 dB, and puts the centre at 1978 Hz at that code. The plot below is from `make channel` of 2026-12-24, the same bench at typical with the extracted DDTA.

![Calibration and burst at typical](doc/channel_burst.png)

The drawn DDTA (874 um by 301 um) is shown below, from `make layout-picture`.

![Drawn DDTA](doc/ddta_layout.png)

## 3 Use

The main job runs the whole channel at typical, with the logic co-simulated in Icarus, from enable through the calibration to a 2 kHz burst, and plots the burst into doc/channel_burst.png:

    make channel

The tests run the tcltest cases of the measurement scripts, the Icarus cases of the calibration logic and its co-simulation and gate-level smoke decks, and the project's own rule check of the drawn DDTA:

    make test

The layout of the DDTA is drawn into build/layout/ddta.gds from the kit's parameterised cells, checked, and pictured by

    make layout
    make layout-check
    make layout-picture

The sign-off of every row, and of the drawn DDTA alone, is

    signoff run signoff/wakeband.toml
    signoff run signoff/ddta.toml

`make crossings` runs each block's shortest bench at six crossings of the specification's ranges, outside CI (crossing corners note). CI runs .ci/run, which builds the logic and the layout, runs `make test` and both sign-off runs, and prints signoff/pending.

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout with its Python module ($PYTHON_EXE), tclsh with tcllib, GNU make, gnuplot for the main job's plot, the IHP SG13G2 kit under $PDK_ROOT, and signoff. signoff is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings R1 to R22 and C1 to C5, with fixes and covering runs |
| doc/bulk_device.md | Choice of the bulk-driven input device |
| doc/blocks.md | Bias, comparator and DAC |
| doc/mode.md | Mode network |
| doc/dac_mismatch.md | One DAC bit under mismatch, both ways |
| doc/logic.md | Calibration logic |
| doc/benches.md | Filter benches, with the released-state comparison, the held centre, the oscillator and the channel |
| doc/layout.md | Drawn DDTA, its sign-off and the own rule check |
| doc/crossings.md | Block benches at the crossings of the specification's ranges |
| doc/failures.md | Design failures met, with cause and fix |
| doc/cpu_time.md | CPU time of every bench at every corner, and the whole run |
