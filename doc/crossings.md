# Crossing corners

## 1 Design

The sign-off holds every row at tt and at three extremes (ss_cold, ff_hot and ff_hot_low), each of which pairs one transistor corner with one supply, one temperature and one capacitor corner. The specification's ranges also meet in other combinations, and the crossing run checks the shortest bench of each block once at seven of them, and the whole search on transistors at the slow, hot, low-supply crossing and under mismatch at ss_cold. It is run by `make crossings` and is not part of `make test` or of CI. Its configuration includes the sign-off configuration, so the cells, benches, rows and limits are the same, and it adds the seven corners below, one command bench for the comparator and the rows of the whole search.

The design contains no poly resistor, no HBT and no diode device, so of the passive corners only the MIM corner bears on it. cap_bcs scales the MIM capacitance by 0.9 and cap_wcs by 1.1. The resistor and HBT corners are set as well but bear on nothing.

## 2 Corners

The corners are listed below, with the sign-off corner that each one crosses.

| Corner | Process | vdd | Temperature | MIM | Crosses |
|---|---|---|---|---|---|
| ss_cold_capwcs | ss | 0.65 V | 0 C | wcs, high | ss_cold with the high MIM corner |
| ff_hot_capbcs | ff | 0.75 V | 70 C | bcs, low | ff_hot with the low MIM corner |
| ff_hot_low_capwcs | ff | 0.65 V | 70 C | wcs, high | ff_hot_low with the high MIM corner |
| ss_hot_low_wcs | ss | 0.65 V | 70 C | wcs, high | slow and hot at low supply, with every passive at its high corner |
| ss_cold_high | ss | 0.75 V | 0 C | bcs, low | ss_cold at the top of the supply range |
| sf_cold | sf | 0.65 V | 0 C | bcs, low | slow nfets with fast pfets, cold and low supply |
| fs_hot | fs | 0.75 V | 70 C | wcs, high | fast nfets with slow pfets, hot and high supply |

## 3 Benches

Each block is judged by the shortest bench that holds one of its rows, as listed below. The times are those at tt in Bench CPU time, section 1, and for the comparator the CPU time per seed of `make comparator-mismatch` on 2026-12-25 (6 min 58 s for 24 runs). The dynamic-range and power benches take about one and a half and five minutes at tt and are not run. The channel bench, seven to nine minutes a run in the run below, runs the whole search at ss_hot_low_wcs and at ss_cold with five mismatch samples, as below.

| Block | Bench | Rows | Time at tt |
|---|---|---|---|
| DDTA (drawn, extracted) | loop | dda_stability | 7 s |
| Mode gates | mode | mode_ron, mode_roff | 2 s |
| Comparator | comparator (char/comparator_tb.sp through char/run_block.sh) | comparator_edges_up, comparator_edges_down, comparator_edges_drift, comparator_edges_drift_down | about 17 s |
| DAC | ac | bp_gain, f0_untrimmed (stretch) | 16 s |
| Bias | startup | startup | 20 s |
| Core, oscillator mode | osc | osc_startup, osc_offset, osc_compliance | 1 min 13 s |

The comparator's sign-off bench is the channel, so the crossing configuration runs its block testbench as a signoff command bench. The testbench takes the corner header and the comparator netlist from signoff. Its two rows comparator_edges_up and comparator_edges_down require exactly two rising and two falling output edges in two periods of a 300 mV, 2.5 kHz input, because the calibration logic counts edges and a double or missed edge stops the search. Two more, comparator_edges_drift and comparator_edges_drift_down, require twenty of each in twenty periods of 6 mV at 2 kHz on a drift of 10 mV in 20 ms, smaller than bp's oscillation under mismatch at ss_cold and faster than its drift at ss_hot_low_wcs (Design failures, section 5.1). The DAC and the bias block have no rows of their own, and they are judged through the trimmed filter and the supply ramp, as in the sign-off. Mismatch rows are left out of the block benches (`--samples 0`).

The whole search is judged by the channel bench's rows of the sign-off configuration, channel and channel_centre, and by three rows of its own: channel_ready (ready high at the end of the search) at every corner it runs, and channel_ready_mismatch and channel_centre_mismatch at ss_cold with five mismatch samples. A search that ends with ready low leaves every figure read from ready's time unmeasured, so those rows then fail as well.

