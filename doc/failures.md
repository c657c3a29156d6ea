# Design failures

## 1 First cut

Each failure met while building the first cut is kept below with its cause and fix. Runs are named by deck and corner. Where the second cut replaced the fix, the note of section 2 that does so is named at the end.

Every figure in these notes was simulated on the schematic, by the bench and corner named beside it.

### 1.1 False operating point with the bulks released

With rst low, ngspice's DC solution of the core lands with X1 near 0.13 V and a TA bulk 110 mV away from the node its pseudo-resistor returns to (ac bench, tt). The pseudo-resistors carry picoamperes at the operating point, below the current tolerance at which ngspice declares convergence, so Kirchhoff's law at the bulk nodes is not met at that point (1.6 pA missing at TA A's plus bulk). Nodesets at the true values, a DC sweep of the reset gate, a longer transient operating point and tighter tolerances all land in the same false state. Linear resistors of 1e11 Ohm converge, and so does the same core with the reset asserted.

A transient started in reset and released stays at the true point: X1 moved by 0.6 mV over 300 ms after release at tt. Transient benches therefore start from the operating point in reset, as the logic does. Small-signal benches hold the reset gate at a weak level (0.30 V at tt, 0.38 V at ss_cold, 0 V at the hot corners), where the switch is about 10 GOhm. At 0.34 V the ss_cold point still failed at some trim codes. The switch lies beside each pseudo-resistor, so it adds a current in quadrature to that of the smallest input plates. At 10 GOhm against a 0.6 pF plate that is about 1.3% at 2 kHz, and it moved the trimmed centre by 1.7% between 0.38 V and 0.40 V at ss_cold (ac bench). The small-signal centre frequencies carry an error of this order, the transient benches (osc, channel) do not. The level was read from the temperature in a behavioural source. The second cut holds the bulks with inductors instead (section 2.1).

### 1.2 Transient stops at the comparator trip

The osc and channel runs stopped with "timestep too small" at a comparator trip, reported at node iref (osc, tt, at 2.7 ms and at other times after small changes). The comparator's cross-coupled loads regenerate with only gate and wire capacitance on x1 and x2, faster than the step control follows. With the comparator disabled the same run completed. A 200 fF kit MIM capacitor on each of x1 and x2 slows the latch to a few microseconds and the runs complete. 50 fF was not enough at every trip. The delay this adds is constant per edge, so the counted periods are unchanged.

### 1.3 Kit n-well diode stalls the transient

The kit's ddnwpsub diode on the bulk-driven wells stalled the transient at a forward swing through its series resistance. The well capacitance is kept as an estimated wire load of 30 fF to 40 fF per well, and the diode's leakage is left out until the block is drawn.

### 1.4 Oscillator amplitude

The TA's compression scales the loss and the regeneration of the oscillator alike, so it cannot set the amplitude. The first cut's oscillation grows until the TA outputs reach their compliance, which makes the oscillator-to-filter offset depend on the corner. The project row osc_offset holds it, and it is open.

### 1.5 Channel run time

The channel bench took about 85 s for each 4 ms of transient at reltol 1e-4, which puts a whole search and burst above 20 minutes. The bench sets reltol to 1e-3, which halves the time. The logic decides on whole counted periods, so the looser tolerance moves no decision.

### 1.6 Oscillator bench stops at ss_cold

At ss_cold the osc bench stops with "timestep too small" 21 us after enable, while vcm is still within 20 mV of ground and the input wells in reset sit near it, forward-biased against their sources (osc, ss_cold). A slower enable edge, a buffered reset and a larger iteration limit each moved or kept the stop. The channel bench, whose logic drives the same sequence through kit cells, runs through at ss_cold, and so does the startup bench. The osc rows stayed open at ss_cold. Section 2.5 gives the cause and the fix.

### 1.7 Weak reset against the released state

At code 21 and tt the AC centre with the weak reset is 1989 Hz (ac bench), while a filter-mode transient released from reset, read with three tones, gives 1949 Hz, and the channel after its search gives 1943 Hz. The weak reset therefore reads the centre about 2% high. The design value of the oscillator-to-filter offset and the calibration target come from the AC figure, which is one reason the channel centre sits 2.9% low at tt.

### 1.8 Centre read from tone phases

The first channel bench read the centre from the phases of two tones at 1920 Hz and 2080 Hz, as for an ideal band-pass. The filter's phase at its magnitude peak is about -8 degrees (AC at code 21, tt), so that estimate read 1895 Hz where the magnitude centre is near 1950 Hz. The bench now fits 1/|H|^2 = a + b f^2 + c/f^2 through the magnitudes of three tones (1920 Hz, 2080 Hz, 2240 Hz), which needs no phase.

### 1.9 Time reversal in the co-simulation

The channel run printed "time reversal" errors from the Icarus shim at each output change of the logic. The kit's cell models set a 10 ps time precision, which becomes the tick of the co-simulation, and ngspice backs up by about 70 ps at such events. The co-simulation object is built from copies of the cell models at 1 ns made in the build folder, and the errors are gone.

### 1.10 Search ends at code 0 at the hot corners

At ff_hot and ff_hot_low the oscillator runs 16% and 11% above the filter centre, against 23% below it at tt. One count target then drives the search to code 0, and the centre lands at 1272 Hz and 1741 Hz (channel bench). The oscillation grows to the TA output compliance (0.48 Vpp on bp at tt), so its frequency depends on how each corner clips. The amplitude must be set below the compliance before the offset can hold. Section 2.2 gives the second cut's fix.

### 1.11 Co-simulation path lowercased

In a clone under a folder with capital letters the co-simulation smoke deck found no logic ("Unable to open input file"), because ngspice lowercases the d_cosim model line and with it the path to the compiled logic. make writes the model line with a link in a lowercase folder of /tmp, keyed by the checkout's path, and the deck passed in the next clone.

## 2 Second cut

Each failure met while building the second cut is kept below with its cause and fix. Every figure is from the schematic, by the bench and corner named beside it. The oscillator figures are offsets against the AC centre at the same code.

### 2.1 Operating point of the released bulks

The weak reset read the centre 2% high (section 1.7). With rst low and no weak reset, the operating point still failed (ac bench, tt, code 21: gmin and source stepping failed). A larger gmin, an absolute tolerance of 1e-16 and nodesets did not help. Each floating node (the eight bulks and vcmf) now gets a 1 TH inductor to the node its reset ties it to, in benches/bulk_hold.inc. At DC it holds the bulk where the open reset leaves it, and from 200 Hz up its admittance is below 1 fS. The released bench reads the centre from a transient released from reset with three tones, and the two agree within 0.06% at the four corners. Transient benches start from zero with `uic`, so the inductors carry no current there.

### 2.2 Oscillator frequency following its amplitude

With every damping term on X1 and a plain gate-driven pair as the negative conductance, the oscillator started at 2002 Hz and settled at 1901 Hz as the amplitude grew to 90 mV (osc, tt, code 26, filter at 1999.7 Hz). The shift grows with the amplitude, because the TAs compress and the loop sees less transconductance. A pair sized to stop at about 40 mV needs a small-signal gain of only 1.1 times the loss, which varies with the corner: the oscillator died at ff_hot and ff_hot_low. The pair now drives diode loads with cross-coupled copies at 0.7 of their size, which give 3.3 times the small-signal gain for the same saturated current. The amplitude is 16 mV to 27 mV, set by the saturated current over the TA's transconductance, and the offset is -1.26% at tt and -1.27% to -1.86% at the other corners.

### 2.3 Phase of the negative conductance

With 4 um by 8 um loads the negative conductance lagged by a few degrees at 2 kHz, and its reactive part moved the oscillator 0.3% down at tt and 0.5% at the hot corners (osc). Loads of 1 um by 2 um put their poles near 1 MHz. An ideal tanh conductance in its place gave -0.93% at tt, so the loads now cost about 0.2%.

### 2.4 Oscillator dead after a pair-size slip

Twice a size change reached only one device of the matched pair (the nfet inputs xlin and xlref, and the cross-coupled loads xlxa and xlxb). The mismatch in the pair's offset or in its positive feedback stopped the oscillation at every corner (osc). Sizes are now set by instance name with a script that checks every name is found once, and the mismatch samples of the osc bench cover the pair.

### 2.5 Oscillator bench stopping after enable at ss_cold

The first cut stopped with "timestep too small" at node iref 21 us after enable at ss_cold. At that moment the nfet gate line reached the vcm buffer's threshold and the buffer turned on, while vcm was still at 18 mV and TA A's wells, reset to nodes near vcm, sat 0.265 V below their sources (a forward bias beyond the 0.25 V of the headroom rules). The bench's ideal reference sink held 100 nA into iref through that step (the first cut's osc deck rerun with iref, vcm and the well voltages saved). With the second cut's cells and the same ideal sink, the bench started from its operating point ran through at ss_cold but stopped in the same way at the ff corners when started from zero. Two changes remove the cause. The benches now draw iref through a sink that loses its current below about 50 mV, as a transistor sink does, and ramp the supply up in 20 us before enable, so that the run starts where a powered-down chip has it. In the core, the DAC gate line now charges from a 40 nA reference into a 64-unit diode (section 2.6). The osc bench runs at the four corners and under mismatch.

