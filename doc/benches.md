# Filter benches

## 1 Design

The filter benches judge the channel in filter mode and in oscillator mode: the DDA follower loop, start-up from a supply ramp, the centre read from the released state, the centre held over temperature and supply, the oscillator, integrated output noise, THD, dynamic range, supply power and the whole self-calibrating channel. Each is a plain ngspice deck under benches/ that instantiates the core (or, for the loop, the DDTA alone) from its cell files, feeds it from {vdd} and prints its figures as lines of the form `name = number`. The sign-off tool supplies the corner's model sections, the temperature, vdd and the leaf cells, with the DDTA extracted from its layout. Tone, THD, gain, start-up and dynamic-range figures are computed from the decks' tables by tcl/post.tcl, and the noise breakdown by tcl/noise_breakdown.tcl.

Every figure in this note comes from the sign-off run `signoff run signoff/wakeband.toml` of 2026-12-24 (folder build/signoff/wakeband), with the DDTA extracted and the other cells as schematics with estimated wire loads, unless another run is named beside it. The comparator has since changed twice, to a reference held from bp and then to one that follows bp (design failure notes, sections 4.2 and 5.1), which moves these figures slightly. The datasheet lists every row from the sign-off run of 2026-12-25 with it.

The benches drive the core as the chip does, through the shared includes below.

| Include | Contents |
|---|---|
| benches/core_bench.inc | supply, PTAT reference sink (100 nA at 27 C, losing its current below about 50 mV), control pins through kit buffers, code bits, the core and its bp, lp and comparator loads; the deck drives vin, through 100 kOhm |
| benches/entry.inc | the logic's entry sequence from enable: bulk release at 32 clk edges, hold of the negative conductance's reference at 40, oscillator mode at 41, kick from 42 to 44 |
| benches/trim.inc | the in-deck search for the code that puts the AC centre nearest 2000 Hz |
| benches/bulk_hold.inc | the released-state operating point of the floating nodes (section 1.1) |
| benches/filter_pins.inc | the control inputs held in filter mode, for the small-signal decks |

### 1.1 Operating point and the released state

With the bulk reset open every floating bulk, the reference lr of each negative conductance and vcmf are held by picoampere currents, which ngspice cannot resolve: the operating point fails or lands in a false state. benches/bulk_hold.inc gives each such node a 1 TH inductor to the node its reset ties it to (lr to vcm). At DC it holds the node where the open reset leaves it, which is the just-released state, and from 200 Hz up its admittance is below 1 fS. Transient benches start from zero with `uic`, so the inductors carry no current there.

The released bench (benches/released.sp) checks that this small-signal state agrees with a transient released from reset. It trims the code and takes the AC centre, then runs the entry sequence in filter mode from zero with three 5 mV tones at 1800 Hz, 2000 Hz and 2200 Hz, and reads the centre from their gains and phases in the window from 20 ms to 25 ms. The row released_agree allows ±0.3%.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Trimmed code | 26 | 17 | 39 | 21 |
| AC centre | 1982.6 Hz | 1999.6 Hz | 1986.9 Hz | 1995.1 Hz |
| Released centre | 1983.2 Hz | 2000.3 Hz | 1986.9 Hz | 1994.1 Hz |
| released_agree_pct | -0.03% | -0.04% | -0.00% | +0.05% |

The weak reset of the first cut read the centre about 2% high against the released state (design failure notes, section 1.7), and it is no longer used.

## 2 Loop

### 2.1 Function

benches/loop.sp measures the loop gain of the DDA follower in each of the two DDTAs, wired as the biquad wires them, at the operating point of the filter. Follower A takes the channel input through 100 kOhm and drives only its own TA, whose output closes on C1. Follower B drives bp with its 1 pF load. Iset and the DDA bias come from PTAT test sinks. The feedback plate runs from w to the bulk dbn inside the cell, so the loop cannot be cut from outside. The bench reconstructs Middlebrook's double injection from four AC runs at the ports: a current into w, and a voltage on each of the plates y2, y3 and y1, probing v(x.dbn). The plate pairs y1/y3 and feedback/y2 are drawn alike, so the y1 and y3 runs give the admittance of the feedback branch, and with that branch removed the two-port gives the loop as if the plate were cut at w. dbn is a labelled net of the layout for the probe.

