# Real-number model

## 1 Design

model/wakeband_model.sv is a real-number SystemVerilog model of the wakeband filter for chip simulations in Icarus. The module `wakeband_model` has the pins of the IP and holds the calibration logic itself (rtl/wakeband_cal.sv, instance u_cal), so a chip simulation sees the same search, entry sequence, watchdog and clock gate as the silicon. Around the logic sit the DAC, the two integrators of the biquad, the oscillator and the comparator, each written as its equation. Every number of the analog part comes from a parameter file that the model bench writes at its corner from transistor runs. None is typed into the model.

## 2 Pins

The model's pins are listed below. Analog pins are `real` ports in volts, and iref in amperes.

| Pin | Direction | Type | Description |
|---|---|---|---|
| vdd, vss | input | real | supply, vss is the level of bp and lp with enable low |
| vin | input | real | envelope-detector signal around mid-supply |
| iref | input | real | reference current, scales Iset as the bias mirrors do |
| clk | input | logic | 32.768 kHz reference clock |
| enable | input | logic | as on the IP |
| calibrate | input | logic | as on the IP |
| bp, lp | output | real | band-pass and low-pass outputs |
| code[5:0] | output | logic | trim code |
| ready | output | logic | as on the IP |

The parameters TARGET and TARGET_FINE pass to the logic, and make takes them from build/logic/target.inc as for the logic itself. STEP_NS (1000 ns) is the integration step. The parameter file is named by the plusarg +wakeband_params=FILE.

## 3 Equations

The DAC gives each TA its Iset from the measured base current at code 0 and the measured current of each bit, scaled by iref over the reference current of the block runs:

    Iset_A = (I_A0 + sum of code[k] I_Ak) iref / iref_measured,   and the same for Iset_B

Each TA's transconductance is proportional to its Iset in weak inversion, less by the usual factor as the inversion coefficient IC = Iset·inversion grows:

    Gm = k Iset · 2 / (1 + sqrt(1 + 4 IC))

In filter mode the two integrators follow the core's equations, with voltages taken from vcm and each rate written per unit of the TA's Gm current:

    dX1/dt = Iset_A,eff (k_b vin - k_c X1 - k_a X2)
    dX2/dt = Iset_B,eff k_e X1
    bp = vcm + X1,   lp = vcm + X2

where Iset,eff is Iset times the inversion factor, so k_a = a G_A / (C1 Iset_A,eff) and so on. Each step is one fourth-order Runge-Kutta step with vin held over the step. The centre is

    f0 = sqrt(k_a Iset_A,eff k_e Iset_B,eff) / (2 pi)

and the oscillator runs at f0 (1 + offset). In oscillator mode the oscillation starts start_s after the kick and the comparator output toggles at the exact crossings of its phase, which the model schedules inside each step. bp and lp then carry a sine and a cosine of the measured amplitude about vcm. With rst high the integrators are held at vcm, and with enable low both outputs sit at vss. A testbench can keep the oscillator from starting by forcing the model's `dead` to 1.

## 4 Parameters

The parameter file holds the 24 numbers below, each a line `name value`, with a line `corner NAME` and comment lines starting with #. A missing, repeated, unknown or unreadable parameter stops the simulation.

| Parameter | Unit | From the block runs |
|---|---|---|
| iref_measured | A | the bench's PTAT reference at the corner's temperature |
| vcm | V | operating point at code 0 |
| iset_a_base, iset_b_base | A | base device current of each DAC output at code 0 |
| iset_a_bit0 to iset_a_bit5, iset_b_bit0 to iset_b_bit5 | A | current of each bit device at code 63 |
| k_a, k_c, k_b | rad/s/A | at the reference code 26, w0² / (w_e Iset_A,eff), the -3 dB width over Iset_A,eff, and k_c times the peak gain |
| k_e | rad/s/A | w0 times lp over X1 at the centre, over Iset_B,eff |
| inversion | 1/A | the inversion term that gives the ratio of the AC centres at codes 8 and 56 |
| offset | | oscillator frequency over the AC centre at code 26, less one |
| start_s | s | kick to the first rising comparator edge |
| amplitude | V | half the peak-to-peak swing of bp in oscillator mode |

The device currents are read from the DAC's own devices in the core (`@n.xcore.xdac.xa5.nsg13_hv_nmos[ids]` and so on), and the Iset of each TA at a code is the sum of its output's devices. The AC centres and rates come from the core in filter mode, with the floating nodes held at their just-released state by benches/bulk_hold.inc, which the project row released_agree shows to agree with a released transient within 0.3%.

## 5 Model bench

The model bench (command bench model, tcl/model_bench.tcl) runs at every corner and mismatch sample. It writes one deck of the whole core from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the DDTA extracted from its layout and the other cells as schematics, and runs it twice with the same circuit lines, so that a mismatch sample draws the same devices in both runs. It takes these steps:

1. Block runs in ngspice: operating points at codes 0 and 63 for the DAC, AC runs at codes 8, 56 and 26 for the rates and the inversion term, and an 18 ms transient at code 26 from enable through the entry sequence of benches/entry.inc for the offset, the start time and the amplitude. The oscillator frequency is taken over ten periods from 10 ms.
2. The parameter file model_params.txt in the run folder.
3. The model's full calibration search in Icarus (benches/model_search.sv, built by `make model`), from enable to ready, which prints the code it picked and the time from enable to ready. A 2 kHz tone of 100 mV peak then goes through the model in filter mode.
4. A second ngspice run of the same circuit reads the AC centre of the transistor filter at the picked code and at codes 0, 32 and 63, and again at code 26, which must repeat the block run within 0.01%.