### 2.6 Calibration lost at ss_cold by a late Iset

With the first cut's 10 nA DAC reference, the DAC gate line (about 24 pF of thick-oxide gate) took 0.8 ms to charge at ss_cold. Iset arrived just before the bulk release, vcm was still 70 mV low, and TA B's bulks were released at 0.25 V. In oscillator mode X1 then sat 72 mV below vcm and the loop never oscillated (osc, ss_cold). The DAC reference is now 40 nA into a 64-unit diode with the same unit current, and Iset arrives 0.3 ms after enable at ss_cold.

### 2.7 Bulk drift with high pseudo-resistance

Pseudo-resistors of 1 um by 1 um (10 times the first cut's resistance) lowered their noise but held each TA bulk up to 23 mV from its node at tt (25 fA times 0.9 TOhm, ac bench with bulk_hold at tt), settling over seconds, and the filter centre moved 0.7% over 40 ms after release at ff_hot_low (released, with tones read in 5 ms windows). The TA pseudo-resistors went back to 4 um by 0.5 um, whose leakage times resistance stays within 2.5 mV, and the total noise rose by only 1 uV at ff_hot_low (noise).

### 2.8 Oscillator offset spread from the pseudo-resistors' lead

At the hot corners the pseudo-resistors (1.3 GOhm against 4 pF of bulk) give the TA a phase lead of about 1 degree at 2 kHz, while at tt and ss_cold the mirrors' lag dominates (TA characterisation at 2 kHz: lag 1.39 degrees at tt, 0.10 degrees at ff_hot_low). The filter's peak moves with the loop's excess phase and the oscillator does not, so the offset spread 1.0% over the corners (osc). The TA plates are now twice the size the weights need (7.6 pF on each bulk), which halves the lead, and the spread is 0.6% (osc, four corners).

### 2.9 Operating point failing under mismatch

Under mismatch the operating point failed at some trim codes (ac, thd and osc, tt samples 1, 2 and 5). A run without the negative-conductance devices converged, and the node that failed was the source of its nfet pair. With the tail off and the loads pulled to vdd, that node is held only by femtoamperes. A pfet now holds it at vdd when lim is low, where both pair devices have VDS of zero and a negative VGS. Every sample then converged without any shunt conductance.

### 2.10 Tails below 4 UT at ss_cold

With 200 mVpp in, the DDA B tail kept only 78 mV and the TA tails 87 mV at the peak of the swing at ss_cold, against 94 mV for 4 UT (thd, ss_cold). The TA input and degeneration devices went from W/L 16 to 32 and the DDA inputs from 12 to 24, which lowered their sources by about 27 mV. The least tail headroom is now 3 mV above 4 UT (thd, ss_cold).

### 2.11 TA output conductance

With four-to-one self-cascodes the TA's output conductance was 50 nS at tt, 15% of the X1 loss, and Q fell to 1.63 (ac, tt). The nfet self-cascode top devices now have 12 times the W/L of the bottom ones, and the output conductance is 19 nS at tt.

### 2.12 Noise budget

The plan's means (TA B at a weight of 0.60, 1.5 times the current, larger mirrors, filtered vcm) gave 148 uV at tt and 153 uV at ff_hot_low (noise, code 26), against a design target of 120 uV. TA A alone gave 86 uV against its budget of 60 uV, and its six mirror devices each contribute 2qI. TA B's weight went to 0.90 by taking its third plus plate from bp too (port vq), with C2 at 1.13 times C1 so that X2 still swings as far as X1. TA A runs at 4/3 of TA B's Iset (DAC output a), and the DDA B bias doubled. The noise is 104 uV to 135 uV over the corners (noise) at 1.89 uW (power, tt), so the 120 uV and 1.7 uW design targets are not both met. The limits of 150 uV and 2 uW are met.

### 2.13 DAC output a ratio

Output a's units first had fingers 4/3 as wide as output b's. The narrow-width effect made seta 1.366 times setb at code 26 instead of 1.333 (dac_tb, four corners). Every unit now has fingers of 1.4 um, four on output a and three on output b and the diode.

### 2.14 Channel run time

The channel bench took 16 min 22 s of CPU for 48 ms at tt with the clock from a pulse source (channel, tt, while other runs shared the cores). Each corner of the pulse is a breakpoint that cuts the step, so the run took about 50 steps a clock period. The clock now comes from a sine through the kit buffer, as from a crystal oscillator, and the deck uses trapezoidal steps. The same run took 6 min 36 s and gave the same code and ready time.

### 2.15 Oscillator dead under mismatch

On the extracted DDTA, mismatch sample 3 did not oscillate at ss_cold and ff_hot_low, and two ff_hot samples had not settled their amplitude by the end of the run (osc, four corners with six samples each). The negative conductance's pair compared X1 with vcm. Under mismatch X1's own DC sits up to 7 mV from vcm in filter mode, and the pair's own offset reached 6.9 mV (operating points of each sample rerun in oscillator mode, with the pair's balance point found by a DC sweep of X1). The pair saturates within about 8 mV, and at DC its negative conductance is about half the conductance of X1, which doubled the offset of sample 3 to 14.7 mV. The oscillation amplitude is about 20 mV, so the pair stayed saturated and had no small-signal gain left.

