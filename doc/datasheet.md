# Wakeband filter datasheet

## 1 Description

The wakeband filter is a self-calibrating band-pass channel for the baseband of a nanowatt wake-up receiver, in IHP SG13G2. Its centre is 2 kHz with a Q of 2 and 0 dB of gain at the centre, on a 0.65 V to 0.75 V supply over 0 C to 70 C, with under 2 uW drawn in filter mode. Two multiple-input DDTAs with bulk-driven pfet inputs and two grounded MIM capacitors form a two-integrator biquad. At every rise of enable, and at a calibrate edge, the same two amplifiers close into a quadrature oscillator at the filter's own centre, and a successive-approximation search counts the 32.768 kHz clock over eight or sixteen oscillator periods to set a 6-bit current DAC. The filter then returns to filter mode, holds the code, stops its clock and asserts ready. From then on nothing switches inside the IP.

The blocks and the signals between them are shown below. In oscillator mode the mode network moves DDA A's input to vcm, and a saturating negative conductance (-G) on X1, on only in that mode, cancels the loss. -G compares X1 with a reference that clamp ties to X1 and then holds at X1's DC. The comparator compares bp with a reference that follows bp's centre through a low-pass of about 2 ms.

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

## 2 Pins

The IP has the pins below. Analog levels are referred to vss.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.65 V to 0.75 V |
| vin | input | envelope-detector signal, DC near mid-supply, 200 mVpp full scale |
| iref | input | reference current proportional to absolute temperature, drawn out of the IP |
| clk | input | 32.768 kHz reference clock |
| enable | input | high powers the channel and starts one search at every rise, low resets the logic and turns every bias off |
| calibrate | input | a rising edge after ready starts a new search, edges during a search are ignored |
| bp | output | band-pass output, buffered |
| lp | output | low-pass output, the X2 integrator node |
| code[5:0] | output | trim code, code[5] is the MSB |
| ready | output | high when a search has found the oscillation and the code is held |

## 3 Operating conditions

Every figure of section 4 holds under the conditions below.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.65 | 0.70 | 0.75 | V |
| Temperature | 0 | 27 | 70 | C |
| iref at 27 C, proportional to absolute temperature | | 100 | | nA |
| clk frequency | | 32.768 | | kHz |
| clk edges (10% to 90%) | | 2 | | us |
| vin source impedance | | | 1 | MOhm |
| Load on bp | | | 1 | pF |
| Load on lp | | | 1 | pF |
| enable low before a search | 46 | | | us |
| Signal on vin from a rise of enable or calibrate until ready, vin held at its DC level | | | 0 | mVpp |

The sign-off corners combine process, supply and temperature as listed below. The resistor, capacitor and HBT corners go with the process, and mismatch samples with fixed seeds are run at tt.

| Corner | Process | vdd | Temperature |
|---|---|---|---|
| tt | typical | 0.70 V | 27 C |
| ss_cold | slow | 0.65 V | 0 C |
| ff_hot | fast | 0.75 V | 70 C |
| ff_hot_low | fast | 0.65 V | 70 C |

## 4 Electrical characteristics

The table below lists every row of the specification and of the project with its limit, its worst figure and the corner where that figure was found, at the four corners and the mismatch samples at tt. It is signoff's spec/table.md of the run named just above it, with a Source column added by tools/datasheet_table.tcl. signoff labels a row "on the schematic" whenever any cell of its bench is simulated from its schematic. The Source column says which parts were transistors from the extracted layout, which were schematics with estimated wire loads, and which figures come from the real-number model. Stretch rows are printed and gate nothing.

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

The noise row is from .noise of the filter in its held state, where nothing switches. Two design targets of the plan are missed while their rows are met. The output noise is 125.3 uV at ff_hot and 136.6 uV at ff_hot_low against a target of 120 uV (limit 150 uV), and the supply power is 1.873 uW at tt against a target of 1.7 uW (limit 2 uW), in the run named in the table, with the DDTA extracted and the other cells as schematics. Both stand in the list of open items.

## 5 Calibration

### 5.1 Sequence

At every rise of enable the logic runs the sequence below. Edges are rising clk edges counted from the rise of enable. The bulks of the bulk-driven pairs are held in reset until rst falls, and the reference of -G is held from X1 once clamp falls.

| clk edge | Time from enable | Event |
|---|---|---|
| 32 | 0.98 ms | rst falls, bulks released |
| 40 | 1.22 ms | clamp falls, -G reference held |
| 41 | 1.25 ms | osc and comp_en rise, oscillator mode |
| 42 | 1.28 ms | kick rises |
| 44 | 1.34 ms | kick falls |

After the kick the logic waits for three comparator edges and then tries each bit from code[5] down. A bit is kept when eight oscillator periods (sixteen for code[1] and code[0]) hold more clk cycles than the target, because the oscillator is then too slow. After code[0] the channel returns to filter mode, the comparator is turned off, the clock gate shuts and ready rises.