### 2.2 Figures

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Phase margin, follower A | 70.5 deg | 71.5 deg | 81.5 deg | 80.5 deg |
| Phase margin, follower B (pm_deg) | 65.7 deg | 69.1 deg | 71.4 deg | 72.2 deg |
| Unity-gain frequency of the lower margin | 169 kHz | 156 kHz | 152 kHz | 146 kHz |
| Loop gain at 100 Hz | 33.7 dB | 33.3 dB | 31.5 dB | 31.1 dB |

Follower B, which carries bp, has the lower margin at every corner. Under mismatch (10 samples at tt) the lowest margin was 65.1 degrees. The specification's row dda_stability asks for at least 45 degrees.

## 3 Start-up

benches/startup.sp ramps vdd from 0 V to its corner value in 100 us and runs a transient from zero with no operating point. The input source and the code bits follow the supply up, enable is tied to the supply, and rst is driven as the logic drives it, high for 32 clock cycles and then low. Each of the eight floating bulks and the nodes x1, lp, bp and vcm is compared with its value at the end of the 12 ms run, and settle_ms is the latest time after the ramp from which every node stays within 5 mV of it.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| settle_ms | 0.76 ms | 0.78 ms | 0.63 ms | 0.51 ms |

The row startup allows 5 ms. At tt the last node in band is vcm, and no node moved by more than 0.006 mV in the last millisecond. A slower drift of the bulks after release, over seconds, is not covered here; the channel bench prints each bulk's drift over 7.5 ms after ready (at most 2.5 mV, section 9).

## 4 Noise

### 4.1 Function

benches/noise.sp trims the code, then runs `.noise` at bp against the input source from 200 Hz to 20 kHz, 50 points a decade, and prints the integrated output noise as bp_noise_uv. The deck names the sparse solver, because KLU gives wrong noise densities. ngspice's integrated totals per OSDI device do not add up to the output total, so the deck writes every generator's integrated noise to noise_totals.raw, and the post step tcl/noise_breakdown.tcl traces each device of the extracted netlist to its schematic instance and sums the blocks from the generators. It prints each block's total and its flicker share, the source resistor and a rest that holds every device outside the DDTAs. The deck also writes the output noise density to noise_density.dat, and the ac deck writes the response at the trimmed code to ac.dat, for the datasheet's curves.

### 4.2 Figures

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Trimmed code | 26 | 17 | 39 | 21 |
| bp_noise_uv | 108.4 uV | 104.8 uV | 124.3 uV | 135.7 uV |
| DDTA A | 73.0 uV | 70.7 uV | 81.2 uV | 90.2 uV |
| of it TA A (flicker) | 69.9 uV (18.9 uV) | 67.8 uV (18.3 uV) | 76.3 uV (20.9 uV) | 85.3 uV (21.9 uV) |
| of it DDA A (flicker) | 20.7 uV (7.4 uV) | 19.8 uV (7.1 uV) | 25.5 uV (9.2 uV) | 25.7 uV (9.2 uV) |
| of it pseudo-resistors | 1.5 uV | 0.2 uV | 11.6 uV | 13.9 uV |
| DDTA B | 79.9 uV | 77.1 uV | 93.9 uV | 101.2 uV |
| of it TA B (flicker) | 56.2 uV (17.6 uV) | 54.0 uV (17.0 uV) | 63.7 uV (20.7 uV) | 71.5 uV (21.9 uV) |
| of it DDA B (flicker) | 56.8 uV (18.7 uV) | 55.0 uV (18.4 uV) | 64.9 uV (20.8 uV) | 65.9 uV (20.9 uV) |
| of it pseudo-resistors | 3.0 uV | 0.5 uV | 23.5 uV | 28.2 uV |
| Source resistor | 1.7 uV | 1.6 uV | 1.7 uV | 1.7 uV |
| Rest (bias, vcm, DAC, mode, comparator) | 6.1 uV | 6.5 uV | 5.7 uV | 6.0 uV |