Three changes were tried on the schematic at ss_cold with six samples. Both pair gates coupled through plates, with pseudo-resistors and reset to vcm, left three of six samples dead, because the gates were reset while X1 was clamped to vcm and X1 then moved to its own DC. The pair compared with w (DDA A's output, which carries part of X1's offset) and sized 4 um by 4 um left one sample dead. A reference lr, tied to X1 by a switch and held by a 1 pF plate and a pseudo-resistor, made every sample oscillate at ss_cold on the schematic, but on the extracted DDTA it left four of six dead. With X1 free and X2 still clamped, TA B drove its output current into the clamp and pulled vcm 8 mV low until the clamp opened, and lr, held on a plate to vcm, moved with it.

The integrator clamps are gone. X1 and X2 settle at their own DC while the bulks are reset, and the clamp signal of the entry sequence now releases the hold of lr, 8 clk periods after the bulk release, so lr takes X1's DC. The pseudo-resistor behind the hold has a time constant of 150 ms at ff_hot and minutes at ss_cold, so it adds no phase at 2 kHz and keeps lr at X1's DC between calibrations. The pair is 4 um by 4 um. Every sample at ss_cold and ff_hot_low then oscillated (osc, extracted), and the design value of the offset went from -1.98% to -2.28%, the middle of the spread.

