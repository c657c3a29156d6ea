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

## 8 Design failures

### 8.1 Code read as ready rises

The gate-level runs first failed five search cases with a code one LSB high. The testbench read the code in the same time step as ready rose, and in the netlist the code flops switch a cell delay later. The testbench then waited 100 ns after ready before it read the code. ready now rises 1.5 clk periods after the code is set, so the wait was dropped.

### 8.2 Nearest code against the rule of the search

The first testbench required the code nearest to the target, which the search rule does not give, since it keeps the largest code whose count is above the target. The check now holds the code to the set of codes the rule allows at every window phase (section 3.3).

### 8.3 Register names lost in ABC

Flops that reset to 1 are mapped to reset-to-0 flops with an inverter, and ABC renamed the inverter's output, so the preload could not find run and timer[1]. The synthesis script keeps the names of register outputs, at a cost of three cells.

### 8.4 Timestep too small in kit-cell transients

With the 55 flops of the earlier netlist, ngspice stopped with "timestep too small" on clock edges and on input edges, in a state with no wrong level. chgtol = 1e-12 C lets the power bench and gate_smoke through, but none of gear or trapezoidal integration, looser tolerances, KLU, larger gmin, rshunt or sharper edges took gate_sequence past the first burst of switching. With the 59 flops of this design gate_sequence at tt again stops at the calibrate edge (0.2006 ms, node rst). The full sequence on kit cells is therefore not yet shown in ngspice, and the search and the sequence are checked on the same netlist in Icarus.

### 8.5 False operating point of the power bench

With rst low at the operating point the core lands in a false state (Design failures, section 1.1). The power bench holds rst high by an initial condition for the operating point only. The logic pulls it low in the first time step, so the bulks are released from their reset values as after a search.

### 8.6 Smoke deck calibrate edge inside the search

When the target moved to 171 the search in the co-simulation deck ended at 51 ms, after the calibrate edge at 50 ms, so the recalibration check failed. With the shorter search the edge is now at 45 ms, the code is read at 44 ms, and the deck fails if the search has not ended by then.

### 8.7 Preload of the reset synchroniser

The first ready-state preload named rst_sync=3 and tools/yosys_to_spice.tcl stopped with "bit 1 of rst_sync is not held by a flop". The flop of rst_sync[1] drives the net srst_n, which keeps its own name, so the preload sets rst_sync=1 and srst_n=1.

### 8.8 Transition count blind to the cell models

The first quiet run dumped only the nets of the netlist. On a copy of the RTL with the kit's latch-based clock gate sg13g2_lgcp_1 in place of the AND gate it passed, because the gate's toggling clock node lies inside the cell model. The testbench now dumps down into the cell models and tcl/transitions.tcl counts every level (--levels all), and the same copy then failed with 131 transitions of u_gclk.int_fwire_clk in 2 ms.

## 9 Not yet done

- The self-checking bench around the SystemVerilog model of the channel.
- The kit's OpenROAD flow for the logic, with its slack at the slow and fast corners and its routing check.
- gate_smoke and gate_sequence at ss_cold, ff_hot and ff_hot_low, and the power bench at ff_hot_low, for this design. gate_sequence fails at tt (section 8.4).