## 4 Running

The target needs the logic and the drawn DDTA, and it builds them first as `make logic layout` does. It then runs one `signoff sim` for each corner:

```
signoff sim char/crossings.toml loop mode comparator ac startup osc --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER
```

Three corners run at a time, each on one core and in its own folder, so the run takes three of the machine's cores. Then the channel bench runs at ss_hot_low_wcs, and at ss_cold with the samples of its rows on three cores:

```
signoff sim char/crossings.toml channel --corner ss_hot_low_wcs --samples 0 -j 3 --out build/crossings/channel_ss_hot_low_wcs
signoff sim char/crossings.toml channel --corner ss_cold -j 3 --out build/crossings/channel_ss_cold_mismatch
```

signoff's log of each run is build/crossings/logs/RUN.log and its exit code is in RUN.exit. The summary is printed and written to build/crossings/summary.md, with one line for each corner and row (value, limit and signoff's status). A row that signoff reports as missed or not measured is marked **FAIL**, as is a corner whose run exited non-zero or left no table, and the target then exits non-zero after printing the summary.

The run below took 31 min 17 s of wall time, while a whole sign-off run shared the 8-core machine. The block benches took 7 min of it, the channel at ss_hot_low_wcs 9 min, and the six channel runs at ss_cold on three cores 16 min.

## 5 Results

The tables below are from `make crossings` on 2026-12-25, in the run folders build/crossings/RUN/spec, with the cells of this release. The DDTA is extracted from its layout in every bench, and the other cells are schematics, so signoff marks every row except dda_stability as judged on the schematic.

| Row | Limit | ss_cold_capwcs | ff_hot_capbcs | ff_hot_low_capwcs | ss_hot_low_wcs | ss_cold_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| dda_stability (loop.pm_deg) | at least 45 deg | 68.8 deg | 71.7 deg | 72.0 deg | 65.2 deg | 68.2 deg | 68.6 deg | 68.5 deg |
| mode_ron (mode.ron_max_ohm) | at most 1 MOhm | 144 kOhm | 21.4 kOhm | 29.4 kOhm | 74.7 kOhm | 59.0 kOhm | 88.2 kOhm | 25.0 kOhm |
| mode_roff (mode.roff_min_ohm) | at least 350 MOhm | 486 GOhm | 6.90 GOhm | 9.99 GOhm | 97.2 GOhm | 232 GOhm | 105 GOhm | 17.1 GOhm |
| comparator_edges_up (comparator.edges_up_300mv) | exactly 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| comparator_edges_down (comparator.edges_down_300mv) | exactly 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| comparator_edges_drift (comparator.edges_up_drift) | exactly 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| comparator_edges_drift_down (comparator.edges_down_drift) | exactly 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| bp_gain (ac.bp_gain_db) | -1.5 dB to 1.5 dB | 0.41 dB | 0.08 dB | 0.08 dB | 0.21 dB | 0.54 dB | 0.55 dB | 0.41 dB |
| f0_untrimmed (ac.f0_untrimmed_hz) | stretch | 1840 Hz | 2094 Hz | 1755 Hz | 1887 Hz | 2227 Hz | 2133 Hz | 1818 Hz |
| startup (startup.settle_ms) | at most 5 ms | 0.88 ms | 0.58 ms | 0.61 ms | 5.54 ms | 0.89 ms | 0.83 ms | 0.69 ms |
| osc_startup (osc.startup_periods) | at most 20 periods | 3.28 | 4.30 | 4.32 | 4.31 | 3.27 | 4.27 | 4.31 |
| osc_offset (osc.offset_error_pct) | -1% to 1% | 0.17% | -0.22% | 0.00% | 0.17% | -0.32% | -0.47% | 0.30% |
| osc_compliance (osc.compliance_margin_mv) | at least 100 mV | 164 mV | 157 mV | 106 mV | 121 mV | 218 mV | 163 mV | 160 mV |

