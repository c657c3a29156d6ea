# Crossing corners

## 1 Design

The sign-off holds every row at tt and at three extremes (ss_cold, ff_hot and ff_hot_low), each of which pairs one transistor corner with one supply, one temperature and one capacitor corner. The specification's ranges also meet in other combinations, and the crossing run checks the shortest bench of each block once at six of them. It is run by `make crossings` and is not part of `make test` or of CI. Its configuration includes the sign-off configuration, so the cells, benches, rows and limits are the same, and it adds the six corners below and one command bench for the comparator.

The design contains no poly resistor, no HBT and no diode device, so of the passive corners only the MIM corner bears on it. cap_bcs scales the MIM capacitance by 0.9 and cap_wcs by 1.1. The resistor and HBT corners are set as well but bear on nothing.

## 2 Corners

The corners are listed below, with the sign-off corner that each one crosses.

| Corner | Process | vdd | Temperature | MIM | Crosses |
|---|---|---|---|---|---|
| ss_cold_capwcs | ss | 0.65 V | 0 C | wcs, high | ss_cold with the high MIM corner |
| ff_hot_capbcs | ff | 0.75 V | 70 C | bcs, low | ff_hot with the low MIM corner |
| ff_hot_low_capwcs | ff | 0.65 V | 70 C | wcs, high | ff_hot_low with the high MIM corner |
| ss_cold_high | ss | 0.75 V | 0 C | bcs, low | ss_cold at the top of the supply range |
| sf_cold | sf | 0.65 V | 0 C | bcs, low | slow nfets with fast pfets, cold and low supply |
| fs_hot | fs | 0.75 V | 70 C | wcs, high | fast nfets with slow pfets, hot and high supply |

## 3 Benches

Each block is judged by the shortest bench that holds one of its rows, as listed below. The times are those at tt in Bench CPU time, section 1, and for the comparator that of this run. The channel, dynamic-range and power benches take from about one to fifteen minutes a corner and are not run.

| Block | Bench | Rows | Time at tt |
|---|---|---|---|
| DDTA (drawn, extracted) | loop | dda_stability | 0.8 s |
| Mode gates | mode | mode_ron, mode_roff | 2.7 s |
| Comparator | comparator (char/comparator_tb.sp through char/run_block.sh) | comparator_edges_up, comparator_edges_down | 3 s |
| DAC | ac | bp_gain, f0_untrimmed (stretch) | 10 s |
| Bias | startup | startup | 6 s to 9 s |
| Core, oscillator mode | osc | osc_startup, osc_offset, osc_compliance | 59 s |

The comparator's sign-off bench is the channel, so the crossing configuration runs its block testbench as a signoff command bench. The testbench takes the corner header and the comparator netlist from signoff. Its two rows require exactly two rising and two falling output edges in two periods of a 300 mV, 2.5 kHz input, because the calibration logic counts edges and a double or missed edge stops the search. The DAC and the bias block have no rows of their own, and they are judged through the trimmed filter and the supply ramp, as in the sign-off. Mismatch rows are left out (`--samples 0`).

## 4 Running

The target needs the logic and the drawn DDTA, and it builds them first as `make logic layout` does. It then runs one `signoff sim` for each corner:

```
signoff sim char/crossings.toml loop mode comparator ac startup osc --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER
```

