# Bias, comparator and DAC

## 1 Design

Three plain blocks sit around the biquad. The bias block turns the 100 nA reference current into the DDTA, comparator and DAC bias currents, makes the mid-supply reference vcm and a filtered copy of it, vcmf, for the input plates. The comparator squares the band-pass output in oscillator mode for the calibration logic. The DAC sets Iset of both DDTAs from the 6-bit trim code. Each is one hand-written subcircuit in cells/ (bias.spice, comparator.spice, dac.spice) built from kit devices, with junction areas computed by the kit from w and ng and with estimated wire loads in their own section at the end.

Thick-oxide devices are used wherever a device must be off in some state, because at ff_hot a thin-oxide nfet leaks about 1 nA per um of width at VGS = 0 and the thick-oxide devices leak femtoamperes. Thin-oxide devices are used where the 0.65 V supply at ss_cold leaves no room for the thick-oxide threshold. Every figure below is from the schematic.

## 2 Bias

### 2.1 Function

The reference current is drawn out of iref by the chip's sink and flows through a pfet diode of ten 10 nA units. That diode stays on iref in every state, so the sink always sees a defined node. Its gate line reaches the pfet mirrors through a transmission gate. A pfet mirror of four units sources iu into the DAC, and one of two units feeds a thick-oxide nfet diode of four 5 nA units. Copies of that diode sink ida (six units), idb (twelve units), icmp (four units) and the 10 nA tail of the vcm buffer. idb is twice ida because the noise of DDA B reaches bp over the whole band.

vcm comes from a divider of two identical pfet strings, each of four series diodes in its own n-well tied to the string's upper end. Both strings see the same terminal voltages only at vdd/2, whatever their current, so the divider is exact at every corner and its current can be small. A five-transistor follower buffers it onto 11.6 pF of cap_cmim decoupling, split between vdd and vss so that vcm follows vdd/2 at high frequency. The mirror and the inverting input of the follower are three times the non-inverting side. At rest the pair balances at equal current density, and at enable the whole tail reaches the non-inverting side, so the output sources three times the tail while it slews from vss. vb is strapped to vss in metal.

vcmf feeds only the DDTA input plates that never switch. It is joined to vcm by a pseudo-resistor of two anti-parallel thick-oxide pfet diodes and carries 9.7 pF of its own decoupling, so neither the divider nor the buffer reaches the plates in the band. While rst is high an nfet shorts vcmf to vcm, so every enable starts vcmf at vcm. After rst falls vcmf drifts slowly, which moves no operating point because the plates pass only its AC part.

When en is low the pfet gate line is pulled to vdd, the nfet gate line, the divider tap and vcm are pulled to vss, and the divider is opened at its top. No output carries current and every gate line is held. rst comes from the logic, which times it for the DDTA bulks as well.

### 2.2 Ports

The ports are listed below in order.

| Port | Direction | Description |
|---|---|---|
| iref | input | 100 nA at 27 C, proportional to absolute temperature, drawn out by the chip's sink |
| en | input | logic level, low turns every bias off |
| rst | input | logic level, high shorts vcmf to vcm |
| vcm | output | vdd/2, decoupled, for switch ends, the comparator and the DDTA oscillator reference |
| vcmf | output | vcm behind a pseudo-resistor into 9.7 pF, for the fixed input plates only |
| vb | output | gate bias of the bulk-driven pfets, strapped to vss |
| ida | output | 30 nA, sunk from the ibias pin of DDTA A |
| idb | output | 60 nA, sunk from the ibias pin of DDTA B |
| icmp | output | 20 nA, sunk from the comparator ibias pin |
| iu | output | 40 nA, sourced into the DAC iu pin |
| vdd, vss | supply | 0.65 V to 0.75 V |

### 2.3 Devices

Devices are listed below with their sizes in um and the reason for each. A width with fingers (ng) is the total width.