That left sample 6 dead at ff_hot and ff_hot_low, where the pair's own offset reached 5.7 mV against a saturation range of about 8 mV (the pair's balance point found by a DC sweep of X1 with lr held by a source). The offset came from the loads of the pair, which were 1.5 um by 3 um. They were enlarged to 2.5 um by 5 um for the diodes and their copies and 1.75 um by 5 um for the cross-coupled devices, about 2.8 times the area for about 0.6 times the offset. The larger loads add a pole that moved the oscillator-to-filter offset by about -0.87%, and the design value went from -2.28% to -3.15%. With them every sample of every corner oscillated and met the start-up, offset and compliance rows (osc, extracted, four corners with six samples each, 4 min 58 s on 8 cores).

Two faults of the bench were met on the way. With lr tied by the operating-point inductor to X1, ngspice failed the operating point at some trim codes; the inductor now ties lr to vcm, as the hold does at start. The swings of bp, X1 and lp were taken about vcm, so an output whose DC sat a few millivolts from vcm read a larger amplitude than it had; each swing is now taken about the node's own mean over the last periods.

### 2.16 THD under mismatch

In the first cut tt mismatch sample 3 gave 1.58% THD against 0.46% nominal (thd, six samples at tt). The first cut's thd deck was rerun on its schematic from a scratch checkout of the first cut, with the DC point and ngspice's Fourier analysis of each DDTA node added (not kept). In sample 3 X1 sat 27 mV above vcm, lp 37 mV and bp 34 mV, while DDA A's output wa stayed within 6 mV of the input. The second harmonic of X1 was 6 times the nominal one (1.46 mV against 0.24 mV), bp carried it (1.42 mV), and wa's distortion stayed at 0.03%. At DC each integrator's TA must see no net input, so X1's DC is TA B's input offset over its plate weight, and lp's is TA A's over its weight. With the first cut's weights of about 0.45 and its small mirrors these offsets reached about 30 mV, and X1 swung 92 mV about a point 27 mV off centre, into the asymmetric part of TA A's output stage. The cause is thus the TAs' offsets as multiplied by their small weights, not a single device.