Every row was met at every corner except startup at ss_hot_low_wcs, where the bias block settles in 5.54 ms against 5 ms. The same bench with the comparator of the release before gave 5.54 ms as well (the startup bench alone, on a copy of the tree with that comparator), so the bias block is the cause, and the row stands in signoff/pending. The smallest margin elsewhere is that of osc_compliance at ff_hot_low_capwcs, 6 mV above the row, as at ff_hot_low in the sign-off (107 mV). It is the only hot corner at 0.65 V with the high MIM corner, where the trough of the oscillation on X1 comes nearest the compliance of TA A's output. The largest offset is at sf_cold, slow nfets with fast pfets, at -0.47% from the design value. The mode bench's off-resistances are those of the off paths of the input gates (Mode network).

The ac bench also prints the code that its trim picked and the centre and Q at that code, listed below from the same runs. Every code lies well inside the 6-bit range.

| Figure | ss_cold_capwcs | ff_hot_capbcs | ff_hot_low_capwcs | ss_hot_low_wcs | ss_cold_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| Trimmed code (code_trimmed) | 34 | 21 | 39 | 31 | 16 | 20 | 35 |
| Centre at the code (f0_hz) | 1992 Hz | 1984 Hz | 1993 Hz | 1985 Hz | 1994 Hz | 1998 Hz | 1991 Hz |
| Q at the code (q) | 2.02 | 2.01 | 2.02 | 1.98 | 2.05 | 2.05 | 2.03 |


The whole search on transistors gave the figures below (runs channel_ss_hot_low_wcs and channel_ss_cold_mismatch of the same `make crossings`).

| Run | Code | ready after enable | Burst gain | Centre at the code |
|---|---|---|---|---|
| ss_hot_low_wcs | 32 | 37.63 ms | +0.05 dB | 1972.0 Hz |
| ss_cold | 17 | 37.81 ms | +0.22 dB | 1966.0 Hz |
| ss_cold sample 1 | 16 | 36.80 ms | +0.23 dB | 1964.9 Hz |
| ss_cold sample 2 | 17 | 37.05 ms | +0.21 dB | 1968.0 Hz |
| ss_cold sample 3 | 17 | 37.47 ms | +0.28 dB | 1980.4 Hz |
| ss_cold sample 4 | 16 | 36.62 ms | +0.23 dB | 1961.8 Hz |
| ss_cold sample 5 | 18 | 37.72 ms | +0.26 dB | 1982.2 Hz |

Every search ended with ready high, and rows channel_ready, channel_ready_mismatch, channel, channel_centre and channel_centre_mismatch were met. With the comparator of the release before, the same runs ended with ready low and code 26 at ss_hot_low_wcs and in samples 1 and 4 at ss_cold (Design failures, section 5.1).

## 6 Failures

### 6.1 Mode bench voided at ss_cold_high

In the run of the previous cells, the mode bench ran to its end at ss_cold_high, but ngspice stopped one of its expressions with "argument out of range for divide" on `roff_x2_filter = 20m/(i(vfilter_x2)[1] - i(vfilter_x2)[0])`. signoff voids a run on any ngspice error, so mode_ron and mode_roff stand as not measured at this corner (build/crossings/ss_cold_high/spec/mode/ss_cold_high/run.log). In the same log the deck still printed ron_max_ohm = 59.0 kOhm and roff_min_ohm = 16.9 TOhm, the latter without the x2 port.

The current through the x2 probe in filter mode was 7.9936e-15 A at both -10 mV and +10 mV, so the 20 mV step moved it by exactly zero. The x1 probe moved by 1.18 fA over the same step. Both currents are of the size of the round-off that the solver leaves in a branch current, a few 1e-16 A for each step, so a port whose off-resistance is above about 1e13 Ohm reads a few units of round-off or nothing. At ss_cold_capwcs the x2 port read 22.5 TOhm, which is 20 mV over 8.9e-16 A, exactly four times 2^-52 A. The probable cause is thus the bench's resolution and not the gates, which clear 350 MOhm by more than two decades at every other corner. The off-resistances near 1e13 Ohm at the cold corners, here and at ss_cold in Mode network, section 4 (23 TOhm on the x2 port), are bounds set by that resolution and not measurements. The mode bench now floors each off port's current step at 1 fA, so a port above 2e13 Ohm reads as that bound instead of stopping the run. Rerun at ss_cold_high, the x2 port read that bound, and the bench gave ron_max_ohm = 59.0 kOhm and roff_min_ohm = 16.9 TOhm, both inside their rows.