| Instances | Device | W / L, ng | Reason |
|---|---|---|---|
| xref | sg13_lv_pmos | 10 / 10, 10 | ten 10 nA units, VSG 0.40 V at ss_cold |
| xiu | sg13_lv_pmos | 4 / 10, 4 | four units, charges the DAC gate line in 0.3 ms at ss_cold |
| xnfeed | sg13_lv_pmos | 2 / 10, 2 | two units into the nfet diode |
| xpgn, xpgp, xpgoff | lv nmos and pmos | 0.5 / 0.5 | gate line pass and pull-up, they carry no DC current |
| xndiode, xicmp | sg13_hv_nmos | 40 / 2.5, 4 | 5 nA units with VGS near 0.5 V at ss_cold, which keeps the diode saturated at ff_hot |
| xida | sg13_hv_nmos | 60 / 2.5, 6 | six units |
| xidb | sg13_hv_nmos | 120 / 2.5, 12 | twelve units |
| xrefa1 to xrefb4 | sg13_lv_pmos | 0.15 / 10 | four in series per string, near 4 nA at ff_hot and 14 pA at ss_cold |
| xbfina, xbfinb | sg13_lv_nmos | 0.15 / 10 | follower input, the series pair holds VGS near 4 UT at ff_hot |
| xbfouta, xbfoutb | sg13_lv_nmos | 0.45 / 10, 3 | three units, balances the pair at equal density |
| xbfld, xbfmr | sg13_lv_pmos | 2 / 8 and 6 / 8, 3 | one and three units, the output slews at three times the tail |
| xbftail | sg13_hv_nmos | 20 / 2.5, 2 | two units, 10 nA |
| xcdhi, xcdlo | cap_cmim | 62 / 62 | 5.8 pF each, bottom plates on the rails |
| xrcf1, xrcf2 | sg13_hv_pmos | 1 / 1 | pseudo-resistor from vcm to vcmf, as the DDTA bulks |
| xrcfsw | sg13_lv_nmos | 2 / 0.5 | vcmf reset, VGS near -vdd/2 when off |
| xcdf | cap_cmim | 80 / 80 | 9.7 pF on vcmf |
| xenp, xenn, off devices | hv pmos and nmos | 1 to 2 / 0.4 to 0.45 | femtoampere leakage when off |

### 2.4 Performance

The figures below were measured with char/bias_tb.sp through char/run_block.sh, in the run folders build/char/bias_tb/tt, ss_cold, ff_hot and ff_hot_low. The tt, ss_cold and ff_hot_low runs are from `make blocks`, the ff_hot run from `char/run_block.sh bias_tb ff_hot`. The testbench sinks iref with a current proportional to absolute temperature, drives en and rst through kit buffers, loads ida and idb with copies of the DDTA bias diode and icmp with a copy of the comparator's, feeds iu into the DAC itself, and puts 5 pF on vcmf for the plates it feeds in series with their bulks. The operating point and the AC runs have en high and rst low, with a 1 TH inductor from vcmf to vcm that holds vcmf at DC where the reset leaves it.

The transient starts from zero under a 20 us supply ramp with en low and rst high. en rises at 0.2 ms and rst falls 32 clk cycles (0.98 ms) later, as the logic drives them. Start-up is the time from the en edge until ida, idb, icmp and iu are within 2% of their final currents and vcm and vcmf within 10 mV of vdd/2. The en-low figures are read 10 us before the edge. They are bounds, because the nodes of a block that is off are still settling on femtoamperes 0.18 ms after the ramp.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| ida | 29.92 nA | 26.77 nA | 34.67 nA | 34.47 nA |
| idb | 59.76 nA | 53.47 nA | 69.24 nA | 68.85 nA |
| icmp | 19.94 nA | 17.84 nA | 23.10 nA | 22.97 nA |
| iu | 39.96 nA | 36.13 nA | 45.86 nA | 45.78 nA |
| Supply current, iref included | 170.2 nA | 153.4 nA | 198.7 nA | 196.6 nA |
| Supply current less iref and iu | 30.3 nA | 26.2 nA | 38.5 nA | 36.5 nA |
| vcm current (divider and follower) | 10.3 nA | 8.2 nA | 15.5 nA | 13.6 nA |
| VSG of the reference diode | 0.341 V | 0.403 V | 0.263 V | 0.263 V |
| vcm - vdd/2 | +0.35 mV | -0.58 mV | +2.33 mV | +2.41 mV |
| vcm impedance at 2 kHz | 4.4 MOhm | 5.0 MOhm | 4.1 MOhm | 4.5 MOhm |
| vcmf / vcm at 200 Hz | 3.2e-4 | 3.4e-4 | 3.6e-3 | 4.4e-3 |
| vcmf / vcm at 2 kHz | 3.2e-4 | 3.4e-4 | 4.7e-4 | 5.6e-4 |
| Start-up from en | 0.56 ms | 0.73 ms | 0.52 ms | 0.41 ms |
| vcmf - vcm, 0.1 ms after rst falls | -0.48 mV | -1.36 mV | -0.50 mV | -0.18 mV |
| vcmf - vcm, 1.1 ms after rst falls | -0.61 mV | -1.61 mV | -0.68 mV | -0.24 mV |
| ida, idb, icmp with en low, at most | 21, 26, 13 pA | 18, 23, 12 pA | 35, 66, 24 pA | 35, 66, 24 pA |
| iu with en low, at most | 2.3 pA | 0.26 pA | 55 pA | 53 pA |
| Supply current less iref, en low, at most | 0.025 nA | 0.002 nA | 1.84 nA | 1.81 nA |