Three corners run at a time, each on one core and in its own folder, so the run takes three of the machine's cores. signoff's log of each corner is build/crossings/logs/CORNER.log and its exit code is in CORNER.exit. The summary is printed and written to build/crossings/summary.md, with one line for each corner and row (value, limit and signoff's status). A row that signoff reports as missed or not measured is marked **FAIL**, as is a corner whose run exited non-zero or left no table, and the target then exits non-zero after printing the summary.

The run below took 2 min 40 s of wall time and 7 min 39 s of CPU on the 8-core machine, with another sign-off run sharing it.

## 5 Results

The table below is from `make crossings` on 2026-12-24, in the run folders build/crossings/CORNER/spec, with the cells of this release. The DDTA is extracted from its layout in every bench, and the other cells are schematics, so signoff marks every row except dda_stability as judged on the schematic.

| Row | Limit | ss_cold_capwcs | ff_hot_capbcs | ff_hot_low_capwcs | ss_cold_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| dda_stability (loop.pm_deg) | at least 45 deg | 68.8 deg | 71.7 deg | 72.0 deg | 68.2 deg | 68.6 deg | 68.5 deg |
| mode_ron (mode.ron_max_ohm) | at most 1 MOhm | 144 kOhm | 21.4 kOhm | 29.4 kOhm | 59.0 kOhm | 88.2 kOhm | 25.0 kOhm |
| mode_roff (mode.roff_min_ohm) | at least 350 MOhm | 486 GOhm | 6.90 GOhm | 9.99 GOhm | 233 GOhm | 105 GOhm | 17.1 GOhm |
| comparator_edges_up (comparator.edges_up_300mv) | exactly 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| comparator_edges_down (comparator.edges_down_300mv) | exactly 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| bp_gain (ac.bp_gain_db) | -1.5 dB to 1.5 dB | 0.22 dB | -0.10 dB | -0.13 dB | 0.38 dB | 0.37 dB | 0.21 dB |
| f0_untrimmed (ac.f0_untrimmed_hz) | stretch | 1842 Hz | 2097 Hz | 1757 Hz | 2230 Hz | 2136 Hz | 1820 Hz |
| startup (startup.settle_ms) | at most 5 ms | 0.85 ms | 0.56 ms | 0.58 ms | 0.84 ms | 0.79 ms | 0.65 ms |
| osc_startup (osc.startup_periods) | at most 20 periods | 3.29 | 4.31 | 4.34 | 3.27 | 4.24 | 4.31 |
| osc_offset (osc.offset_error_pct) | -1% to 1% | 0.12% | 0.03% | 0.30% | -0.39% | -0.55% | 0.36% |
| osc_compliance (osc.compliance_margin_mv) | at least 100 mV | 164 mV | 158 mV | 107 mV | 218 mV | 163 mV | 161 mV |

Every row was met at every corner. The smallest margin is that of osc_compliance at ff_hot_low_capwcs, 7 mV above the row, as at ff_hot_low in the sign-off (108 mV). It is the only hot corner at 0.65 V, where the trough of the oscillation on X1 comes nearest the compliance of TA A's output. The largest offset is at sf_cold, slow nfets with fast pfets, at -0.55% from the design value. The mode bench's off-resistances are lower than in the run of the previous cells, because the integrator clamps it measured then are gone and it now measures the off paths of the input gates (Mode network).

The ac bench also prints the code that its trim picked and the centre and Q at that code, listed below from the same runs. Every code lies well inside the 6-bit range.

| Figure | ss_cold_capwcs | ff_hot_capbcs | ff_hot_low_capwcs | ss_cold_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Trimmed code (code_trimmed) | 34 | 21 | 39 | 16 | 19 | 35 |
| Centre at the code (f0_hz) | 1995 Hz | 1986 Hz | 1996 Hz | 1996 Hz | 1978 Hz | 1994 Hz |
| Q at the code (q) | 1.97 | 1.97 | 1.96 | 2.00 | 2.01 | 1.99 |

## 6 Failures

### 6.1 Mode bench voided at ss_cold_high

In the run of the previous cells, the mode bench ran to its end at ss_cold_high, but ngspice stopped one of its expressions with "argument out of range for divide" on `roff_x2_filter = 20m/(i(vfilter_x2)[1] - i(vfilter_x2)[0])`. signoff voids a run on any ngspice error, so mode_ron and mode_roff stand as not measured at this corner (build/crossings/ss_cold_high/spec/mode/ss_cold_high/run.log). In the same log the deck still printed ron_max_ohm = 59.0 kOhm and roff_min_ohm = 16.9 TOhm, the latter without the x2 port.

The current through the x2 probe in filter mode was 7.9936e-15 A at both -10 mV and +10 mV, so the 20 mV step moved it by exactly zero. The x1 probe moved by 1.18 fA over the same step. Both currents are of the size of the round-off that the solver leaves in a branch current, a few 1e-16 A for each step, so a port whose off-resistance is above about 1e13 Ohm reads a few units of round-off or nothing. At ss_cold_capwcs the x2 port read 22.5 TOhm, which is 20 mV over 8.9e-16 A, exactly four times 2^-52 A. The probable cause is thus the bench's resolution and not the gates, which clear 350 MOhm by more than two decades at every other corner. The off-resistances near 1e13 Ohm at the cold corners, here and at ss_cold in Mode network, section 4 (23 TOhm on the x2 port), are bounds set by that resolution and not measurements. The mode bench now floors each off port's current step at 1 fA, so a port above 2e13 Ohm reads as that bound instead of stopping the run. Rerun at ss_cold_high, the x2 port read that bound, and the bench gave ron_max_ohm = 59.0 kOhm and roff_min_ohm = 16.9 TOhm, both inside their rows.