The second cut raised TA B's weight on X1 to 0.90 and TA A's on lp to 0.60, doubled the W/L of the TA inputs and gave the mirrors ten times the area (section 2.12 and 2.10). In the same six samples X1 now sits within 3.8 mV of the input's DC, lp within 7.6 mV and bp within 4.6 mV, and THD is 0.41% to 0.52% (thd, six samples at tt, extracted DDTA, sign-off run of the README).

## 3 Drawn DDTA

Each failure met while drawing the DDTA and simulating it extracted is kept below.

### 3.1 Offset shifted by the extraction

With the extracted DDTA in place of the schematic, the oscillator-to-filter offset moved from about -1.23%, the design value taken from the schematic, to -1.76% at tt (osc, tt). The extracted netlist adds 2521 fF of wiring over the block. No run isolated the node that moved it, though the loads of the negative conductance are known to set part of the offset through their poles (section 2.3). The design value of the offset and the logic's count targets were moved to the extracted figure, and the schematic's estimated wire loads inside the DDTA were removed.

### 3.2 Device names of the extracted netlist

The noise and power benches named schematic devices (xcore.xddtaa.xtin1 and the like) in their saves. The extracted netlist names its devices by number and splits multi-finger devices, so both benches stopped on unknown vectors. The noise bench now writes its noise totals, and tcl/noise_breakdown.tcl traces each extracted device to its schematic device by model and terminal nets before it sums each block. The power bench prints the DDTA current as the core current less the bias, the comparator and the mode network.

### 3.4 Power bench operating point

With the reference lr held by its pseudo-resistor alone while clamp is low, the power bench's operating point failed at tt ("Transient op failed, timestep too small", sign-off run before this note). The bench starts in the ready state, where clamp is low. The deck now includes benches/bulk_hold.inc, which ties lr to vcm with a 1 TH inductor at DC as in the other filter-mode benches, and the run gave 1.873 uW (power, tt, extracted DDTA).

### 3.5 Channel bench at ss_cold

After the loads of the negative conductance were enlarged, the channel bench stopped at ss_cold with "timestep too small" at 1.345 ms, just after osc rose (sign-off run before this note, extracted DDTA). Every node voltage was saved up to that moment: after osc rose, the tail's gate line rose slowly, and its gate-drain capacitance lifted the pair's source node lsrc, left floating by its pull-up, to 0.717 V, 67 mV above the supply, before the tail conducted. lsrc then fell by 0.36 V within 5 us as the tail turned on, and the trapezoidal steps rang on it. A forward bias of 67 mV on the junctions of that node draws no current of note, so the circuit was left as it is. The same deck with gear steps or with trapezoidal steps damped by xmu = 0.4 ran through; a charge tolerance of 1e-12 C did not. The deck keeps trapezoidal steps with xmu = 0.4, and the bench met channel and channel_centre at the four corners in 5 min 7 s of wall time on 4 cores (18 min 15 s of CPU).

### 3.3 Mode bench at the cold crossing

At ss_cold with 0.75 V the mode bench stopped with "argument out of range for divide", because the current step of an off port was exactly zero. Off currents there are of the order of the solver's round-off, a few 1e-16 A. The bench floors each off step at 1 fA, so a port above 2e13 Ohm reads as that bound (crossing corners, mode bench rerun at ss_cold_high).