The supply current is the current into the block's vdd pin. The currents sunk through ida, idb and icmp come from the supplies of the DDTAs and the comparator and are not in it. With en low the reference diode still carries the chip's reference current, which is the only current left besides leakage. In the core the power bench (`signoff sim signoff/wakeband.toml power --corner tt`) reads 170.2 nA in the block's devices on vdd, as the block run does.

The last output to settle is vcm at every corner, because at enable it charges vcmf and the plates through the reset switch as well as its own decoupling. Start-up ends at least 0.24 ms before rst falls. At tt and ss_cold the share of vcm at vcmf is flat from 200 Hz to 2 kHz and is set by the capacitance across the pseudo-resistor. At the hot corners the pseudo-resistor puts the corner near 1 Hz. Within 0.1 ms of the fall of rst vcmf moves below vcm by up to 1.4 mV, and the gap grows by at most 0.3 mV over the next millisecond.

## 3 Comparator

### 3.1 Function

The comparator is a thin-oxide nfet pair with pfet loads that are cross-coupled at 1.06 times the diodes. The latch trips where the pair currents differ by that ratio, n·UT·ln 1.06, about 2 mV either side of the reference. Copies of both load currents meet at the second-stage node, which swings rail to rail, and a thick-oxide inverter drives out. out is high when inp is above the reference.

The pair does not compare inp with inn. Its second gate sits on a reference node ref that follows inp through a low-pass, so the latch trips about the oscillation's own centre while that centre drifts. The resistor of the low-pass is a thin-oxide nfet, xrtrk, in weak inversion, into 2 pF to inn, which gives a time constant of about 2 ms. xrtrk's gate sits one replica VGS above inp: the replica is 31 units of xrtrk in parallel, carrying 1 nA from a long copy of the bias diode into inp. xrtrk's conductance is then (1 nA / 31) / UT, about 0.8 GOhm, at every corner, because the bias current is proportional to absolute temperature, as UT is. A second copy of the same 1 nA, mirrored by long nfets, draws the replica's current back out of inp, so bp carries only their mismatch. While the comparator is off, a switch holds xrtrk's gate on inp, so at enable the replica's gate charges by its VGS alone.

bp's centre drifts by up to 9 mV during a search at ss, 0.65 V, 70 C, and its oscillation is as small as 8 mV peak at ss_cold under mismatch (Design failures, section 5.1). Because xrtrk's gate follows inp, it conducts more while inp is above ref than below it, and ref settles a little above the centre of a large oscillation. An nfet switch ties ref to inp while the comparator is off, so ref starts on inp when en rises and no node of the comparator floats in filter mode. Neither vcm nor bp may carry the replica's current or leak into it: a nanoampere there moves vcm, or X1 under the negative conductance's held reference, and shrinks or stops the oscillation at ff_hot_low (Design failures, section 5.1). The return is therefore thick-oxide, and a switch cuts the replica from its source while off, so that no path runs from inp into the bias.

The 20 nA drawn out of ibias passes a pfet diode of 2 um by 8 um. A half-size copy feeds a thick-oxide nfet diode, whose copies set the 25 nA tail and the second-stage sink. The bias block keeps sinking from ibias while the comparator is off, so the diode and its copies are cut at their sources by thick-oxide pfets of equal current density, whose 1 mV drop cancels. When en is low, ibias and the nfet gate lines are pulled to vss, xrtrk's gate is held on inp, both latch nodes and the second-stage node are pulled to vdd, and out is driven low.