The row noise allows 150 uV and is met at every corner. The design target of 120 uV (Wakeband filter architecture, section 4) is missed at ff_hot and ff_hot_low, where the TAs' shot noise rises with their current and the pseudo-resistors' thermal noise rises as their resistance falls. Flicker is under a third of every block's total: the mirrors' area removed the first cut's dominant term.

## 5 THD

### 5.1 Function

benches/thd.sp trims the code, then runs the entry sequence in filter mode from zero and a 200 mVpp sine at 2 kHz on the input source around vdd/2, starting at 1.5 ms, after the bulk release and the hold of the entry sequence, so that no bulk is released holding a sample of the signal. The record runs to 10.5 ms with a 2.5 us step and is written by `linearize` to thd.dat. The post step takes 10 periods from 5.5 ms, 4 ms after the sine starts:

```
tclsh tcl/post.tcl thd --file thd.dat --signal 'v(bp)' --freq 2000 --start 5.5e-3 --periods 10 --name thd_pct
```

The deck also prints the DC point of each DDTA node and the headroom of each output over the same window: the least distance of X1's and lp's swing from the compliance of their self-cascode top devices, of bp's from the rails, and of every tail's VDS, each less 4 UT.

### 5.2 Figures

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| thd_pct | 0.46% | 0.64% | 0.42% | 0.44% |
| X1 headroom over 4 UT | 85.5 mV | 85.3 mV | 82.1 mV | 33.3 mV |
| lp headroom over 4 UT | 100.4 mV | 95.7 mV | 97.9 mV | 47.2 mV |
| bp headroom over 4 UT | 144.3 mV | 126.6 mV | 154.3 mV | 109.8 mV |
| Least tail VDS over 4 UT | 89.2 mV | 3.5 mV | 187.9 mV | 109.9 mV |

The row thd allows 1%. Under mismatch (6 samples at tt) THD ranged from 0.41% to 0.52%. In those samples X1 sits within 3.8 mV of the input's DC and lp within 7.6 mV. The cause of the first cut's 1.58% sample is recorded in the design failure notes, section 2.16. At ss_cold the tightest tail keeps only 3.5 mV over 4 UT at the peak of the swing.

## 6 Dynamic range

benches/dr.sp trims the code, runs `.noise` as the noise bench does and writes the integrated output noise to dr_noise.dat. It then runs the THD transient at five input amplitudes and writes v(vin) and v(bp) of each run. The post step `dr` of tcl/post.tcl measures THD and the input and output tones of each run, finds the two runs that bracket 1% THD and interpolates between them, log against log. dr_db is the rms of the output fundamental at the 1% point over the integrated output noise, both referred to bp. It fails if THD is already above 1% at the smallest amplitude or stays below it at the largest. The row is held at typical only.

| Figure | tt |
|---|---|
| Input at 1% THD (dr_input_mv) | 171.4 mV peak |
| Output at 1% THD (dr_signal_mv) | 108.9 mV rms |
| Output noise (dr_noise_uv) | 108.4 uV |
| dr_db | 60.0 dB |

The stretch row dr asks for 55 dB and is met.

## 7 Centre held over temperature and supply