### 3.6 Channel plot of an empty window

The first `make channel` of the extracted DDTA drew its burst panel flat at 0 V (doc/channel_burst.png). tools/plot_channel.gp still took the window 12 ms after ready and the run's end 22 ms after it, from the first cut's channel bench, while the bench now stops 10.6 ms after ready and the table runs on as zeros. The script now stops the top panel 10.6 ms after ready and draws the burst from 1 ms after ready, inside the bench's burst window of 0.5 ms to 3.5 ms.

## 4 Model bench

Each failure met while building the model bench is kept below. Runs are named by bench, corner and run folder. The filter was simulated with the DDTA extracted from its layout and the other cells as schematics.

### 4.1 Centre growing slower than Iset

The first model took the transconductance as k·Iset, with k fitted at the reference code 26. At tt it then put the centre at code 63 2.1% above the transistor filter (agree_pct = 2.125, `signoff sim` model at tt, folder build/signoff/model_try), while the codes near 26 agreed. The input pairs leave weak inversion as Iset grows across the DAC's range, so Gm grows more slowly than Iset. The model now scales each Iset by 2/(1 + sqrt(1 + 4·Iset·inversion)), with the inversion term fitted to the AC centres at codes 8 and 56 (about 9.3e5 per ampere at tt). At tt the worst of codes 0, 32 and 63 and the picked code then agreed within 0.044% (folder build/signoff/model_all3).

### 4.2 Comparator dead under mismatch at ss_cold

In the first runs at every corner with mismatch, sample 1 at ss_cold never toggled comp, so the search ran without a count and the model bench had no offset to measure. bp swung from 301 mV to 334 mV about a mean of 317 mV, while the comparator's reference input sat at vcm, about 325 mV. The oscillation of 16 mV amplitude around a mean 8 mV below the reference did not reach the upper trip. The mean of bp differs from vcm by the offsets of the TAs, which mismatch moves by several millivolts. The comparator now compares bp with a reference held from bp itself: while the comparator is off, an nfet switch joins its reference input to bp, and a 1 pF MIM capacitor to vcm holds that level once the comparator is enabled, with a hv pfet pseudo-resistor from bp keeping the held level on bp's mean. The comparator then trips about the oscillation's own centre, and sample 1 at ss_cold calibrated to 1998.7 Hz (folder build/signoff/model_all3). The section on the comparator in the block notes gives its new trip levels.

### 4.3 Operating point failures with a held reference

Before the tracking switch, the held reference was given its operating point by a 1 TH inductor, as the bulks are in the filter-mode benches (the bulk hold include). Tied to bp it stopped the operating point at tt sample 2 at code 8, and tied to vcm it stopped the operating point at ss_cold (model bench runs before the note). A node held by a capacitor between two driven nodes has no DC path, and an inductor to a node that moves with the code leaves the solver a near-singular loop. The tracking switch gives the node a DC path in every bench, and the bulk hold include returned to its earlier content.

### 4.4 Too few oscillator periods at ff_hot

At ff_hot the block run at code 26 oscillates at about 1.7 kHz, and a window from 12 ms to the end of the 18 ms transient held only nine periods where the bench asks for ten, so the run failed to read the offset. The window now opens at 10 ms, 8.7 ms after the kick, and holds thirteen periods at 1.7 kHz.

## 5 Whole search at the slow crossings

Each failure met while running the whole search at the crossing corners is kept below. Runs are `signoff sim char/crossings.toml channel` (or `signoff/wakeband.toml` for the sign-off corners), with the DDTA extracted from its layout, the other cells as schematics and the logic co-simulated, in the run folders named under build/search unless another folder is named. The runs repeated to 4 ms are the channel deck of such a run at ff_hot_low, cut at 4 ms with vcm, X1 and bp saved, once for each cell.

### 5.1 Comparator losing bp's oscillation during the search