The pair and the loads are sized for an offset of about 1 mV (one sigma) rather than for their current. Load channels shorter than 2 um leak enough at ff_hot to shrink the hysteresis there. The pair is narrow, so that its VDS stays above 4 UT at ff_hot while the tail keeps 4.7 UT at ss_cold.

### 3.2 Ports

The ports are listed below in order.

| Port | Direction | Description |
|---|---|---|
| inp | input | band-pass output, 50 mV to 300 mV around vcm, 1.4 kHz to 2.5 kHz; the replica's 1 nA enters it and its copy leaves it |
| inn | input | vcm, the bottom plate of the reference |
| en | input | logic level, low turns the comparator off with out low |
| out | output | rail-to-rail logic level, drives one kit cell input |
| ibias | input | pfet diode from vdd, 20 nA drawn out by the bias block |
| vdd, vss | supply | 0.65 V to 0.75 V |

### 3.3 Devices

Devices are listed below with their sizes in um and the reason for each.

| Instances | Device | W / L, ng | Reason |
|---|---|---|---|
| xdiode, xfeed | sg13_lv_pmos | 2 / 8 and 1 / 8 | bias diode, and a half copy |
| xswd, xswf | sg13_hv_pmos | 10 / 0.4 and 5 / 0.4 | source switches at equal density, 1 mV drop at ss_cold |
| xndiode, xtail | sg13_hv_nmos | 10 / 2.5, 2 and 25 / 2.5, 5 | 5 nA units, VGS 0.5 V at ss_cold, 25 nA tail |
| xinp, xinn | sg13_lv_nmos | 4 / 10 | 40 um2 for offset, W/L for VGS 0.21 V at ss_cold and VDS above 4 UT at ff_hot |
| xsref | sg13_lv_nmos | 0.5 / 0.5 | reference switch, as the DDTA's lr switch |
| xrsrc, xrsrc2 | sg13_lv_pmos | 2 / 160 | the bias diode's width at twenty times its length, 1 nA into the replica and 1 nA for its return |
| xrrep | sg13_lv_nmos | 4.65 / 5, 31 | replica, 31 units of xrtrk, weak inversion at 1 nA |
| xrtrk | sg13_lv_nmos | 0.15 / 5 | one unit, 0.8 GOhm about its operating point |
| xrskd, xrsk | sg13_lv_nmos | 4 / 16 | return mirror, 64 um2 each for a match of about 1.5% |
| xrpre | sg13_lv_nmos | 0.5 / 0.5 | holds xrtrk's gate on inp when off |
| xrskoff | sg13_hv_nmos | 1 / 0.45 | holds the return mirror off when off |
| xcref | cap_cmim | 37 / 37 | 2 pF, with xrtrk about 2 ms, to inn so that ref moves with vcm |
| xld1, xld2 | sg13_lv_pmos | 3 / 4, 3 | diode loads, three units, 36 um2 for offset |
| xcc1, xcc2 | sg13_lv_pmos | 3.18 / 4, 3 | cross-coupled at 1.06 times the diodes, sets the hysteresis |
| xcx1, xcx2 | cap_cmim | 8.1 / 8.1 | 100 fF on each latch node, slows it for the step control (Design failures, section 1.2) |
| xm3, xm4 | sg13_lv_pmos | 3 / 4, 3 | second-stage copies of the loads |
| xn3, xn4 | sg13_hv_nmos | 8 / 1 | small gate area on the rising path, no leakage from y when off |
| xoutp, xoutn | hv pmos and nmos | 2 / 0.4 and 1 / 0.45 | no crossbar current on the slow edge at y |

### 3.4 Performance

