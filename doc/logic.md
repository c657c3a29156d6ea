# Calibration logic

## 1 Design

The calibration logic tunes the filter's centre frequency at start-up. It closes the two DDTAs into an oscillator that runs at the filter's own centre, counts cycles of the 32.768 kHz reference clock over eight oscillator periods for the four upper bits and over sixteen for the two lowest, and sets the 6-bit DAC code by successive approximation from the MSB. It then returns the channel to filter mode, holds the code, stops its own clock and asserts ready. Once ready is high no node of the logic behind the clk pin switches.

Figures in this note come from the runs named beside them: Icarus on the RTL and on the synthesised netlist, Yosys synthesis, ngspice with the RTL co-simulated in d_cosim, and ngspice on the kit-cell schematic netlist. None is from a layout.

The logic is the synthesisable module `wakeband_cal` in rtl/wakeband_cal.sv. Its registers run on a gated clock made by a plain AND gate (sg13g2_and2_1) from the clk pin and an enable flop. The enable flops run on the falling clk edge, through a NOR of clk that is itself shut whenever the gate is shut, so that a stopped logic leaves clk driving nothing but two gate inputs held low. A rising edge of calibrate is captured by a flop clocked by calibrate itself, outside the gated domain, and that flop wakes the gate. enable low resets every register but the enable flops at once, and the release is synchronised to the gated clock by two flops. Every output is a flop with a defined reset value.

The module's parameters are listed below. TARGET and TARGET_FINE come from mk/logic.mk (section 3.3), and the others keep their defaults.

| Parameter | Value | Meaning |
|---|---|---|
| RESET_CODE | 26 | code held in reset and after a failed search |
| TARGET | 134 | 8-period count above which an upper bit is kept |
| TARGET_FINE | 269 | 16-period count above which a lower bit is kept |
| PERIODS | 8 | oscillator periods counted for bits 5 to 2 |
| PERIODS_FINE | 16 | oscillator periods counted for bits 1 and 0 |
| FINE_BITS | 2 | lower bits counted over PERIODS_FINE |
| RST_CYCLES | 32 | clk edges from enable to the release of rst |
| CLAMP_CYCLES | 8 | clk edges from the release of rst to the fall of clamp |
| KICK_CYCLES | 2 | length of the kick in clk cycles |
| START_EDGES | 3 | comparator rising edges that show the oscillation has started |
| SETTLE_EDGES | 1 | comparator rising edges after a trial bit is set, the last of which opens the count |
| WATCHDOG_CYCLES | 255 | clk cycles without a comparator edge that end a wait |

## 2 Ports

The cell netlist and the co-simulation have the ports below, in order. Logic levels swing between vss and vdd.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32.768 kHz reference clock |
| enable | input | low resets the logic, every rise starts one search |
| calibrate | input | a rising edge after ready starts a new search |
| comp | input | comparator output, asynchronous to clk |
| code0 to code5 | output | DAC trim code, code5 is the MSB |
| rst | output | floating-bulk reset of the DDTAs |
| clamp | output | high ties the oscillator reference lr of DDTA A to X1, low holds it |
| osc | output | oscillator mode |
| kick | output | start step on X2 |
| comp_en | output | comparator enable |
| ready | output | high when a search has found the oscillation and the code is held |
| vdd, vss | supply | 0.65 V to 0.75 V |

The registers are listed below with their clocks and reset values. The 59 flip-flops of the netlist are these bits.

| Register | Bits | Clock | Reset | Function |
|---|---|---|---|---|
| gate_sync, gate_open | 1, 1 | fclk (falling clk) | none | enable of the AND gate, two stages |
| ready | 1 | fclk | 0 | output |
| rst_sync | 2 | gclk | 0 on enable low | reset synchroniser, rst_sync[1] is srst_n |
| cal_req | 1 | calibrate | 0 while a search runs or in reset | calibrate capture |
| cal_sync | 2 | gclk | 0 | calibrate synchroniser |
| comp_sync | 3 | gclk | 0 | comparator synchroniser and edge detector |
| state | 3 | gclk | S_RST | sequencer |
| timer, edges, period | 8, 5, 12 | gclk | 2, 0, 0 | phase timer and watchdog, edge count, clk count |
| trial, retried, run, found | 6, 1, 1, 1 | gclk | 0, 0, 1, 0 | search bookkeeping |
| code, rst, clamp, osc, kick, comp_en | 6, 1, 1, 1, 1, 1 | gclk | 26, 1, 1, 0, 0, 0 | outputs |

## 3 Operation

### 3.1 Entry sequence

At every rise of enable the logic runs the sequence in the next table, which the analog benches follow as well. Edges are rising clk edges counted from the rise of enable, the first being edge 1. Two of the 32 reset cycles are spent in the reset synchroniser.

| Edge | Time from enable | Event |
|---|---|---|
| 32 | 0.98 ms | rst falls (bulk release) |
| 40 | 1.22 ms | clamp falls (reference hold) |
| 41 | 1.25 ms | osc and comp_en rise (oscillator mode) |
| 42 | 1.28 ms | kick rises |
| 44 | 1.34 ms | kick falls |

From the idle state the gate opens at most 1.5 clk periods after enable falls, so enable must stay low for at least 46 us for the sequence to start at edge 1. After a shorter low it starts up to two edges later.