The bench prints the figures below.

| Figure | Source | Row |
|---|---|---|
| f0_hz | transistors, extracted DDTA, at the code the model picked | f0_cal, f0_cal_mismatch |
| agree_pct | model against transistors, worst of the picked code and codes 0, 32 and 63 | agree |
| cal_ms | model, enable to ready | cal_time (stretch) |
| code, model_f0_hz, agree_codeN_pct, f0_codeN_hz | picked code, model centre, each code's error, transistor centres | none |
| offset_pct, f0_reference_hz, model_tone_gain_db | block runs and the model's tone | none |

A run fails when ngspice reports an error, a timestep too small or an aborted analysis, when a measure is missing, when a current, rate or frequency is not positive, when the model search reaches no ready within 80 ms, or when the check run does not repeat the block run. Its Tcl procedures are tested in tests/model_bench.test.

## 6 Results

The model bench's figures at the four corners and at the six mismatch samples at tt are listed below, from `signoff run signoff/wakeband.toml` on 2026-12-25 with the comparator's tracking reference (folder build/signoff/wakeband, spec/model). The centres are AC centres of the transistor filter, with the DDTA extracted from its layout and the other cells as schematics. The code and the calibration time come from the model's search.

| Run | Code | f0 at the code | f0 at code 0 | f0 at code 32 | f0 at code 63 | agree_pct | cal_ms | Offset |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2001.3 Hz | 1430.1 Hz | 2105.1 Hz | 2735.2 Hz | 0.042 | 39.53 | -3.04% |
| ss_cold | 17 | 1997.0 Hz | 1598.2 Hz | 2341.2 Hz | 3031.5 Hz | 0.014 | 37.82 | -3.48% |
| ff_hot | 40 | 2002.5 Hz | 1264.6 Hz | 1857.1 Hz | 2414.7 Hz | 0.833 | 38.83 | -3.04% |
| ff_hot_low | 22 | 2015.0 Hz | 1522.8 Hz | 2235.5 Hz | 2905.9 Hz | 0.838 | 38.68 | -3.47% |
| tt sample 1 | 25 | 1988.8 Hz | 1454.3 Hz | 2139.6 Hz | 2776.4 Hz | 0.044 | 39.20 | -3.15% |
| tt sample 2 | 28 | 2013.2 Hz | 1419.9 Hz | 2093.9 Hz | 2725.3 Hz | 0.041 | 39.13 | -2.95% |
| tt sample 3 | 28 | 2004.6 Hz | 1417.7 Hz | 2081.0 Hz | 2706.6 Hz | 0.041 | 39.29 | -3.02% |
| tt sample 4 | 28 | 2001.5 Hz | 1413.5 Hz | 2081.2 Hz | 2706.6 Hz | 0.043 | 39.32 | -2.87% |
| tt sample 5 | 29 | 1994.6 Hz | 1391.8 Hz | 2055.3 Hz | 2675.6 Hz | 0.048 | 40.02 | -3.24% |
| tt sample 6 | 26 | 1983.4 Hz | 1430.5 Hz | 2107.6 Hz | 2740.6 Hz | 0.046 | 39.26 | -2.46% |

Every centre at the picked code lies within 1920 Hz to 2080 Hz (rows f0_cal and f0_cal_mismatch), the model and the transistors agree within 0.84% at every code compared (row agree, limit 2%), and the model's search ends 37.8 ms to 39.5 ms after enable at the four corners (stretch row cal_time, limit 40 ms, judged at the corners). Mismatch sample 5 at tt ends at 40.02 ms, which that row does not judge. The worst agreement is at code 0 at the two hot corners, where the model reads the centre 0.83% and 0.84% low. There the input pairs are deepest in weak inversion, and a single inversion term fitted at codes 8 and 56 does not follow the curve to its end. In the same run the channel bench, which runs the RTL in co-simulation with the transistor core, picked the same codes except at ff_hot_low, where it picked 21 against the model's 22.

The planted fault tests/faults/dac_msb_one_unit.patch gives both MSB devices of the DAC the size of one unit. On a patched copy the model bench found code 58 at tt, where the lower bits still reach the centre, and code 63 at ff_hot, where the centre then stayed at 1853.5 Hz and failed f0_cal (`signoff sim` of the model bench at tt and ff_hot, 2026-12-25). The sign-off run named above planted it as the fault dac_msb_one_unit and saw f0_cal fail.

## 7 Use in a chip simulation

The model is compiled with the logic and the kit's cell models, which the logic's clock gate instances, for example:

    iverilog -g2012 -s TOP -l $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
        -l $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
        model/wakeband_model.sv rtl/wakeband_cal.sv TOP.sv
    vvp -n a.out +wakeband_params=build/signoff/wakeband/spec/model/tt/model_params.txt

The model does not carry noise, distortion, the supply's effect on the centre beyond the corner of its file, the start-up of the biases or the amplitude's growth after the kick. Nor does it carry the floating bulks: its response falls to zero at DC, and it ignores vin in oscillator mode, so a signal on vin does not stop its search. Its centre and its oscillator are those of the transistor filter at the corner of the file.
