# Flow of the calibration logic

## 1 Design

The calibration logic (module `wakeband_cal`, Calibration logic, section 1) is taken from RTL to a routed layout by the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2). `make flow` runs flow/run_flow.tcl from the project root. The script refreshes build/logic/target.inc through make, empties the ORFS folders under build/flow, runs ORFS from synthesis to its final stage with flow/config.mk, and then times and checks the routed design in OpenROAD runs of its own. Nothing is written under $FLOW_HOME.

Synthesis is ORFS's own Yosys script with the slang front end, because the RTL uses typedef enum, int unsigned parameters and functions. The two count targets are read from build/logic/target.inc (cal_target and cal_target_fine) and passed as the parameters TARGET and TARGET_FINE, so the flow builds the same search as the decks. A file without both targets stops the flow.

The clock gate is instanced in the RTL as three kit cells (Calibration logic, section 3.4). From the floorplan on, u_gclk (sg13g2_and2_1), u_fclk (sg13g2_nor2_1) and u_hold (sg13g2_nor3_1) are dont_touch, as are the net clk and the two enable nets gate_open and hold_n. The clock tree tool skips clk, so clk drives the two gate inputs and nothing else, and the trees start at the gate outputs gclk and fclk. No clock gating cell is inserted, and sg13g2_lgcp_1 is on the platform's don't-use list.

After the flow, two OpenROAD runs each load one Liberty (slow or fast), the routed database, flow/wakeband_cal.sdc with propagated clocks, and the SPEF of the flow's OpenRCX extraction. Each runs check_setup, which must print nothing, and report_checks for the worst path of every path group, minimum and maximum. Each then lists the five worst minimum-delay paths of every group under the heading hold_paths, from which the gate-level bench of the calibration logic takes the register paths it simulates (Calibration logic, section 7.1). A third OpenROAD run checks the antenna rules on the routed database. The script prints the figures below and exits non-zero when a step fails or a figure cannot be read. The parsing procedures are tested in tests/flow.test.

| Figure | Meaning |
|---|---|
| slack_slow_ns | worst slack over every setup, hold, recovery, removal and gating check at sg13g2_stdcell_slow_1p08V_125C.lib |
| slack_fast_ns | the same at sg13g2_stdcell_fast_1p32V_m40C.lib |
| violations | DRC violations after the last detailed routing iteration plus nets with antenna violations |

The routed netlist is copied to build/flow/wakeband_cal_routed.v (6_final.v without fill and tap cells), the final database to build/flow/wakeband_cal_routed.odb and the extraction to build/flow/wakeband_cal_routed.spef. Register instances keep the names of ORFS's synthesis (for example `cal_sync[0]$_DFF_PN0_`), which differ from those of the project's own synthesis (Calibration logic, section 5).

Under the sign-off tool the flow is the command bench flow, with no corner. It then runs ORFS in $SIGNOFF_DIR/flow and writes its timing and antenna logs to $SIGNOFF_DIR, so that the build of `make flow` under build/flow, which the gate-level bench reads, is never rewritten while sign-off runs. Elsewhere everything goes to build/flow.

## 2 Constraints

The clocks of flow/wakeband_cal.sdc are listed below. Both generated clocks are combinational, so that their latency is not traced through the enable flops.

| Clock | Source | Period | Edges |
|---|---|---|---|
| clk | port clk | 30517.58 ns | rises at 0 |
| gclk | u_gclk/X, from clk | 30517.58 ns | rises with clk |
| fclk | u_fclk/Y, from clk, inverted | 30517.58 ns | rises with the fall of clk |
| calibrate | port calibrate | 30517.58 ns (nominal) | clocks cal_req alone |

The ports are constrained as listed below. A kit buffer (sg13g2_buf_1) drives every input, and every output is taken to carry 20 fF of switch gates and wiring. Cell and net delays carry derates of 0.95 early and 1.05 late.

| Ports | Reference | Maximum | Minimum |
|---|---|---|---|
| comp, enable | input delay from clk | 3051.8 ns | 0 ns |
| code0 to code5, rst, clamp, osc, kick, comp_en, ready | output delay to clk | 3051.8 ns | 0 ns |

