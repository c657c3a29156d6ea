=============================
Wakeband filter design review
=============================

1 Findings
==========

The plan was reviewed before design work by reading the specification and
the plan, working concrete cases step by step. The table below holds each finding
with its failing case, its severity, the fix taken and the test or run that
covers it. Entries R1 to R11 come from the review of the first plan,
entries C1 to C5 from the second review of the plan, entries R12 to R22
from the review of the first cut, entries R23 and R24 from the reviews
of the comparator changes that the model and channel benches led to, and
entry R25 from a review of the datasheet against the design. A run
named as still to come is listed in signoff/pending. Figures named without
a folder are from the sign-off run of section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The lv pfet gives η/n of only 0.16 to 0.20 bulk-driven, so the
       planned transconductance costs about twice the current and the
       power limit is missed.
     - Blocks power and noise
     - The bulk-driven pairs use sg13_hv_pmos (η/n 0.33 at the DDTA bias).
     - Device run char/bulk_device.sp at tt, ss_cold, ff_hot and
       ff_hot_low, recorded in the bulk-driven device note (done).
   * - R2
     - DDAs with a noise gain of 2 put their noise into bp twice over.
     - Blocks noise
     - Both DDAs are followers with a large y1 plate and a matching
       feedback plate.
     - The noise bench prints each source's contribution (first cut).
   * - R3
     - TA shot noise and mirror flicker exceed the integrator budget at
       ff_hot_low.
     - Blocks noise
     - Budget kept at ff_hot_low, mirrors long; see R13 for the second
       cut.
     - The noise row at every corner: 136.6 uV at ff_hot_low, the worst
       corner, against 150 uV (noise).
   * - R4
     - Tails and the iset diodes were left out of the power table.
     - Blocks power
     - Every branch listed, 1:4 iset mirror.
     - The power bench prints core and logic supply separately (first cut).
   * - R5
     - An oscillator limited by the rails gives an offset to the filter
       frequency that varies by about ±5% over the corners.
     - Blocks f0_cal
     - Every damping term on X1: the loss, and in oscillator mode a
       saturating negative conductance whose tail is copied from Iset
       (R12).
     - Project row osc_offset at every corner: -0.34% to +0.13% from the
       design value of -3.15% (osc).
   * - R6
     - The clock gate freezes the calibrate synchroniser after ready.
     - Blocks calibrate
     - Calibrate is captured outside the gated domain and wakes the gate.
     - Icarus cases recalibrate, calibrate_during_search and
       calibrate_high_at_enable in make test-logic, the same cases
       around the real-number model in the logic bench (row logic_bench,
       0 failures), and the planted fault calibrate_in_gated_clock, which
       the logic bench catches with 4 failures.
   * - R7
     - The osc bench started settled, and the channel bench was too short
       for ready plus a burst at ff_hot.
     - Blocks osc_startup and channel
     - The osc bench starts at enable with the biases off, runs 24 ms and
       judges the last five periods. The channel bench runs to 22 ms after
       ready, at most 80 ms.
     - Rows osc_startup and channel.
   * - R8
     - Floating bulks relax after release and move f0 after ready.
     - Costs f0 margin
     - Bulks reset at every enable and released after vcm, X1 and X2
       settle.
     - Startup bench (0.81 ms at worst, ss_cold), the channel bench's
       print of each bulk's drift over the 10 ms after ready, and the
       released bench, which reads the centre from the just-released state
       (R14).
   * - R9
     - Mode gates in weak inversion leak onto X1 at ff_hot and lower Q.
     - Blocks bp_gain hot
     - Plates switched between low-impedance nodes or through T-switches.
     - Mode bench, rows mode_ron and mode_roff, and bp_gain at ff_hot.
   * - R10
     - A dead oscillator ends the search at code 63 with ready high.
     - Function fault
     - A kick of tens of millivolts on X2, repeated once, then the reset
       code held with ready low.
     - Icarus case dead_oscillator in make test-logic and in the logic
       bench around the model, mode bench kick_step_mv.
   * - R11
     - A DAC of repeated units doubles the run time of every trim.
     - Costs CI time
     - Each bit is one kit device with 2^k fingers.
     - One bit both ways under mismatch, recorded in the DAC bit mismatch
       note (done).
   * - C1
     - iref fixed at 100 nA lets f0 fall about 12% from a 27 C
       calibration to 70 C, with ready high.
     - Blocks the 4% hold over temperature
     - iref is specified proportional to absolute temperature, and every
       bench draws a PTAT sink.
     - Project row temperature_hold (hold bench): the code found at 27 C,
       held at 0 C and 70 C, puts the centre at 1964 Hz at worst
       (tt), inside 1920 Hz to 2080 Hz.
   * - C2
     - The channel row passes when the transistor search picks a code 17%
       off, because the burst gain barely moves.
     - Blocks channel
     - The channel bench reads the centre frequency at the picked code.
     - Project row channel_centre (1920 Hz to 2080 Hz) beside channel,
       read from three tones in the transient at the picked code, at every
       corner (channel; figures in section 2).
   * - C3
     - The kick can fire while the bulks are still in reset and X1 and X2
       drift open-loop.
     - Costs osc_startup
     - The logic drives rst, releases the hold of the negative
       conductance's reference 8 clk periods after the bulks, then enters
       oscillator mode and kicks. The osc bench, the channel bench and the
       logic run one entry sequence (benches/entry.inc).
     - osc bench and the channel bench; the integrator clamps are gone
       (R12 and the oscillator failure notes).
   * - C4
     - The logic's cells are never shown to work at 0.65 V at any corner.
     - Blocks logic at low supply
     - Gate-level runs of the routed netlist on kit cells in ngspice.
     - Project rows gates_reset, gates_levels, gates_clock_stop,
       gates_hold, gates_hold_capture and gates_gating at every corner,
       and their mismatch rows over six samples at tt (gates): every
       output reaches its reset level, no gated clock edge with the gate
       shut or clk stopped, and a least hold margin of 0.411 ns at
       ff_hot and 0.792 ns under mismatch at tt, which the flow's 0.1 ns
       hold margin does not need to cover. gate_sequence, the whole entry
       sequence on kit cells, still stops in ngspice (gate_sequence_corners
       in signoff/pending), so the sequence and the search are shown on
       the same netlist in Icarus.
   * - C5
     - It is not defined whether enable alone starts a search.
     - Function fault
     - Every rise of enable starts one search whatever calibrate does, and
       calibrate edges during a search are ignored and cleared.
     - Icarus cases calibrate_low_at_enable, calibrate_high_at_enable and
       calibrate_during_search.
   * - R12
     - The oscillator grew to the TA output compliance, so its offset to
       the filter followed the corner (-23.4% at tt, +15.8% at ff_hot) and
       the search ended at code 0 at both hot corners.
     - Blocks f0_cal and channel
     - Every damping term on X1. A gate-driven nfet pair at DDTA A's
       output, with its tail copied from Iset and on only in oscillator
       mode, adds a negative conductance that saturates. It compares X1
       with a reference held at X1's own DC. TA B and the plates on X2 do
       not change between the modes.
     - Rows osc_offset (-0.34% to +0.13% at the four corners) and
       osc_offset_mismatch (-0.09% to +0.69% over 6 samples) against
       ±1.0% (osc, ss_cold included).
   * - R13
     - Noise of 401 uV to 587 uV against 150 uV, from mirror flicker,
       TA thermal noise and an unfiltered vcm.
     - Blocks noise and dr
     - TA B's weight at 0.90 through a third plate from bp, TA A at 4/3 of
       TA B's current, the DDA B bias doubled, mirrors of ten times the
       area in weak inversion, a filtered vcm for the plates that never
       switch.
     - Row noise: 105.3 uV to 136.6 uV at the four corners (noise, with
       each block's contribution and flicker share). The design target of
       120 uV is missed at ff_hot and ff_hot_low; see the design failure
       notes.
   * - R14
     - The weak reset read the centre about 2% high, and the offset's
       design value and the logic's targets came from that figure.
     - Costs f0 accuracy
     - Small-signal benches hold each floating node by a 1 TH inductor to
       the node its reset ties it to, which is the just-released state.
     - Row released_agree: the AC centre at the trim against the centre
       read from a released transient, -0.03% to +0.05% at the four
       corners against ±0.3% (released).
   * - R15
     - The untrimmed centre moved +3.1% from 27 C to 70 C and -2.7% over
       the supply with the code held.
     - Blocks the hold over temperature and supply
     - iref is PTAT, and the rows read the drift from the released state
       at the held code.
     - Rows temperature_hold (1964 Hz to 1982 Hz) and supply_hold
       (1979 Hz to 2011 Hz), both within 1920 Hz to 2080 Hz (hold).
   * - R16
     - The channel bench at ss_cold ran past the 30-minute time-out on a
       CI-class machine, and CI took 37 minutes.
     - Blocks CI
     - A sine clock through the kit buffer instead of a pulse source,
       trapezoidal steps, and shorter quiet and tone windows.
     - Bench CPU time note: every bench at every corner and the whole CI's
       wall time.
   * - R17
     - 2 of 6 THD mismatch samples above 1% (1.58% at tt sample 3).
     - Blocks thd_mismatch
     - The first cut's sample, rerun with the DC point and harmonics of
       each DDTA node, showed X1 27 mV off centre: each TA's offset over
       its small plate weight sets an integrator's DC. TA B's weight went
       to 0.90, TA A's to 0.60, the TA inputs and mirrors grew (design
       failure notes, section 2.16).
     - Row thd_mismatch: 0.42% to 0.53% over 6 samples (thd).
   * - R18
     - A diode clamp's current changes by a factor of 400 to 2000 over the
       corners, so it either stops the oscillator at ff_hot or lets it
       reach the compliance at ss_cold.
     - Blocks osc_startup and f0_cal
     - The integrator clamps are gone. The amplitude is set by the
       saturating negative conductance of R12.
     - Row osc_compliance: at least 107 mV inside the compliance of X1,
       X2 and bp (ff_hot_low) against 100 mV (osc).
   * - R19
     - The weights b = c = a = 0.45 make X2 swing twice as far as X1.
     - Blocks thd and the oscillator at 0.65 V
     - a = Q·c, with C2 at 1.13 times C1 for TA B's weight of 0.90.
     - Row thd at ss_cold (0.67%) and the headroom print of the thd bench.
   * - R20
     - Moderate inversion does not fit the stack into 0.65 V at ss_cold.
     - Costs noise margin
     - Tails and loads in weak inversion.
     - Row noise at ss_cold (105.3 uV) and the headroom print of the thd
       bench.
   * - R21
     - A count of both clock edges does not halve the quantisation.
     - Costs f0_cal margin
     - The two lowest bits count over sixteen oscillator periods.
     - Icarus cases threshold_coarse_kept, threshold_coarse_cleared,
       threshold_fine_kept and threshold_fine_cleared in make
       test-logic and in the logic bench around the model, and the rows
       channel_centre and f0_cal.
   * - R22
     - The kit's latch-based clock gate toggles its clock inverter in
       filter mode.
     - Blocks nothing switching in filter mode
     - A plain AND gate at the clk pin, enabled by a flop on the falling
       edge and woken by the calibrate capture.
     - Icarus case quiet_after_ready on the RTL and on the cell netlist,
       which counts the transitions of every logic net over 2 ms after
       ready (make test-logic). On kit cells in ngspice the gates bench
       counts no gclk or fclk edge with the gate shut and after clk stops,
       at every corner and under mismatch (row gates_clock_stop).
   * - R23
     - At ss_cold, mismatch sample 1 of the model bench, bp oscillated
       from 301 mV to 334 mV about 317 mV while the comparator compared
       it with vcm at about 325 mV, so comp never toggled and the search
       had no count. The TAs' offsets move bp's mean by several
       millivolts against an amplitude of 16 mV.
     - Blocks calibration under mismatch
     - The comparator compares bp with a reference taken from bp itself,
       in the form that R24 gives.
     - Rows f0_cal, f0_cal_mismatch, channel and channel_centre (model
       and channel benches). In a trial run of the model bench with six
       samples at every corner, cut short before some samples at ff_hot
       and ff_hot_low had run, every sample that ran calibrated, those
       at ss_cold to 1990 Hz to 2013 Hz (design failure notes, section
       4.2).
   * - R24
     - Searches ended with ready low at ss, 0.65 V, 70 C and in two of
       five ss_cold mismatch samples: bp's swing fell within the trips.
     - Blocks calibration
     - Reference tracks bp; hysteresis 2 mV.
     - Crossing rows channel_ready, channel_centre_mismatch,
       comparator_edges_drift.
   * - R25
     - A 200 mVpp tone on vin stopped a tt search (code 26, ready low);
       at 50 Hz bp carries vin at -9 to -21 dB.
     - Misleads users
     - Datasheet sections 3, 5.3, 6.
     - Runs in Design failures, section 6.

2 Run
=====

The failing cases quote the runs of the cut in which they were found, on
the schematic. The figures of the test or run column are from `signoff run
signoff/wakeband.toml` on 2026-12-25 with the comparator's tracking
reference (folder build/signoff/wakeband), with the DDTA extracted from its
layout and the other cells as schematics.
