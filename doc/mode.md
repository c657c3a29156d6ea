# Mode network

## 1 Design

The mode network points the follower input plate of DDTA A at the channel input or at vcm, and gives X2 the step that starts the oscillator. It is the cell `mode` in cells/mode.spice, built from thin-oxide kit devices and one MIM capacitor. Nothing in it switches in filter mode, because osc is then held low and kick is static.

In filter mode the channel input vin drives the follower plate yin of DDTA A. In oscillator mode yin is held at vcm, so the filter loses its input. The negative conductance that sustains the oscillation is inside DDTA A and is turned on by the same osc line, so this cell carries no regenerative path.

The first cut also clamped X1 and X2 to vcm over the bulk release. The clamps were removed, because the negative conductance's reference must take X1's own DC when its hold opens, and a clamp on X2 alone made TA B drive its output current into vcm (design failure notes, section 2.15). No gate now touches X1 or X2, and X2 carries only the kick capacitor's top plate.

Thin-oxide devices are used throughout. At mid-supply an open nfet sits with its gate vdd/2 below its source, so at the hot corners each open gate still measures several GOhm. Thick-oxide devices are of no use here, because at ss_cold with vdd/2 of gate drive they conduct less than 10 pS per um of width.

The switch from yin to vcm is a single nfet. When yin is above vcm the vcm side is the source, so VGS never falls below vdd/2 and a pfet would add only leakage. The gate from vin to yin carries the signal and is a transmission gate, because its nfet alone would reach several megohms at the top of the swing.

## 2 Ports

The cell has the ports below, in order. Logic inputs come from kit cells and swing between vss and vdd.

| Port | Direction | Description |
|---|---|---|
| osc | input | high selects oscillator mode, low selects filter mode |
| kick | input | one edge steps x2 by about 3.2% of vdd |
| vin | analog | channel input, source impedance up to 1 MOhm |
| yin | analog | follower input plate of DDTA A |
| vcm | analog | mid-supply reference, decoupled |
| x2 | analog | integrator node X2, about 75 pF of C2 and the plates on it |
| vdd, vss | supply | 0.65 V to 0.75 V |

The switches connect the ports as listed in the next table. The complement oscb is made inside by one inverter.

| Switch | Filter (osc low) | Oscillator (osc high) |
|---|---|---|
| vin to yin | on | off |
| yin to vcm | off | on |

## 3 Devices

Each device is listed below with its size and the reason for it. Lengths and widths are in um and all devices have one finger, with junction areas computed by the kit.

| Instance | Device | W / L | Reason |
|---|---|---|---|
| xoscn, xkickn | sg13_lv_nmos | 0.5 / 0.13 | the short thin nfet has the higher threshold and leaks about eight times less than a long one at ff_hot |
| xoscp | sg13_lv_pmos | 1 / 0.5 | a tenth of the leakage at minimum length |
| xkickp | sg13_lv_pmos | 2 / 0.5 | 0.12 us edge into the kick capacitor at ss_cold |
| xvinn | sg13_lv_nmos | 2 / 1 | 140 kOhm at mid-supply at ss_cold |
| xvinp | sg13_lv_pmos | 4 / 0.5 | carries the upper half of the swing |
| xyincm | sg13_lv_nmos | 2 / 2 | 140 kOhm at ss_cold, and at 2 um both lower on-resistance and less leakage at the trough than at 1 um |
| xkickcap | cap_cmim | 40.8 / 40.8 | 2.5 pF onto X2 |

The kick capacitor's top plate is on x2, so its bottom plate's substrate capacitance loads the inverter and not the integrator. Estimated wire loads, including about 50 fF of that bottom plate on kickb, are kept in their own section at the end of the subcircuit.

## 4 Performance

Each gate must have an on-resistance below 1 MOhm at mid-supply at ss_cold, and each open gate an off-resistance above 350 MOhm at mid-supply at ff_hot (Wakeband filter architecture, section 4). The testbench applies 10 mV each way across every gate at vdd/2 and takes R = 20 mV / (I(+10 mV) - I(-10 mV)), so junction and gate currents that do not depend on the test voltage drop out. An off gate's step can be as small as the solver's round-off, a few 1e-16 A, so the testbench floors it at 1 fA and a gate above 2e13 Ohm reads as that bound. The vin to yin gate is also read over the signal range, from vcm - 0.15 V to vcm + 0.15 V in 5 mV steps, with vin and yin moved together. For the kick the testbench loads x2 with 75 pF of kit MIM (at typical capacitance) and raises kick at 10 us.