With the generated clocks in place OpenSTA infers no clock gating check on the two gates. Each gate enable is therefore given its gating check as a data check against the clk pin of its gate. gate_open may change only while clk is low and hold_n only while clk is high. OpenSTA pairs a data check with the related edge one period early, so both checks are moved one period later by multicycle paths. Each exception carries its reason in the SDC as well, and they are listed below.

| Exception | Paths | Reason |
|---|---|---|
| multicycle 1 setup, -1 hold | through u_gclk/B and u_fclk/B | moves the gating data checks onto the intended clk edges |
| false path | through u_hold/A and u_fclk/B | gate_open falling ends the last fclk pulse on purpose, while clk is low |
| false path, hold | from comp | asynchronous, caught by the comp_sync flops, with the period as its setup bound |
| false path, hold | from enable | clears rst_sync at once, and its release passes two gclk flops, so recovery keeps its bound |
| max delay 1000 ns, hold false | from clock calibrate | cal_req crosses into cal_sync, gate_sync and the NOR of the gate, each followed by a second flop |
| max delay 1000 ns, hold false | from gclk to calibrate | cal_clr clears cal_req at any time, so its recovery check is a bound and removal is dropped |

## 3 Settings

The settings of flow/config.mk and its hook scripts are listed below. Unlisted variables keep the platform's values.

| Setting | Value | Reason |
|---|---|---|
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair target above zero slack at the Liberty corners, which the gate-level runs at 0.65 V to 0.75 V cover |
| CORNERS | slow fast | repair at both Liberty corners (SLOW_LIB_FILES, FAST_LIB_FILES of the platform) |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog of the RTL |
| VERILOG_TOP_PARAMS | TARGET 134, TARGET_FINE 269 | read from build/logic/target.inc |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | small block with the platform's power ring margin |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree |
| PRE_CTS_TCL | flow/skip_clk.tcl | set_cts_config -skip_nets clk |
| PRE_FLOORPLAN_TCL | flow/keep_gate.tcl | dont_touch on the gate cells and on clk, gate_open and hold_n |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um across and 0.42 um upward on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill placed after detailed routing |
| SKIP_REPORT_METRICS | 1 | calibrate gates fclk, and the stock metrics' report_checks -from never returns |
| NUM_CORES | 2 | passed by the script |

HOLD_SLACK_MARGIN is set in one place, the top of flow/config.mk, and a trial can override it from the environment (`HOLD_SLACK_MARGIN=0.3 make flow`). It stays at 0.1 ns, because the gate-level bench shows that the low supply adds hold margin rather than taking it (Calibration logic, section 7.1, sign-off run of 2026-12-25, folder build/signoff/wakeband). On the five shortest register paths of the routed block the data trails the clock at the capture flop by 0.411 ns at ff_hot, 0.650 ns at ff_hot_low, 0.905 ns at tt and 2.948 ns at ss_cold, each at its own supply, and by 0.792 ns in the worst of six mismatch samples at tt, against 0.098 ns on the worst of them at the fast Liberty. No capture flop took the new data on its launching edge at any corner or mismatch sample. At the low supply the data trails the clock by more, not less, so the margin that the repair leaves at the Liberty corners is not used up at 0.65 V.

## 4 Results

The figures below come from the routed layout with the parasitics of the flow's OpenRCX extraction, run by `make flow` on 2026-12-25 (ORFS logs in build/flow/logs, timing and antenna logs in build/flow). `signoff sim signoff/wakeband.toml flow --corner tt -j 1 --out build/signoff/flow_try` on the same day gave the same three figures and met the rows logic_slack_slow, logic_slack_fast and logic_route.

| Figure | Value | Worst path |
|---|---|---|
| slack_slow_ns | 0.2741 | hold, cal_sync[0] to cal_sync[1] (gclk) |
| slack_fast_ns | 0.1156 | hold, cal_sync[0] to cal_sync[1] (gclk) |
| violations | 0 | 0 DRC after four routing iterations, 0 antenna nets |

The worst checks of the other kinds at the two corners are listed below from the same run.