The figures below were measured with char/comparator_tb.sp through char/run_block.sh on 2026-12-25, one run a corner (`char/run_block.sh comparator_tb CORNER`, run folders build/char/comparator_tb/CORNER), on the schematic. ibias is sunk by a copy of the bias block's thick-oxide mirror, en is driven by a kit buffer, inp and inn are fed through 100 kOhm, and out is loaded by sg13g2_buf_1. The operating point is taken with en low, so the reference starts on inp, and every input starts after en rises. Trip points and crossings are read on inp less ref, which is what the pair compares. The trip points are read on a triangle of 60 mV in 0.94 ms, and include the delay at its slope. Delay is the time from inp less ref crossing its trip point to out crossing vdd/2. The 50 mV sine at 1.4 kHz has the slowest slope of the input range. The drift run puts 6 mV peak at 2 kHz on a ramp of 10 mV in 20 ms, and counts the edges in twenty periods from a peak.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Trip point above ref | +2.55 mV | +2.74 mV | +1.90 mV | +1.73 mV |
| Trip point below ref | -2.35 mV | -2.50 mV | -1.76 mV | -1.59 mV |
| Delay, 50 mV at 1.4 kHz, rise / fall | 14.0 / 14.3 us | 15.9 / 16.1 us | 11.3 / 11.6 us | 11.0 / 11.2 us |
| Delay, 300 mV at 2.5 kHz, rise / fall | 7.4 / 6.9 us | 8.6 / 8.2 us | 5.9 / 5.6 us | 5.5 / 3.2 us |
| Edges in two periods at 300 mV, up / down | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 |
| Edges in twenty periods, 6 mV on the drift, up / down | 20 / 20 | 20 / 20 | 20 / 20 | 20 / 20 |
| inp less ref over the last 5 ms of the drift | 0.61 mV | 0.81 mV | -0.05 mV | -0.05 mV |
| out 10% to 90%, rise / fall | 321 / 306 ns | 269 / 303 ns | 312 / 255 ns | 342 / 346 ns |
| Supply current on, out high / out low | 77.0 / 59.4 nA | 66.7 / 51.7 nA | 88.8 / 71.3 nA | 87.6 / 71.1 nA |
| Supply current, en low | 15 pA | 2.1 pA | 340 pA | 315 pA |
| out with en low | 0.07 uV | 0.15 uV | 0.34 uV | 0.49 uV |

The supply current includes the 20 nA drawn out of ibias and the replica's two 1 nA copies. On the drift, ref lags inp's centre by the ramp's slope, 0.5 mV/ms, times the time constant, less the rise of ref over the swing that section 3.1 describes, which outweighs the lag at the hot corners. In filter mode comp_en is low.

Under the kit's mismatch, `make comparator-mismatch` runs the same bench at ss_cold with the fixed seeds 1 to 24 (2026-12-25, logs build/char/comparator_mismatch_SEED.log, summary build/char/comparator_mismatch.txt written by tcl/comparator_mismatch.tcl, whose tcltest cases are in tests/comparator_mismatch.test). The offset is 0.48 mV on average and 1.08 mV at one sigma, the trip points lie from -4.76 mV to +4.93 mV about the reference, and every seed gives exactly its edges at 300 mV and on the drift. The smallest oscillation on bp, about 8 mV peak at ss_cold under mismatch, clears the widest trip point by 3 mV. The channel bench runs the comparator through whole searches at the four sign-off corners, and in the crossing run at ss_hot_low_wcs and at five mismatch samples at ss_cold (Crossing corners).

## 4 DAC

### 4.1 Function

Output b sinks Iset = Iu (64 + code) and output a sinks 4/3 of that, where Iu = iu/64 is 0.625 nA. The reference diode of 64 units, the always-on bases of 64 units and every bit are thick-oxide nfets 10 um long. Every finger is 1.4 um wide. Each unit of output b and of the diode has three fingers, and each unit of output a four, so that DDTA A runs at 4/3 of the Iset of DDTA B. Bit k is one device with 2^k fingers. Each bit is switched in its source by a thick-oxide nfet, and the diode and the bases carry always-on copies of those switches, so the switch drop cancels. The unit is thick-oxide because a thin-oxide nfet long enough to match leaks more than the unit current at ff_hot. The outputs sink from the iset pfet diodes of the DDTAs, 0.25 V to 0.45 V below vdd.

### 4.2 Ports

The ports are listed below in order.

| Port | Direction | Description |
|---|---|---|
| b0 to b5 | input | trim code, logic level, b5 is the MSB |
| iu | input | 40 nA from the bias block |
| seta, setb | output | Iset sunk from DDTA A and DDTA B |
| vdd, vss | supply | 0.65 V to 0.75 V, vdd gates the always-on switches |

### 4.3 Performance