The figures below were measured on the schematic with char/mode_tb.sp through `char/run_block.sh mode_tb CORNER`, in the run folders build/char/mode_tb/tt, ss_cold, ff_hot and ff_hot_low. The worst on-resistance at mid-supply is 144 kOhm at ss_cold and the lowest off-resistance is 6.9 GOhm at ff_hot.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| vin to yin on | 24 kOhm | 144 kOhm | 9.4 kOhm | 14 kOhm |
| vin to yin on, highest over the signal range | 35 kOhm | 416 kOhm | 9.8 kOhm | 16 kOhm |
| Level of that highest value, from vcm | +50 mV | +50 mV | +40 mV | +45 mV |
| yin to vcm on | 39 kOhm | 143 kOhm | 21 kOhm | 29 kOhm |
| yin to vcm off, filter mode | 54 GOhm | 490 GOhm | 6.9 GOhm | 10 GOhm |
| vin to yin off, oscillator mode | 540 GOhm | 2.9 TOhm | 57 GOhm | 45 GOhm |
| Kick step on x2 | 22.5 mV | 20.9 mV | 24.1 mV | 20.9 mV |

The transmission gate is weakest just above vcm, where neither device is well on, and stays below 1 MOhm over the whole range at every corner. The kick step is about 3.2% of vdd at every corner, set by 2.5 pF against the 75 pF on x2. Whether 21 mV starts the oscillator in time is judged by the oscillator start-up row, not here.

The testbench prints three figures for sign-off, listed below.

| Figure | Meaning |
|---|---|
| ron_max_ohm | highest on-resistance of the two on paths at mid-supply |
| roff_min_ohm | lowest off-resistance of the two open gates at mid-supply |
| kick_step_mv | step on x2 for one kick edge, with x2 loaded by 75 pF of MIM |

## 5 Input swing

The limits above hold at mid-supply. In oscillator mode vin may sit away from vcm while the gate to yin is open, and the testbench also holds vin 0.25 V below and above vcm and prints the large-signal resistance into yin. Below vcm the sources of the open nfets move to the input side and their reverse gate drive is lost. The lowest figure is 340 MOhm at ff_hot_low, which loads yin, held at vcm through 29 kOhm, by less than 0.01%. The figures below are from the same runs.

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| vin at vcm - 0.25 V | 24 GOhm | 270 GOhm | 1.6 GOhm | 340 MOhm |
| vin at vcm + 0.25 V | 780 GOhm | 12 TOhm | 31 GOhm | 5.6 GOhm |

## 6 Testbench

The block run is started as below, one corner at a time, and writes its log to build/char/mode_tb/CORNER/ngspice.log, where every per-gate figure is printed on a line that begins with "result". It was run at tt, ss_cold, ff_hot and ff_hot_low.

```
char/run_block.sh mode_tb ss_cold
```

benches/mode.sp is the same deck for the sign-off tool, which supplies the models, the corner and the cell, without the sweep of the input gate over the signal range. The block deck instantiates the cell six times (filter, input gate off, oscillator, oscillator input off, swing and input level) and once more for the kick, runs four short DC sweeps and a 20 us transient, and takes about a second per corner. benches/mode.sp gave the same figures at the four corners (`signoff sim signoff/wakeband.toml mode --corner tt,ss_cold,ff_hot,ff_hot_low`).

## 7 Design failures

### 7.1 Level sweep lost its range

The first run of the signal-range sweep failed in its second half with "no such variable" for the sweep limits. The limits were vectors of the plot that was current when they were set, and the first sweep made a new plot current. They are now kept as control variables, and the deck ran at all four corners.

### 7.2 Off current below the solver's resolution

At ss_cold with 0.75 V the sign-off deck stopped with "argument out of range for divide", because the current step of an off port was exactly zero. The off steps are now floored at 1 fA, as section 4 describes.