benches/hold.sp trims the code at 27 C at the corner's supply, then holds that code and reads the AC centre from the released-state operating point at 0 C and 70 C, and at 0.65 V and 0.75 V at 27 C. The temperature is changed without a reset, which would restore the corner's own. temperature_hold and supply_hold print the held centre furthest from 2000 Hz, and each row allows 1920 Hz to 2080 Hz.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Code found at 27 C | 26 | 15 | 39 | 21 |
| Centre at 27 C | 1982.6 Hz | 1976.6 Hz | 1989.7 Hz | 1989.8 Hz |
| Worst over 0 C and 70 C (temperature_hold) | 1966.2 Hz | 1953.0 Hz | 1984.1 Hz | 1983.0 Hz |
| Drift from the centre at 27 C | -0.82% | -1.19% | -0.28% | -0.34% |
| Worst over 0.65 V and 0.75 V (supply_hold) | 1980.9 Hz | 1976.6 Hz | 1989.7 Hz | 1985.2 Hz |
| Drift from the centre at the corner's supply | -0.09% | 0 | 0 | -0.23% |

The largest drift, -1.19% at the slow corner, lies inside the ±1.3% that the error budget of the architecture (section 4) holds for drift. Where the supply drift reads 0 the worst point is the corner's own supply, and the other end moved the centre towards 2000 Hz.

## 8 Oscillator

benches/osc.sp trims the code and takes the AC centre, then runs the entry sequence from zero into oscillator mode with the kick, and runs 30 periods after the kick. It reads the oscillator's frequency over the last ten whole periods and prints the offset from the AC centre and its error from the design value of -3.15%, which it reads from build/logic/target.inc, where make logic writes OSC_OFFSET_PCT beside the count targets. Swings are taken about each node's own mean over the last 6 ms. The amplitude of X1, lp and bp is printed beside the compliance of each output, and compliance_margin_mv is the least distance of any swing from its compliance. The post step reads the start-up in periods from enable to 90% of the final amplitude of bp.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Trimmed code | 26 | 17 | 39 | 21 |
| Filter centre | 1982.6 Hz | 1999.6 Hz | 1986.9 Hz | 1995.1 Hz |
| Oscillator | 1921.2 Hz | 1929.5 Hz | 1931.8 Hz | 1931.1 Hz |
| Offset (its error from -3.15%) | -3.09% (+0.06%) | -3.50% (-0.35%) | -2.77% (+0.38%) | -3.21% (-0.06%) |
| X1 amplitude, compliance | 22.5 mV, 0.158 V to 0.556 V | 17.0 mV, 0.133 V to 0.522 V | 27.8 mV, 0.194 V to 0.578 V | 26.6 mV, 0.192 V to 0.481 V |
| lp amplitude | 22.6 mV | 17.1 mV | 27.6 mV | 26.3 mV |
| bp amplitude | 22.0 mV | 16.6 mV | 27.1 mV | 25.8 mV |
| compliance_margin_mv | 167 mV | 165 mV | 157 mV | 108 mV |
| startup_periods | 4.28 | 4.27 | 4.32 | 4.32 |

Under mismatch (6 samples at tt) the offset error ranged from -0.15% to +0.63% and the start-up from 2.5 to 4.3 periods. An earlier run of the osc bench alone at all four corners with 6 samples each, on the same cells (`signoff sim signoff/wakeband.toml osc` with the four corners, folder build/signoff/osc6 of 2026-12-24, not kept), gave offset errors from -0.74% to +0.73%, start-up of at most 5.35 periods and a compliance margin of at least 108.4 mV.

## 9 Channel