The figures below were measured with char/dac_tb.sp through char/run_block.sh on 2026-12-24, with the cell of this release, in the run folders build/char/dac_tb/tt, ss_cold and ff_hot_low from `make blocks` and build/char/dac_tb/ff_hot from `char/run_block.sh dac_tb ff_hot`. iu is a fixed 40 nA, the bits are driven by kit buffers, seta feeds a copy of the DDTA iset diode (12 um by 16 um), and setb is held at vdd - 0.45 V. Currents are also given in units of Iu, against 4/3 (64 + code) on output a and 64 + code on output b. The DNL of the MSB step is (I(32) - I(31)) / LSB - 1 with LSB = (I(63) - I(0)) / 63.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| seta, code 0 | 53.32 nA (85.32) | 53.22 nA (85.14) | 53.95 nA (86.32) | 53.91 nA (86.26) |
| seta, code 26 | 74.97 nA (119.96) | 74.82 nA (119.72) | 75.42 nA (120.67) | 75.37 nA (120.59) |
| seta, code 63 | 105.78 nA (169.25) | 105.57 nA (168.91) | 105.98 nA (169.56) | 105.90 nA (169.44) |
| setb, code 0 | 39.95 nA (63.92) | 39.89 nA (63.82) | 40.40 nA (64.65) | 40.36 nA (64.58) |
| setb, code 26 | 56.18 nA (89.89) | 56.09 nA (89.75) | 56.49 nA (90.39) | 56.44 nA (90.30) |
| setb, code 63 | 79.27 nA (126.84) | 79.15 nA (126.65) | 79.39 nA (127.02) | 79.31 nA (126.90) |
| seta / setb, code 26 | 1.3345 | 1.3339 | 1.3350 | 1.3355 |
| DNL of the MSB step, seta / setb | 6e-6 / 1e-7 LSB | 6e-6 / 6e-8 LSB | 5e-6 / 1e-6 LSB | 5e-6 / 2e-6 LSB |
| vdd - seta, code 0 / code 63 | 0.335 / 0.365 V | 0.400 / 0.427 V | 0.255 / 0.287 V | 0.255 / 0.287 V |

Output b follows its units within 0.9% at every corner, with setb at vdd - 0.45 V. Output a runs within 0.17% of 4/3 of output b at every corner (section 6.2). Without mismatch the DNL is set by the switch drops and output conductance alone and is negligible. Under mismatch the unit sigma of 3.0% (DAC bit mismatch, section 3) gives a DNL of about 0.24 LSB (one sigma) at the MSB step of output b, where 63 units change sides.

## 5 Testbenches

Each block deck includes corner.inc, which char/run_block.sh writes with the kit's corner libraries, vsupply, tcelsius and the temperature, and prints its figures on lines that begin with "result". A run goes to build/char/DECK/CORNER and takes a few seconds of CPU. The target below runs every deck at tt, ss_cold and ff_hot_low and fails if any run fails. The ff_hot columns above were run one at a time with char/run_block.sh, outside the target.

```
make blocks
char/run_block.sh bias_tb ff_hot
```

The comparator deck starts its transient from the operating point with en low, which converges at ss_cold only with rshunt = 1e14 Ohm, because several nodes of a block that is off are held by femtoampere leakage alone. The shunt carries at most 7.5 fA. The bias deck sets the same shunt and starts its transient from zero instead (section 6.1).

## 6 Design failures

### 6.1 Bias deck with every bias off

With rst and vcmf added, the bias deck's transient, which started from the operating point with en low and rst high, fell back to a transient operating point at ss_cold, and at ff_hot it stopped with "timestep too small" at node iref on the en edge. Several nodes of the block are held by femtoampere leakage alone in that state, and the shunt no longer made it converge. The transient now starts from zero under a 20 us supply ramp with a reference sink that loses its current below about 50 mV, as the core benches do, and runs at all four corners. The en-low currents it reads are bounds rather than settled leakage.

A second AC run with the probe moved from vcm to vcmf also fell back to a transient operating point at ss_cold. That run was dropped, because at 2 kHz vcmf is its own capacitance (9.7 pF and the plates).

### 6.2 DAC ratio of output a

Output a sank 1.366 times output b at tt (dac_tb), where 4/3 was intended. Its fingers were 5.33 um wide against 4 um on output b and in the reference diode, and the thick-oxide nfet does not scale exactly with finger width: a check of single devices at the diode's gate voltage, outside the testbench, gave a ratio of 1.365 for one 5.33 um finger against one 4 um finger at tt. Every unit now has fingers of 1.4 um, four on output a and three on output b and in the diode, and the ratio is 1.3339 to 1.3355 over the four corners (dac_tb, run of this note).