### 5.2 Timing

The times from enable to ready are listed below for the model's search and for the transistor channel, which runs the RTL in co-simulation with the transistor core (channel bench). Both come from the run of section 4. The model's figures are the model's, with parameters from block runs of the extracted DDTA and the other cells as schematics, and the channel's are transistor figures of the same netlist.

| Corner | Code, model | Ready, model | Code, channel | Ready, channel | Centre at the channel's code |
|---|---|---|---|---|---|
| tt | 27 | 39.53 ms | 27 | 39.52 ms | 1974.8 Hz |
| ss_cold | 17 | 37.82 ms | 17 | 37.81 ms | 1966.0 Hz |
| ff_hot | 40 | 38.83 ms | 40 | 38.79 ms | 1984.5 Hz |
| ff_hot_low | 22 | 38.68 ms | 21 | 38.72 ms | 1975.0 Hz |

A calibrate edge after ready runs the search again without the bulk reset and the clamp, so it ends about 1.1 ms sooner than a search from enable (Calibration logic, section 3.5, from the cases run on the RTL in Icarus).

### 5.3 Special cases

| Case | Behaviour |
|---|---|
| Oscillator does not start | after 255 clk cycles (7.8 ms) without a comparator edge the kick is repeated, and after a second such wait the search ends with code 26, ready low and the clock stopped |
| Oscillator stops during a search | the same wait of 255 clk cycles ends the search with code 26 and ready low |
| calibrate rising after ready | ready falls 0.5 to 1.5 clk periods later, and a search runs without the bulk reset and the clamp |
| calibrate edges during a search | ignored |
| Signal on vin during a search | can stop the oscillation, and the search then ends with code 26 and ready low: at tt a 2 kHz tone of 200 mVpp on vin did so, and one of 20 mVpp did not (Design failures, section 6.1); no bench of section 4 drives vin during a search |
| enable low | every register but those of the clock gate resets at once, and every bias turns off |

## 6 Typical curves

The curves below are drawn by `make datasheet-plots` (tools/datasheet_plots.tcl) from the data files of the run of section 4, with the DDTA extracted and the other cells as schematics. The band-pass response and the noise density are taken at the code trimmed at each corner.

The response holds from 200 Hz up, but below the band it does not keep falling: a 50 Hz tone on vin reached bp at -21 dB at tt and ss_cold and at -11 dB and -9 dB at ff_hot and ff_hot_low, where the leakage that sets the floating bulks is largest, against -38 dB for a band-pass of Q 2, so slow changes of vin reach bp (the released bench with a 50 Hz tone in place of its three, DDTA extracted and the other cells as schematics, Design failures, section 6.2).

![Band-pass response at the corners](bandpass_corners.png)

![Output noise density at the corners](noise_density.png)

![THD against input amplitude at tt](thd_amplitude.png)

![Oscillator start-up from enable at the corners](osc_startup.png)

![Calibration from enable at tt](calibration_enable.png)

## 7 Layout

The calibration logic is routed by the kit's stock OpenROAD flow with no violation and no negative slack at the slow and fast Liberty, and its routed netlist is simulated on the kit's cells at 0.65 V to 0.75 V at every corner (the rows of section 4 on the routed logic on kit cells), because the kit's Liberty stops at 1.08 V. The flow and the gate-level runs are described in the flow note and the calibration logic note.

The DDTA is drawn from the kit's parameterised cells and is 874.4 um by 301.0 um. It passes the kit's DRC and LVS in `signoff run signoff/ddta.toml`, and every filter figure of section 4 simulates it extracted from that layout. The drawn DDTA note gives its floorplan and checks.

![Drawn DDTA](ddta_layout.png)

## 8 Model

model/wakeband_model.sv is a real-number SystemVerilog model of the IP with the same pins, for chip simulations in Icarus. It holds the calibration logic itself and takes every analog number from a parameter file that the model bench writes at each corner from transistor runs. In the run of section 4 the model's centre agreed with the transistor filter within 0.84% at the picked code and at codes 0, 32 and 63 at every corner, and its search picked the same code as the transistor channel at three corners and one code higher at ff_hot_low. Its equations, parameters and results are given in the real-number model note.

## 9 Open items

Every item not yet met stands in signoff/pending with its reason, and CI prints that list after the sign-off runs. At this release it holds the two design targets of section 4, which are the plan's and not the specification's limits, the whole entry sequence of the logic on kit cells in ngspice, which the solver still stops, the run time of the gate-level bench, and the bias block's start-up at the crossing corner ss_hot_low_wcs (ss, 0.65 V, 70 C, passives at their high corner), 5.54 ms against the startup row's 5 ms. Every row of the specification is met at the four sign-off corners, and at the crossing corners of `make crossings` (Crossing corners) every row but that one.