With the comparator of section 4.2, the channel bench ended its search with code 26 and ready low at ss_hot_low_wcs (ss, 0.65 V, 70 C, MIM, resistor and HBT at wcs) and in samples 1 and 4 of five at ss_cold (folders held_ss_hot_low_wcs and held_ss_cold). The comparator tripped 6 mV to 9.5 mV either side of a reference held once, when it turned on. At ss_hot_low_wcs bp oscillated 17 mV to 20 mV peak while its centre drifted from 320.8 mV 2 ms after enable to 329.3 mV at 41 ms, as the released bulks settled, so the lower swing ended inside the falling trip. In samples 1 and 4 at ss_cold bp oscillated only 9 mV to 11 mV peak, and less at the lower codes of the search, about the trip levels. The margin was the trip levels against swings of 8 mV to 20 mV, eaten by a drift that a held level does not follow.

The reference now follows bp through a low-pass of about 2 ms, whose resistor is a weak-inversion nfet biased by a replica at a current proportional to absolute temperature, so that its resistance holds at every corner. The cross-coupled loads are 1.06 times the diodes rather than 4/3, for about 2 mV either side, and the pair and the loads have four times their area, for an offset of about 1 mV (one sigma). The latch capacitors are 100 fF, half the 200 fF of section 1.2, because the larger loads add gate capacitance of their own and each femtofarad widens the trips at the input's slope. Four attempts led there:

1. Replica from vcm, with its current returned by a copy of the nfet bias, hysteresis at 1.1 and 200 fF (folders track1_ss_hot_low_wcs and track1_ss_cold): ready at ss_hot_low_wcs with code 31 and the centre at 1952.7 Hz, and in all five ss_cold samples with codes 16 to 17 and centres of 1947.8 Hz to 1966.2 Hz. The block bench under the kit's mismatch, seeds 1 to 24 at ss_cold on a copy of the cell (runs not kept), put the trips up to 6.2 mV from the reference, with an offset of 1.0 mV (one sigma), against 8 mV of oscillation.
2. Hysteresis at 1.06 and 100 fF (folders track2_ss_cold and track2_fast): the trips in the same mismatch run came within 4.7 mV, and all five ss_cold samples and tt calibrated, but at ff_hot_low the oscillation died twice after the kick and the search ended with code 26 and ready low. The ff_hot_low run repeated to 4 ms with vcm saved (folder probe_ff_hot_low_track2) showed vcm at 232 mV, against 327 mV with the comparator of section 4.2, until the comparator turned on: with the comparator off its replica's gate was held at vss, and its 31 thin-oxide units leaked from vcm. Attempt 1 had the same leak, and was run at the slow corners only.
3. The replica's current into inp, with no return, and its gate held on inp while off (folders track3_fast, track3_ss_hot_low_wcs and track3_ss_cold): every corner calibrated, but the 1 nA left in bp moved X1 under the negative conductance's held reference. In the ff_hot_low run repeated to 4 ms the oscillation shrank to 10 mV peak (folder probe_ff_hot_low_track3), where the comparator of section 4.2 let it grow to 25.7 mV (probe_ff_hot_low_held) and the same cell with the replica replaced by an ideal gate source on inp gave 26.1 mV (probe_ff_hot_low_track3_ideal_gate).
4. A second 1 nA copy, mirrored by thick-oxide nfets, draws the replica's current back out of inp, a switch cuts the replica from its source while off, and the units are a quarter of the size, so that the replica's gate charges within tens of microseconds. A thin-oxide return held off had leaked bp down by 2 mV at ff_hot_low, and the replica's source, while the comparator was off, gave inp a path into the bias through the pfet copies, which moved bp by 0.5 mV. In the 4 ms run bp now sits at 326.16 mV before the search, where it sat at 326.17 mV with the comparator of section 4.2, and the oscillation grows to 27.0 mV peak (probe_ff_hot_low_track4).

With attempt 4 the sign-off run of 2026-12-25 (folder build/signoff/wakeband) passed every row, the channel bench calibrating to codes 27, 17, 40 and 21 at tt, ss_cold, ff_hot and ff_hot_low. `make crossings` on the same day (folders build/crossings/channel_ss_hot_low_wcs and channel_ss_cold_mismatch) raised ready at ss_hot_low_wcs with code 32 and the centre at 1972.0 Hz, and in all five ss_cold samples with codes 16 to 18 and centres of 1961.8 Hz to 1982.2 Hz. `make comparator-mismatch` put the trips within 4.93 mV of the reference over 24 seeds at ss_cold.