| Check | Slow | Fast |
|---|---|---|
| gate_open gating hold at u_gclk | 0.689 ns | 0.284 ns |
| fclk hold, gate_sync to gate_open | 0.333 ns | 0.138 ns |
| removal, rst_sync[1] to comp_en | 0.635 ns | 0.255 ns |
| crossing bounds of 1000 ns | 999.1 ns | 999.6 ns |
| setup, worst clocked path (ready output) | 12206.0 ns | 12206.6 ns |

Max slew, max capacitance, max fanout and minimum pulse width showed no violator at either corner (report_check_types, same runs). The routed block holds 424 cells, of which 59 are flip-flops (sg13g2_dfrbpq_1), 12 are clock tree buffers (9 on gclk and 3 on fclk), 14 are port buffers and 25 are buffers that keep fanouts within the Liberty limit of 8. Its die is 157.8 um square, with 6376 um² of cells at 43% of the core. No hold buffer was needed at a margin of 0.1 ns. The script took between 1 min 27 s and 1 min 53 s in five runs on 2026-12-25 (by make flow, tclsh and signoff sim), on two threads while other jobs shared the machine. Detailed routing took 42 s to 59 s of it.

The same flow with a margin of 0.3 ns (`HOLD_SLACK_MARGIN=0.3 tclsh flow/run_flow.tcl` on 2026-12-25, timing and antenna logs in build/flow/trials/margin_0.3) inserted 81 hold buffers and gave 0.7130 ns slow, 0.2929 ns fast and 0 violations. The fast figure was then the gating hold at u_gclk, whose enable net the repair is not allowed to pad (section 5.5).

## 5 Design failures

### 5.1 Clock tree through a kept cell

The first run stopped in clock tree synthesis with "ODB-0370 Attempt to disconnect term A of dont_touch instance u_gclk". The tool built a tree on clk with the two gate inputs as sinks. The clk net is now skipped by the clock tree tool and is itself dont_touch, so it keeps its two gate inputs, and a buffer on it would have switched after the gate had shut.

### 5.2 Gating check lost behind the generated clocks

With the combinational generated clocks on the gate outputs, gate_open to u_gclk/B was an unconstrained path, and check_setup did not report it because the gate input is not an endpoint. Without the generated clocks OpenSTA had inferred the gating check (hold 0.23 ns at the slow corner after floorplan). The gating checks are now data checks on both gates.

### 5.3 Data checks on the wrong edges

The first data checks gave the gate_open setup check at u_gclk as -15259 ns, against the rising clk edge half a period before the launch, and passed the hold checks against edges one period away. OpenSTA pairs a data check with the related edge one period early. Multicycle paths of 1 for setup and -1 for hold move both checks onto the intended edges, which the reports now show (gate_open launched at the fall of clk and checked against the next rise and the same fall).

### 5.4 Exceptions to a gate pin

Exceptions written with -to on u_gclk/B and u_fclk/B gave "STA-1551 'u_fclk/B' is not a valid endpoint". They now use -through on the same pins, which is read without warning and moves the same checks.

### 5.5 Hold repair on a kept enable

A trial with a margin of 0.3 ns stopped in the repair after clock tree synthesis with "RSZ-3009 insert_buffer failed on drvr_pin 'gate_open$_DFF_P_/Q'", because every load of gate_open belongs to a kept cell. gate_open and hold_n are now dont_touch nets, so the repair passes them by and reports the rest. At 0.3 ns the run then finished with the gating hold at u_gclk 7 ps under the margin and 0.29 ns above zero. A measured margin above that slack cannot be met on this check by the repair, and would need delay on gate_open in the RTL.

## 6 Not covered

- Both Liberty corners are timed with the one set of OpenRCX rules that the platform ships, so no RC corner is applied.
- The last fclk pulse, which gate_open ends through u_hold and u_fclk, is excluded from timing. It lasts at least the fclk tree delay, the clock-to-output delay of gate_open and the two NOR delays, and its width is not checked against the flops' minimum pulse width.
- The flow's `make lvs` fails as installed and was not run. KLayout's DRC on the GDS was not run either. The violations figure counts the detailed router's DRC and check_antennas only.
- The routed netlist is simulated on kit cells in ngspice by the gate-level bench (Calibration logic, section 7.1), through reset, clock stop and its five shortest register paths, but not through a search. It has not been simulated in Icarus.