benches/channel.sp runs the whole channel from a 20 us supply ramp, with the logic co-simulated in Icarus through d_cosim (benches/logic_cosim.spice) and the clock from a sine through a kit buffer, from enable through the search to ready. A timer started by ready then gates the stimuli: 0.5 ms quiet, a 2 kHz burst of 50 mV peak for 3 ms, then tones of 20 mV at 1800 Hz, 2000 Hz and 2200 Hz. The post steps of tcl/post.tcl read the burst gain over 4 periods from 1.5 ms after ready and the centre from the three tones in a 5 ms window from 5.5 ms after ready. The deck also prints each floating bulk's drift over the 7.5 ms after ready. It prints the code and ready_high, 1 when ready is high at the end of the run, first; a search that ends with ready low prints nothing that is read from ready's time, so those figures and the post steps fail. A transient that the solver stops before ready + 10.6 ms and before 60 ms prints an error line and no figure, because its last code and ready are those of the moment it stopped (Design failures, section 6.1). The crossing configuration runs the bench also at ss_hot_low_wcs and with five mismatch samples at ss_cold (Crossing corners, section 3).

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| ready after enable | 39.00 ms | 37.84 ms | 38.66 ms | 38.14 ms |
| Code | 27 | 17 | 40 | 21 |
| Burst gain (channel) | +0.34 dB | +0.08 dB | -0.14 dB | -0.37 dB |
| Centre at the code (channel_centre) | 1978.2 Hz | 1969.8 Hz | 1989.1 Hz | 1979.1 Hz |
| Largest bulk drift after ready | 2.5 mV | 1.4 mV | 2.2 mV | 1.8 mV |

The rows channel (-1.5 dB to 1.5 dB) and channel_centre (1920 Hz to 2080 Hz) are met at every corner. Every search ends before 40 ms, the goal of the stretch row cal_time, which the model bench is still to measure.

## 10 Power

benches/power.sp runs the whole channel with the logic as kit cells, starting in the ready state from the logic's preload, with clk running through a kit buffer, and the core and the logic fed through their own ammeters. It averages each supply current over 2 ms after 1 ms of settling.

| Figure | tt (0.7 V, 27 C) |
|---|---|
| Supply power (power) | 1.873 uW |
| Core | 1.860 uW |
| Logic | 0.013 uW |
| DDTAs together | 2.49 uA |
| Bias block | 0.17 uA |

The row power allows 2 uW and is met. The design target of 1.7 uW is missed by 0.17 uW, the price of the noise means (design failure notes, section 2.12).

## 11 Failures met

Each failure met while building these benches is kept below with its cause and fix. The failures of the second cut and the drawn DDTA are in the design failure notes.

1. The operating point of the core failed or landed in a false state with rst low, now and then at tt (X1 near 0.31 V at some codes) and at every code at ss_cold, because the floating bulks are held by picoamperes. A 100 uV node tolerance with the floating nodes seeded at vdd/2 made tt consistent but did not help at ss_cold. A weak reset at 0.38 V converged at every trim step but read the centre about 2% high. The benches now use the hold inductors of section 1.1.
2. The follower loop is closed inside the DDTA cell, so it cannot be cut. A first estimate from the closed-loop response alone, T = G/(1 - G), gave 40 degrees for follower A, because the feedback plate carries the injected signal straight to w. The two-port reconstruction of section 2.1 gave 67 degrees and matched a cut copy of the cell.
3. The ideal PTAT sinks drove their nodes to NaN during gmin stepping at ss_cold and at the start of the supply ramp. The sinks now lose their current below 50 mV (loop) and 10 mV (start-up), as a transistor sink does.
4. ngspice's integrated noise per OSDI device did not add up to the output total (1228 uV against 400 uV at tt, code 26). The breakdown sums each device's generators, which do add up. The per-generator vectors exist only when `.noise` is given its points-per-summary argument.
5. The post line of the THD bench failed in the shell, which reads the parentheses of v(bp) as syntax. The signal names are quoted.
6. wrdata of the integrated noise writes the one value as both scale and column, which the table reader rejects as a repeated column. The dynamic-range deck writes its own two-line table with echo.
7. `.param` values are not vectors in the control section, so `$&t_stop` stopped the start-up run. Control-section values are set with `let`.
8. A sine that runs while rst is asserted leaves each bulk, on release, at the signal's value at that instant. The THD and dynamic-range transients release rst before the sine starts.