The larger pair and the 2 pF of the reference, which the off switch ties to bp in filter mode, load bp there as well: against the sign-off run before the change, bp_gain rose by 0.09 dB at tt, THD at ss_cold went from 0.64% to 0.67%, and noise at ff_hot_low from 136.2 uV to 136.6 uV, every row still met.

The crossing configuration keeps the rows that show the fault: channel_ready at every corner the channel bench runs, channel_ready_mismatch and channel_centre_mismatch at ss_cold with five samples, and comparator_edges_drift and comparator_edges_drift_down on the block bench (6 mV at 2 kHz on a drift of 10 mV in 20 ms).

## 6 Signals on vin

Each run below is the deck of a run of the sign-off of 2026-12-25 (folder build/signoff/wakeband: DDTA extracted from its layout, the other cells as schematics, the logic co-simulated in the channel bench) with only the source on vin changed, run by ngspice on 2026-12-25 with signoff's start-up file, in the folder under build/search that is named.

### 6.1 Search stopped by a tone on vin

A 2 kHz tone of 200 mVpp, added to vin from the start of the channel bench at tt, stopped the search (folders vin_tone_search_tt_100m_vsin_step1u and vin_tone_search_tt_100m_vsin_gear). After the kick bp sat still near 310 mV, 39 mV below the centre of its oscillation in the same deck without the tone (folder vin_tone_search_tt_0, code 27, ready 39.52 ms after enable), neither kick started the oscillation, and the search ended with code 26 and ready low. A tone of 20 mVpp let the search find code 27, ready 39.55 ms to 40.07 ms after enable, in three runs at two phases (folders vin_tone_search_tt_10m_vsin, vin_tone_search_tt_10m_vsin_step1u_ph0 and _ph90). No amplitude between the two was run, and no other corner.

Cause: until osc rises the mode network passes vin to DDTA A, while rst releases the bulks and clamp holds the negative conductance's reference from X1 (Datasheet, section 5.1). A tone on vin moves X1 when clamp falls, so the reference is held off X1's centre. bp held still 39 mV off its centre fits that; X1 and the held reference were not saved.

With the deck's own integration (trap, xmu 0.4, step up to 2 us) the transient stopped with 'timestep too small' at 1.342 ms, at the end of the kick, in each run with the tone in the deck's behavioural source on vin, at 20 mVpp and at 200 mVpp, and in the run of 200 mVpp from a sine source in series (folders vin_tone_search_tt_10m, vin_tone_search_tt_100m and vin_tone_search_tt_100m_vsin). The deck then printed code 26 and ready_high 0 from the partial run; signoff fails such a run on the message, but the printed figures read as a search that ended. The channel bench now prints an error line and no figure when the transient stops before ready + 10.6 ms and before 60 ms (Filter benches, section 9). The 20 mVpp run from the series source ran through with the deck's integration (vin_tone_search_tt_10m_vsin), and the other runs above with the largest step set to 1 us (names ending in step1u and _ph0 or _ph90) or with gear integration (name ending in gear).

Fix: none in the circuit. The datasheet asks for vin at its DC level from a rise of enable or calibrate until ready (Datasheet, sections 3 and 5.3). A fix at the cause would take vin off DDTA A before clamp falls; it is not made.

### 6.2 Response below the band

The released bench with its three tones replaced by 20 mV peak at 50 Hz from 1.5 ms, and run to 65 ms, at the code it trims (folders lowband_50hz_CORNER), gave bp the 50 Hz tone at -21.3 dB at tt, -21.1 dB at ss_cold, -10.9 dB at ff_hot and -8.7 dB at ff_hot_low, read by a least-squares fit of a line and the 50 Hz tone to vin and bp from 25 ms to 65 ms. A band-pass of Q 2 at 2 kHz gives -38 dB at 50 Hz, and the ac bench of the same sign-off run gives -18.6 dB to -20.0 dB at 300 Hz. The small-signal benches hold each floating bulk through a 1 TH inductor and read from 200 Hz up (Filter benches, section 1), so they do not show it.

Cause: at the hot corners bp lags vin by 70 degrees and carries 10 dB to 13 dB more than at tt, which points to the leakage that sets the floating bulks, as it grows with temperature; the runs do not separate it from other paths. At tt and ss_cold the -21 dB, within 8 degrees of vin's phase, was not traced to its source.

Fix: none in the circuit. The datasheet gives these figures beside its response curve.