### 3.2 Search

After the kick the logic waits for three comparator rising edges, then sets code 32. For each trial bit the count opens at the first comparator rising edge after the bit is set and closes eight periods later for bits 5 to 2, sixteen for bits 1 and 0. The bit is kept when the count is above TARGET or TARGET_FINE, because the oscillation is then too slow, and the next bit is set. After the LSB the logic leaves oscillator mode, turns the comparator off and shuts the clock gate, and ready rises on the falling clk edge that shuts it.

The search times and codes below come from the Icarus search cases, with the oscillator model at the stated scale of the frequency that puts code 26 at the centre (1938.3 Hz at code 26, the oscillator's frequency when the filter sits at 2000 Hz). RTL and netlist gave the same figures (make test-logic).

| Case | Scale | Ready after enable | Code | Codes the rule allows |
|---|---|---|---|---|
| search_typical | 1.00 | 39.00 ms | 26 | 26 |
| search_17pct_slow | 0.83 | 39.61 ms | 44 | 44, 45 |
| search_17pct_fast | 1.17 | 37.72 ms | 13 | 13 |
| search_20pct_slow | 0.80 | 39.43 ms | 49 | 48, 49 |
| search_20pct_fast | 1.20 | 37.47 ms | 11 | 11 |
| search_below_range | 0.65 | 45.65 ms | 63 | 63 |
| search_above_range | 1.45 | 33.69 ms | 0 | 0 |

With START_EDGES at 4 search_typical ended 0.5 ms later (Icarus, with the targets of an earlier offset), so 3 was kept. The kick gives the oscillator tens of millivolts at once, and the third edge comes two full periods after the first.

### 3.3 Targets

The targets are derived in mk/logic.mk from one make variable, OSC_OFFSET_PCT, the design value of the oscillator-to-filter offset in percent. It is -3.15, the middle of the offsets that the osc bench measured at the four corners on the extracted DDTA (osc, sign-off run of the README). A count of N oscillator periods reads the whole or the next whole number of clk cycles with equal chance, so a bit flips where the exact count is TARGET + 1/2, and the targets are rounded from

```
f_t         = 2000 Hz * (1 + OSC_OFFSET_PCT / 100) * (1 + 1/180)
TARGET      = round(8 * 32768 / f_t - 1/2)
TARGET_FINE = round(16 * 32768 / f_t - 1/2)
```

The factor 1 + 1/180 is half the DAC step at the typical code, so the code found, whose frequency lies in [f_t / (1 + s), f_t) for a DAC step s, is centred on the filter. At OSC_OFFSET_PCT = -3.15 f_t is 1947.8 Hz, TARGET is 134 and TARGET_FINE is 269. One count of the 16-period count is 0.37% of frequency. mk/logic.mk writes the targets to build/logic/target.inc for the decks, with the offset itself as offset_design_pct for the osc bench, and a value that is not a number stops make.

A count over x clk periods reads floor(x) or floor(x) + 1 depending on the phase of the window. A bit is therefore cleared at every phase for x ≤ TARGET and kept at every phase for x ≥ TARGET + 1, and between these the phase decides. The threshold cases put x a tenth of a count outside each bound at the trial code of bit 2 (8 periods) and of bit 0 (16 periods). The results are listed below (Icarus, RTL and netlist alike).

| Case | Bit, trial code | Count | Code | Oscillator at the code |
|---|---|---|---|---|
| threshold_coarse_kept | 2, 28 | 135.10 | 28 | 1940.4 Hz |
| threshold_coarse_cleared | 2, 28 | 133.90 | 27 | 1936.5 Hz |
| threshold_fine_kept | 0, 27 | 270.10 | 27 | 1941.1 Hz |
| threshold_fine_cleared | 0, 27 | 268.90 | 26 | 1928.3 Hz |

The two fine cases lie 0.6 of an 8-period count apart, which an 8-period count cannot tell apart at every phase. Averaged over the phase, the fine decision is taken at 16 · 32768 / 269.5 = 1945.4 Hz, 0.12% below f_t, which is the rounding of TARGET_FINE.

### 3.4 Clock gate

The gated clock is gclk = clk AND gate_open. gate_open is the second of two flops clocked by fclk = NOR(clk, hold_n), where hold_n = NOR(gate_open, run, cal_req), so fclk rises with every falling clk edge while the gate is open, a search runs or a calibrate edge is pending, and stays low otherwise. The first flop samples run OR cal_req. All three gates are instanced in the RTL as kit cells (sg13g2_and2_1, sg13g2_nor2_1, sg13g2_nor3_1), so that synthesis keeps them as they are.

gate_open changes only just after a falling clk edge, while clk is low, so the AND gate passes whole clk pulses or none. A calibrate edge just before a rising clk edge can cut the first flop's clock short and leave it undecided, and the second flop samples it half a period later, when it has settled. When the last bit is decided run falls, gate_sync falls at the next falling edge, and gate_open falls one falling edge later, together with the rise of ready. hold_n then rises and ends the last fclk pulse. gclk has one more pulse in the idle state before that, which changes nothing. enable does not reset the enable flops, so that enable falling never cuts a gclk pulse short. The reset sets run, which opens the gate within two falling edges when the logic was idle.

### 3.5 Recalibration

A rising edge of calibrate in the idle state wakes the gate. ready falls on the falling clk edge that opens the gate, 0.5 to 1.5 clk periods after the calibrate edge, and the logic enters oscillator mode at the third gated edge, 3 to 4 clk periods after the calibrate edge. The kick follows one edge later, for two cycles, and the search runs as in section 3.2 without the bulk reset and the clamp. ready stays low until that search ends. In cosim_smoke oscillator mode came 3.44 clk periods after the calibrate edge and the kick one period after it.

### 3.6 Watchdog and a dead oscillator

Every wait for a comparator edge ends after 255 clk cycles (7.8 ms) without one. In the start state the first time-out repeats the kick at once, for two cycles. A second time-out, or a time-out while a bit is settled or measured, ends the search with code 26, oscillator mode and the comparator off, ready low and the clock gate shut. An oscillator that never starts gets exactly two kicks, at edges 42 to 44 and 299 to 301 (Icarus case dead_oscillator).

## 4 Verification

The self-checking Icarus testbench tests/logic/wakeband_cal_tb.sv runs the RTL and, with the define GATES, the synthesised netlist with the kit's Verilog cell models. A behavioural oscillator (tests/logic/osc_model.sv) answers the kick with a square wave whose frequency follows Iset = Iu (64 + code). For every search the testbench works out the set of codes the search rule allows at every window phase (section 3.3) and fails unless the code found is one of them. Every case runs on its own in `make test-logic` and fails on any unknown output once enable has been low, and on any gated clock pulse, high or low, shorter than the clk half period it comes from. The behaviours and the cases that show them are listed below.

| Behaviour | Cases |
|---|---|
| Entry sequence at edges 32, 40, 41, 42 and 44, one kick | every search case |
| Search rule over the estimated spread, and at both ends of the trim range | search_typical, search_17pct_slow, search_17pct_fast, search_20pct_slow, search_20pct_fast, search_below_range, search_above_range |
| A period within a tenth of a count of each bound, for an 8-period and a 16-period bit | threshold_coarse_kept, threshold_coarse_cleared, threshold_fine_kept, threshold_fine_cleared |
| No gated clock edge, no enable flop clock edge and no output change for 10 ms after ready | every case that reaches ready |
| A calibrate edge after ready starts a new search, oscillator mode one edge before the kick, ready low until it ends | recalibrate, calibrate_low_at_enable |
| A calibrate edge at 16 phases of clk, some 1 ps or 1 ns from an edge, wakes the gate with whole pulses | wake_phases |
| Calibrate edges during a search are ignored and cleared | calibrate_during_search |
| Every rise of enable starts one search, whatever the level of calibrate | calibrate_high_at_enable, calibrate_low_at_enable, enable_low |
| enable low resets every output at once, with unknown inputs, during a search and from idle | enable_low |
| Outputs defined with only enable driven, and with no clock | enable_low_at_start, clock_stuck_low, clock_stuck_high, clock_stops |
| Two kicks, then code 26 held and ready low | dead_oscillator |

All 22 cases, and quiet_after_ready below, pass on the RTL and on the netlist (`make test-logic`). The sensitivity of the checks was tried by running the cases on edited copies of the RTL: sixteen periods cut to eight failed both fine threshold cases, a count one clk cycle long failed three of the four threshold cases, enable flops on the rising clk edge gave gated clock pulses of 0 ns in wake_phases and search_typical, and ready on the gated clock gave an enable flop clock edge in idle.

`make test-logic` also runs the case quiet_after_ready, which dumps every net of the logic, down into the kit's cell models, from 1 ns after ready for 2 ms and one clk period more with clk running. tcl/transitions.tcl counts the transitions of every bit of every net but clk and the cell pins clk drives, and fails unless every count is zero, unless clk moved, or unless every wire of the netlist is in the dump. Its tcltest cases are in tests/transitions.test. The results are listed below (`make test-logic`).

| View | Bits counted | clk transitions | Other transitions | Check |
|---|---|---|---|---|
| netlist | 2319 | 131 | 0 | pass |
| RTL | 87 | 131 | 0 | pass |

The same count on a copy of the RTL with sg13g2_lgcp_1 in place of the AND gate found 131 transitions of the clock node inside the kit's gate model (section 8.8).

From an up-to-date build `make test` took 2 min 26 s, most of it the two ngspice decks.

### 4.1 Bench around the model

The testbench tests/logic/model_tb.sv runs the cases above around the real-number model of the IP (module wakeband_model) in place of the behavioural oscillator. The model holds the RTL as instance u_cal and drives its comparator input from its own oscillator, which starts start_s after a kick in oscillator mode and runs at the filter centre of the code times (1 + offset). Its DAC bit currents, integrator weights and offset come from the model bench's parameter file at tt, copied to tests/cases/model_tt.params from the sign-off run of 2026-12-25 with the comparator's tracking reference (folder build/signoff/wakeband). The testbench checks the entry sequence, the watchdog, ready and the stopped clock as above, and holds every code to the set the search rule allows at every window phase (section 3.3), computed from the model's oscillator_hz at each code. A dead oscillator is made by forcing the model's dead flag. The cases, checks and counters are one file, tests/logic/wakeband_cases.svh, which this testbench and tests/logic/wakeband_cal_tb.sv both include, each defining only its device and how a case sets the frequency.

Case frequencies are set by multiplying the integrator weights k_a, k_b, k_c and k_e of the file by one factor, which scales the filter and the oscillator in frequency and leaves Q and gain unchanged. The typical factor (1.0093 for the tt file) puts the oscillator at code 26 on 1938.3 Hz as in section 3.2, and the search cases scale from it by the factors of that section. The threshold cases set the factor from the count at the trial code, and wake_phases from 5000 Hz at code 26. search_as_given runs the file unscaled.

The codes found are listed below (`signoff sim signoff/wakeband.toml logic --corner tt` on 2026-12-25, folder build/signoff/logic_cases, model with the RTL and the parameter file named above). They differ from section 3.2 because the model's transconductance is not linear in the code.

| Case | Setting | Ready after enable | Code | Codes the rule allows | Oscillator at the code |
|---|---|---|---|---|---|
| search_as_given | file | 39.52 ms | 27 | 27 | 1940.6 Hz |
| search_typical | 1.00 | 39.15 ms | 26 | 26 | 1938.3 Hz |
| search_17pct_slow | 0.83 | 39.92 ms | 46 | 45, 46 | 1943.6 Hz |
| search_17pct_fast | 1.17 | 37.72 ms | 12 | 12 | 1931.1 Hz |
| search_20pct_slow | 0.80 | 39.79 ms | 50 | 50 | 1937.1 Hz |
| search_20pct_fast | 1.20 | 37.47 ms | 10 | 10 | 1930.8 Hz |
| search_below_range | 0.65 | 46.32 ms | 63 | 63 | 1740.7 Hz |
| search_above_range | 1.45 | 33.63 ms | 0 | 0 | 2030.2 Hz |
| threshold_coarse_kept | 135.10 at code 28 | | 28 | 28 | 1940.4 Hz |
| threshold_coarse_cleared | 133.90 at code 28 | | 27 | 27 | 1937.6 Hz |
| threshold_fine_kept | 270.10 at code 27 | | 27 | 27 | 1941.1 Hz |
| threshold_fine_cleared | 268.90 at code 27 | | 26 | 26 | 1929.5 Hz |

The other eleven cases passed in the same run. dead_oscillator kicked at edges 42 to 44 and 299 to 301, and recalibrate entered oscillator mode one edge before its kick.

### 4.2 Reset test

The case reset of the same testbench watches code, ready, bp and lp, and the logic outputs rst, clamp, osc, kick and comp_en, from 1 ns after enable first falls. It counts each output once in each stage in which it is unknown, or for bp and lp is NaN or infinite. Logic outputs are read at every change and bp and lp every 10 us. The stages run for fixed times, so the count does not depend on the search:

1. enable low, clk and calibrate unknown (0.1 ms)
2. enable low, clk stopped low (0.1 ms)
3. enable low, clk running (1 ms)
4. entry sequence and search (45 ms)
5. a calibrate edge (20 ms)
6. enable low in that search, calibrate unknown (2 ms)
7. enable high, clk stopped high (5 ms)
8. clk running again (45 ms)
9. an oscillator that never starts (20 ms)

### 4.3 Sign-off bench

tcl/logic_bench.tcl compiles the testbench into its run folder with the targets of build/logic/target.inc, and runs each case and the reset test in its own vvp. It exits non-zero if a run crashes, runs past 300 s or leaves no verdict, or if the reset count cannot be read. `make logic-bench` runs it into build/logic-bench, and the sign-off command bench logic runs it into its own folder, at tt only because no transistor corner bears on it. Its tcltest cases are in tests/logic_bench.test. The figures it prints are listed below, from the run named in section 4.1, which took 48 s on one core.

| Figure | Row | Counts | tt |
|---|---|---|---|
| failures | logic_bench | cases that failed, crashed or left no verdict | 0 |
| unknown_outputs | logic_reset | outputs unknown after reset, once a stage | 0 |

The bench was also run on edited copies of the RTL. The planted fault tests/faults/calibrate_in_gated_clock.patch detects the calibrate edge on the gated clock (Design review of the architecture, R6). It failed recalibrate, wake_phases, calibrate_high_at_enable and calibrate_low_at_enable (failures = 4, `signoff sim` on a patched copy of the tree, 2026-12-25). In vvp runs of the cases, a watchdog that gives up without the second kick failed dead_oscillator, sixteen periods cut to eight failed 14 cases, and a code left out of the reset failed every case and gave unknown_outputs = 4. With vcm set to 1e400 in the parameter file the reset test found bp and lp infinite in six stages (unknown_outputs = 12).

## 5 Synthesis

Yosys maps the RTL to the kit's standard cells with rtl/wakeband_cal_synth.tcl, against sg13g2_stdcell_typ_1p20V_25C.lib, because the kit has no Liberty at 0.7 V. Register outputs carry the keep attribute through ABC, so that every flop can be traced to its register bit. tools/yosys_to_spice.tcl writes the cell netlist build/logic/wakeband_cal.spice from the Yosys JSON netlist, with estimated wire loads of 2 fF plus 1 fF per pin on every net. It also writes build/logic/wakeband_cal_ready.ic, which sets the storage nodes of every flop of instance xcal to the state a finished search leaves (code 26, found and ready high, gate_sync and gate_open low), and it stops if the netlist holds any other cell with state. The figures below are from `make logic` at OSC_OFFSET_PCT = 0.0 (build/logic/wakeband_cal.stat).

| Figure | Value |
|---|---|
| Cells | 340 |
| Flip-flops (sg13g2_dfrbpq_1) | 59 |
| Clock gate cells | sg13g2_and2_1, sg13g2_nor2_1, sg13g2_nor3_1, one each |
| Area | 5514 um² |
| Area in flip-flops | 2890 um², 52% |

## 6 Co-simulation

benches/logic_cosim.spice defines the subcircuit wakeband_cal with the ports of the cell netlist, so a deck includes it or the cell netlist and never both. The RTL runs in d_cosim (Icarus, simulation="ivlng") from build/logic/wakeband_cal.vvp, whose model line make writes into build/logic/cosim_path.inc. Input bridges switch at half the deck's vdd parameter. Each output leaves the logic through a dac_bridge that swings from 0 V to the deck's vdd parameter with 20 ns edges, into a kit buffer (sg13g2_buf_1) on the subcircuit's vdd and vss, which drives the port. No behavioural source stands between the logic and the core. The deck must include the kit's cell library.

tests/logic/cosim_smoke.sp runs the co-simulation at tt against a behavioural oscillator through a whole search and a recalibration. The results are listed below (`make test-logic`, run folder build/logic-tests/cosim_smoke/tt).

| Figure | Value |
|---|---|
| rst, clamp, oscillator mode, kick, kick length | 32, 8, 1, 1 and 2 clk periods |
| ready after enable | 38.96 ms |
| Code, and the code the search rule gives | 26, 26, no bit left to the phase |
| ready level | 0.70 V |
| Oscillator mode after calibrate | 3.44 clk periods, kick one period later |
| Checks | phases, code, levels and recalibrate pass |

## 7 Kit-cell runs

tests/logic/gate_smoke.sp starts the cell netlist in the ready state from the preload, runs clk through a kit buffer for 600 us with 2 us source edges, and checks that neither gclk nor fclk has an edge or rises above a tenth of the supply, that code 26, ready and the other outputs hold their rails, and prints the logic's supply current. tests/logic/gate_sequence.sp starts the same way and then takes the kit cells through a calibrate edge, enable low and the entry sequence. The results at tt are listed below (tests/logic/run_deck.sh, run folders build/logic-tests/DECK/tt). The other corners were not run for this design.

| Deck | Result | Figures |
|---|---|---|
| gate_smoke | pass | 20 clk edges, 0 gclk and fclk edges, gclk peak 0.7 uV, fclk peak 2.3 uV, 19.0 nA |
| gate_sequence | fail, stopped at 0.20 ms | clock gate and levels pass, 19.3 nA in the ready state |

gate_sequence stopped with "timestep too small" at node rst at 0.2006 ms, just after the calibrate edge (section 8.4), not on a wrong logic level.

The power bench (benches/power.sp) runs the whole channel with the logic as kit cells in the ready state, clk running through a kit buffer, and the core and the logic fed through their own ammeters. The figures below are from `signoff sim signoff/wakeband.toml power --corner tt` on 2026-12-24 (folder build/signoff/power1), averaged over 2 ms after 1 ms of settling, with the extracted DDTA and the cells of this release.

| Figure | tt (0.7 V, 27 C) |
|---|---|
| Supply power | 1.873 uW |
| Core | 1.860 uW |
| Logic | 0.0133 uW (19.0 nA) |
| ready | 0.70 V |
| Gated clock edges in the window | 0 |
| clk edges in the window | 132 |
| Highest control line (rst, clamp, osc, kick, comp_en) | 0.2 uV |
| Code held | 26 |

The bench took 3 min 43 s at tt on one thread. The logic draws leakage only.

### 7.1 Routed netlist

The command bench gates (tcl/gates_bench.tcl with the deck benches/gates.sp) simulates the routed netlist of the flow (Flow of the calibration logic, section 1) on the kit's cells at every corner, each at its own supply and temperature, and at tt with mismatch. It reads build/flow/wakeband_cal_routed.v into Yosys against the kit's Liberty and writes the cell netlist with tools/yosys_to_spice.tcl. Every net carries the total capacitance that the flow's OpenRCX extraction gives it (build/flow/wakeband_cal_routed.spef, coupling taken to ground, no resistance) in place of the estimate of section 5. The flops are preloaded by their instance names, which hold the register bit and, for a flop that resets to 1, the fact that it stores the complement. The bench stops with a message when the routed netlist, its SPEF or the flow's timing log is missing or older than the RTL, so CI runs `make flow` before sign-off.

The run starts from a finished search holding code 37, so that the reset moves every code bit. The ports are driven through kit buffers from sources with 1 ns edges, and the events are listed below.

| Time | Event |
|---|---|
| 0 to 75 us | clk running from 10 us, gate shut |
| 75 us | calibrate rises, the gate opens on the next two falling clk edges |
| 120 us | comp rises |
| 132 us, 163 us | first two gclk edges, cal_sync and comp_sync move |
| 230 us | enable falls |
| 262 us | enable rises, rst_sync moves on the next two gclk edges |
| 330.5 us | clk stops low |
| 350 us | comp falls |
| 380 us | end of the run |

The register paths are the five worst flop-to-flop hold paths of the flow's report at the fast Liberty, one for each capture flop: cal_sync[0] to cal_sync[1], rst_sync[0] to rst_sync[1], comp_sync[0] to comp_sync[1], gate_sync to gate_open on fclk, and comp_sync[1] to comp_sync[2]. Each crossing of a capture flop's D within 100 ns of a rising crossing of its clock pin gives a margin, the data arrival less the clock arrival at half the supply, and the flop's Q read 100 ns after the clock must still hold the old data. The figures are listed below.

| Figure | Row | Meaning |
|---|---|---|
| gated_clock_edges | gates_clock_stop | gclk and fclk crossings while the gate is shut and after clk stops |
| reset_wrong | gates_reset | outputs off their reset level 20 us after enable falls |
| reset_ns | | enable fall to the last output at its reset level |
| midrail_levels | gates_levels | outputs, gclk and fclk between 10% and 90% of the supply at 70, 228, 250 and 379 us |
| hold_margin_ns | gates_hold | least margin over the five paths |
| hold_failures | gates_hold_capture | capture flops that took the new data on its launching edge |
| gating_margin_ns | gates_gating | gate_open change after the clk fall at u_gclk |
| cpu_s | | CPU time of the ngspice run |

The rows gates_hold_mismatch, gates_hold_capture_mismatch, gates_reset_mismatch and gates_clock_stop_mismatch hold the same figures over six mismatch samples at tt. A run that ngspice stops voids every figure and fails the bench. Its log then lists, as notes, the margins of the paths whose data moved before the stop. The procedures that read the SPEF, the timing report and the waveforms, and the loads and preload by flop name of tools/yosys_to_spice.tcl, are tested in tests/gates_bench.test with the inputs in tests/cases/gates.

The results at the four corners are listed below, each corner at its own supply and temperature (`signoff run signoff/wakeband.toml` on 2026-12-25, folder build/signoff/wakeband, spec/gates, routed netlist of `make flow` of the same day with its extracted wire capacitance). Margins are data arrival less clock arrival at the capture flop.

| Figure | tt (0.70 V, 27 C) | ss_cold (0.65 V, 0 C) | ff_hot (0.75 V, 70 C) | ff_hot_low (0.65 V, 70 C) |
|---|---|---|---|---|
| gated_clock_edges | 0 | 0 | 0 | 0 |
| reset_wrong | 0 | 0 | 0 | 0 |
| reset_ns | 6.32 | 20.63 | 2.87 | 4.59 |
| midrail_levels | 0 | 0 | 0 | 0 |
| cal_sync[0] to cal_sync[1] | 0.907 ns | 2.949 ns | 0.411 ns | 0.650 ns |
| rst_sync[0] to rst_sync[1] | 0.909 ns | 2.953 ns | 0.411 ns | 0.651 ns |
| comp_sync[0] to comp_sync[1] | 0.905 ns | 2.953 ns | 0.411 ns | 0.650 ns |
| gate_sync to gate_open | 0.928 ns | 2.948 ns | 0.429 ns | 0.672 ns |
| comp_sync[1] to comp_sync[2] | 0.987 ns | 3.168 ns | 0.456 ns | 0.713 ns |
| hold_margin_ns | 0.905 | 2.948 | 0.411 | 0.650 |
| hold_failures | 0 | 0 | 0 | 0 |
| gating_margin_ns | 2.43 | 7.89 | 1.11 | 1.75 |
| cpu_s | 263 | 274 | 240 | 236 |

Every output moved to its reset level when enable fell (11 of the 12 outputs moved, ready being low already), and the 3 clk edges with the gate shut and the time after clk stopped left gclk and fclk without an edge. The five paths were measured on 6 launching edges in all, and no capture flop took the new data. The smallest margin, 0.411 ns at ff_hot, is four times the 0.098 ns by which the data trails the clock on cal_sync in the flow's report at the fast Liberty (build/flow/flow_sta_fast.log of the same build). gate_open changed 1.1 ns to 7.9 ns after clk had fallen at the AND gate.

The six mismatch samples at tt, from the same run, are listed below.

| Sample | hold_margin_ns | hold_failures | reset_wrong | gated_clock_edges | cpu_s |
|---|---|---|---|---|---|
| 1 | 0.866 | 0 | 0 | 0 | 283 |
| 2 | 0.918 | 0 | 0 | 0 | 274 |
| 3 | 0.856 | 0 | 0 | 0 | 276 |
| 4 | 0.886 | 0 | 0 | 0 | 263 |
| 5 | 0.806 | 0 | 0 | 0 | 271 |
| 6 | 0.792 | 0 | 0 | 0 | 268 |

The tables above are from the sign-off run of 2026-12-25 before the comparator's tracking reference. The gates bench runs the logic alone, and the sign-off run with the tracking reference (same day, same folder) gave the same figures at every corner and sample, except cpu_s, 350 s to 443 s, because that run shared the machine with `make crossings`.

Mismatch moved the least margin at tt from 0.905 ns down to 0.792 ns, on cal_sync[0] to cal_sync[1] in sample 6, and every count stayed at zero. A first run of the bench also began mismatch samples at ss_cold, when the rows named no corner, and was stopped after two of them for time. They gave 2.758 ns and 2.904 ns with every count at zero (`signoff sim signoff/wakeband.toml gates --corner tt,ss_cold,ff_hot,ff_hot_low -j 3 --out build/signoff/gates1`, reltol 1e-4). The mismatch rows now run at tt alone.

A run takes 4 to 5 minutes of CPU, four to five times the time planned for a sign-off bench, because only sharp source edges with a tight charge tolerance take the routed netlist through (section 8.4). At the project's reltol of 1e-4 a run took 8 to 10 minutes, and its margins were 0.005 ns to 0.047 ns (at most 1.6%) smaller path by path (section 8.9).

## 8 Design failures

### 8.1 Code read as ready rises

The gate-level runs first failed five search cases with a code one LSB high. The testbench read the code in the same time step as ready rose, and in the netlist the code flops switch a cell delay later. The testbench then waited 100 ns after ready before it read the code. ready now rises 1.5 clk periods after the code is set, so the wait was dropped.

### 8.2 Nearest code against the rule of the search

The first testbench required the code nearest to the target, which the search rule does not give, since it keeps the largest code whose count is above the target. The check now holds the code to the set of codes the rule allows at every window phase (section 3.3).

### 8.3 Register names lost in ABC

Flops that reset to 1 are mapped to reset-to-0 flops with an inverter, and ABC renamed the inverter's output, so the preload could not find run and timer[1]. The synthesis script keeps the names of register outputs, at a cost of three cells.

### 8.4 Timestep too small in kit-cell transients

With the 55 flops of the earlier netlist, ngspice stopped with "timestep too small" on clock edges and on input edges, in a state with no wrong level. chgtol = 1e-12 C let the power bench and gate_smoke through, but none of gear or trapezoidal integration, looser tolerances, KLU, larger gmin, rshunt or sharper edges took gate_sequence past the first burst of switching. With the 59 flops of this design gate_sequence at tt stops right after the calibrate edge (tests/logic/run_deck.sh gate_sequence tt on 2026-12-25, build/logic-tests/gate_sequence/tt, at 0.2006 ms, node comp).

The stop was traced in ngspice runs of edited copies of gate_sequence and of the gate-level bench deck at tt on 2026-12-25 (folders under build/gates_dev). The findings are listed below.

- In gate_sequence the stop comes 0.6 us into the 2 us ramp of the calibrate source, at 0.21 V, before the kit buffer that drives calibrate has switched. A run that saved every node (build/gates_dev/diag2) shows no node of the logic moving in the last accepted steps. Only the buffer's first stage moved, 2.5 uV above vdd and then 60 uV below it, as the ramp couples into it through its gate-drain capacitance. The node that the message names changes from run to run of the same circuit (rst, comp, timer_1, xdenable.net1, clk, xdclk.net1, xcal.net10), so it does not point at the cause.
- With 50 ns source edges and chgtol = 1e-12 C the gate-level bench stopped the same way on the routed netlist, within 30 ns of a source edge, and at a different edge in each mismatch sample: 75.0, 86.3, 86.3, 101.6, 116.8, 116.8 and 230.0 us at tt and its six samples (`signoff sim signoff/wakeband.toml gates --corner tt --out build/signoff/gates_try2` on 2026-12-25).
- Every net of the routed netlist has exactly one driver, and the run stops without the preload as well (at 40.5 us, from enable low), so neither a floating net nor the preload causes it.
- A chain of three kit flops with its clock buffer, stimulus and options of the bench ran 33 clk periods through without a stop in 3 s (build/gates_dev/mini/f1). The stop needs the whole netlist.
- At chgtol = 1e-12 C the truncation error of a cell's node never limits the time step, because a node of a few femtofarads holds less than 1e-15 C. In the bench at ff_hot one step of 14.6 ns, from 86.3089 us to 86.3235 us, took clk, fclk, its leaf net and both enable flops from rail to rail, and gate_open appeared to take the new data on its launching edge (`signoff sim signoff/wakeband.toml gates --corner tt,ss_cold,ff_hot,ff_hot_low -j 3 --out build/signoff/gates1` on 2026-12-25, before the folder was reused for the final run). No timing can be read from such a run, and the gate-level bench therefore sets chgtol to 1e-15 C.

The settings tried on the bench deck at tt are listed below with the time of the stop. Each run changed one item from chgtol = 1e-12 C, KLU and 50 ns source edges, under the project's gmin = 1e-15, gear and reltol = 1e-4, except where two items are named.

| Setting | Stop |
|---|---|
| as given | 75.015 us |
| source edges of 5 ns, 0.2 ns | 116.8 us, 75.003 us |
| source edges of 1 ns | 75.003 us |
| source edges of 1 ns with vntol 1e-5 | none, 380 us in 3 min 28 s |
| chgtol 1e-10, 1e-14, 1e-15 C | 75.015 us, 86.31 us, 75.015 us |
| chgtol 1e-16 C | none up to 193 us, ended after 7 min |
| chgtol 1e-17, 1e-18 C | 101.57 us |
| source edges of 1 ns with chgtol 1e-15 C | none, 380 us in 10 min 7 s |
| source edges of 1 ns with chgtol 1e-16 C | none up to 285 us, ended after 10 min |
| gmin 1e-12 | 86.31 us |
| vntol 1e-5 V, vntol 5e-5 V with abstol 1e-11 A | 86.31 us |
| reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt 1e11 | 116.84 us |
| rshunt 1e8, 1e10 | 86.31 us, 132.09 us |
| trapezoidal integration, with itl4 100 | 86.32 us |
| gear of order 1 | 230.03 us |
| itl4 40, 100 | 75.015 us, same iteration count as at 10 |
| trtol 50, 1000 | 75.015 us, the same iteration count for both |
| largest step 0.5 us | 75.03 us |
| Sparse with pivtol 1e-20, pivrel 0.1 | 75.0 us |
| ports driven straight from the sources | operating point failed |

itl4 leaves the iteration count unchanged, so Newton does not run into its iteration limit. The step is cut because an iteration fails outright, and it fails again at every smaller step down to 6e-18 s. The cause lies in how ngspice solves the kit's PSP models in a netlist of this size just after a source edge, and not in a race of the logic, the preload or a floating net. Whether a run gets through depends on the source edge and the tolerances in a way for which no rule was found. Sharp edges of 1 ns with a charge tolerance at the charge of a node took the bench through at every corner (section 7.1), at ten times the run time under the project's reltol of 1e-4. The two runs that went through at tt gave hold margins of 0.96 ns to 1.20 ns at chgtol = 1e-12 C against 0.89 ns to 0.98 ns at 1e-15 C, path by path, so a run at 1e-12 C cannot be used for timing.

gate_sequence keeps its 2 us edges and chgtol = 1e-12 C and still stops at tt. With the settings of the bench its 1.8 ms would take about an hour of CPU, so the entry sequence on kit cells is shown on the routed netlist by the bench instead, and the full sequence and the search on the same netlist in Icarus (section 4).

### 8.5 False operating point of the power bench

With rst low at the operating point the core lands in a false state (Design failures, section 1.1). The power bench holds rst high by an initial condition for the operating point only. The logic pulls it low in the first time step, so the bulks are released from their reset values as after a search.

### 8.6 Smoke deck calibrate edge inside the search

When the target moved to 171 the search in the co-simulation deck ended at 51 ms, after the calibrate edge at 50 ms, so the recalibration check failed. With the shorter search the edge is now at 45 ms, the code is read at 44 ms, and the deck fails if the search has not ended by then.

### 8.7 Preload of the reset synchroniser

The first ready-state preload named rst_sync=3 and tools/yosys_to_spice.tcl stopped with "bit 1 of rst_sync is not held by a flop". The flop of rst_sync[1] drives the net srst_n, which keeps its own name, so the preload sets rst_sync=1 and srst_n=1.

### 8.8 Transition count blind to the cell models

The first quiet run dumped only the nets of the netlist. On a copy of the RTL with the kit's latch-based clock gate sg13g2_lgcp_1 in place of the AND gate it passed, because the gate's toggling clock node lies inside the cell model. The testbench now dumps down into the cell models and tcl/transitions.tcl counts every level (--levels all), and the same copy then failed with 131 transitions of u_gclk.int_fwire_clk in 2 ms.

### 8.9 Gate-level run time

At the project's reltol of 1e-4 each run of the gate-level bench took 8 to 10 minutes of CPU, and its four corners with six mismatch samples would have added some 95 minutes of CPU to CI, about as much as the rest of sign-off together. ngspice spent 551 s of the 617 s at tt loading the matrix, in 24,084 iterations over 6,304 time points (log of tt in build/signoff/gates1, the run at reltol 1e-4 named in section 7.1). The deck now sets reltol to 1e-3 for itself. On a copy of the tree at tt that took 263 s with gear integration and 193 s with trapezoidal integration, and moved the least hold margin from 0.894 ns to 0.905 ns and 0.918 ns (`signoff sim signoff/wakeband.toml gates --corner tt --samples 0`, 2026-12-25). Gear was kept, because it is the project's method and gave the margin nearer to the run at 1e-4. The four corners and the six samples then ran through without a stop.

## 9 Not yet done

- The bench around the model (section 4.1) with the parameter files of ss_cold, ff_hot and ff_hot_low. Only the tt file was run.
- gate_smoke and gate_sequence at ss_cold, ff_hot and ff_hot_low, and the power bench at ff_hot_low, for this design. gate_sequence still stops at tt (section 8.4), and the entry sequence on kit cells is shown only as far as the gate-level bench takes it (section 7.1).
- A search on kit cells in ngspice. At the 4 to 5 minutes of CPU that the gate-level bench needs for 380 us, the 40 ms of a search are out of reach.
- A shorter gate-level run. The bench takes four to five times the CPU time planned for a sign-off bench, and the four corners with six mismatch samples add some 55 minutes of CPU to a CI run (Bench CPU time, section 2).
- The flop's own hold requirement at 0.65 V as a time. The bench checks that every capture flop kept the old data, and reports the margin as data arrival less clock arrival.
