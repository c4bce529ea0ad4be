.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and where each is covered
.. ---------------------------------------------------------------------------

=========================
viomonitor design review
=========================

1 Method
========

The plan was reviewed before any circuit existed, by readers who had no part
in it and had only the requirements and the plan. Each finding below is a
failing case that they worked through by hand from the kit's model cards.
R15 and R16 were afterwards simulated on the first-cut sizes at ss, -40 C and
1.62 V, and both failed as predicted. R13 to R18 come from a second reading of
the same plan. R19 to R24 come from a reading of the plan for the remaining
work, after the first cut had been run with the kit's mismatch on, and the
reader checked three of them with short operating-point runs. R25 and R26
were found by running benches at more corners than their rows named, and R27
to R35 by reading the landed converter's figures and logs. R36 to R39 were
found by the step bench, a reading of the characterisation behind the
mismatch samples at the corners, the S/H reworks and the crossings, and R36
corrects a case that had been listed as holding. R40 was found by reading the
sequencer's reset and checked in a scratch Icarus run. No requirement was
eased for any fix.

2 Findings
==========

The table gives each finding with its failing case, its severity, the fix now
in the plan and the run that must show it closed. The state column says
whether that run exists in the project today.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 14 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The 2:1 mirror lost its feed while the S/H sampled, so at the compare
       edge the doubled current was 1.0 to 2.1 uA low. Codes 64 to 67 read 63.
     - high
     - The S/H memory is the mirror's input device and its held gate drives the
       output units.
     - gain from the idle state, static, agreement
     - built (gain, static)
   * - R2
     - A diode-connected PMOS memory leaves the residue node at 0.30 V at
       ss_cold, where the NMOS outputs need 0.48 V.
     - high
     - NMOS memories and mirrors only, PMOS only as cascoded sources, residues
       alternate in polarity and even decisions are inverted.
     - static at ss_cold, slice operating-point listing
     - built, slice_saturation met at every corner, listed at three crossings
   * - R3
     - A plain two-inverter comparator runs in weak inversion at ss_cold and
       needs about 0.3 uA for a clean decision.
     - high
     - MIM coupling, auto-zeroed inverters, clocked latch, clamped node during
       reset.
     - comparator bench at every corner
     - built, comparator_resolution met at every corner
   * - R4
     - Bias lines of 64 to 270 pF need 7 to 13 us to settle from the rails.
     - high
     - Weighted array, line diodes at five times a copy's current, counted
       fast-start leg, first sampling instant at the end of the settling count.
     - bias settling bench, wake at every corner
     - built, bias_settling met at every corner
   * - R5
     - The DNL budget left out the pedestal weight of the mirror ratio and came
       to 0.81 to 1.05 LSB.
     - high
     - Rebudget with the correct weights, matched slice in positions 2 and 3.
     - model rows over 40 samples
     - built, dnl_high, dnl_low and missing_codes met over 40 samples at tt
   * - R6
     - A lit photodiode in power-down draws up to 10 uA from VDDA through the
       common gate.
     - high
     - IIN shorted to VSS and the common-gate drain opened, IREF shunted.
     - powerdown with 10 uA lit and IREF driven
     - built, powerdown met at every corner
   * - R7
     - A wake bench at a low code passes with reference lines 5% low.
     - medium
     - Wake input at code 120.5 and every VALID code judged.
     - wake
     - built, wake met at every corner (8.41 us)
   * - R8
     - The conveyor margin moves with photocurrent, 43 degrees at zero input
       against 61 at 10 uA.
     - medium
     - The loop bench prints the smallest margin at each photodiode
       capacitance.
     - conveyor_loop
     - built
   * - R9
     - The supply bench cannot see VDDD while the sequencer runs in d_cosim.
     - low
     - The power bench runs the sequencer as kit cells at transistor level.
     - power
     - built, power met at tt
   * - R10
     - CI would take 37 minutes on 8 cores.
     - medium
     - Model samples from .op and .dc only, one transient per corner, the
       planted model fault aimed at sndr_nyquist.
     - CI wall time printed by .ci/run
     - printed
   * - R11
     - S/H 1 tracking lag takes SNDR from 42.6 to 40.3 dB.
     - medium
     - Small fast cell in slice 1 and a tracking term in the model.
     - sndr_nyquist, S/H tracking bench
     - built, the model's tracking term taken from small-signal runs at six
       photocurrents
   * - R12
     - PMOS sources match poorly and need 2,000 to 3,500 um2 each for 0.07%.
     - high
     - Weighted array with strong line diodes, shared reference devices.
     - source-array mismatch characterisation, model DNL rows
     - built, source_unit listed (0.125% at tt, 0.198% at ss_cold)
   * - R13
     - With the common gate carrying only the photocurrent, the margin falls to
       about 24 degrees near 0.5 uA with 4 pF while 0 and 10 uA pass.
     - high
     - A standing current through the common gate, removed in the conveyor's
       mirrors, and a margin taken over a photocurrent sweep.
     - conveyor_loop at 0.5 and 4 pF, every corner
     - built
   * - R14
     - A residue node at x near 0 rails during compare and kicks the shared
       PMOS lines by about 0.5 LSB, code-dependent.
     - medium
     - Limited residue swing during compare, model references taken at the
       sampling instant.
     - stage swing bench, agreement
     - built, stage_swing and stage_kick met at every corner, the model's
       references taken at the sampling instant; stage_swing listed at three
       crossings
   * - R15
     - The S/H gate switch passes 3.4 pA at ss_cold (simulated), so the memory
       gate stops short.
     - high
     - Bootstrapped gate drive within 1.98 V.
     - S/H tracking bench at tt and ss_cold, static at every corner
     - built, gain and sh_tracking met at every corner, device stress above
       1.98 V listed (R38)
   * - R16
     - An auto-zeroed CMOS inverter draws 25.7 nA at ss_cold (simulated), a
       55 ns time constant against a 62.5 ns tick.
     - high
     - Inverter current from PMOS sources on the bias lines.
     - comparator bench at tt and ss_cold
     - built, comparator_resolution met at every corner
   * - R17
     - A matched S/H falling from 30 to 10 uA ends 0.6 LSB high after 375 ns,
       so SNDR is near 39 dB.
     - medium
     - Units sized for DNL and settling together, settling factor from steps in
       both directions, a step bench.
     - sndr_nyquist, step
     - built, the project row step met at every corner
   * - R18
     - The model left the pedestal error shared by compare and transfer out of
       the decision, a false 0.16 LSB of mid-scale DNL.
     - medium
     - The node current u_k enters both the decision and the transfer.
     - a model test with one mirror error and zero mid-scale DNL
     - built (tests/test_model.py)
   * - R19
     - The first cut's PMOS units (w=8 l=2) vary by 0.8 to 1.1% and its NMOS
       mirror units (w=4 l=4) by 0.6% at 10 uA, so the mid-scale DNL is about
       1.4 LSB worst of 40 samples, with missing codes.
     - high
     - One common-centroid PMOS array with units of about 1,300 um2, matched
       mirrors sized with the model.
     - model rows dnl_high, dnl_low and missing_codes over 40 samples, sigma
       rows mirror_ratio_slice2, mirror_ratio_slice3 and source_unit
     - built, dnl_high, dnl_low and missing_codes met over 40 samples at tt
       (0.405 and -0.319 LSB, no missing code), both mirror-ratio rows met,
       source_unit listed at 0.124%; at ss_cold see R37
   * - R20
     - Units of different geometry on one vbp line differ by 3 to 8% over the
       corners, an offset at every slice boundary, and the conveyor's pedestal
       against slice 1's units is about 9 LSB.
     - high
     - The conveyor and slices 1 to 3 use one unit geometry, slices 4 to 7 a
       smaller one whose class ratio is printed at each corner.
     - model bench at every corner, static at every corner
     - built, small units -0.08%, -0.43% and +0.09% against the big ones at
       tt, ss_cold and ff_hot (model bench), static met at every corner
   * - R21
     - Matched mirrors at 0.10% need 6.7 pF on the held gate, 84 to 112 ns of
       time constant, and leave the shared vcn cascodes without room.
     - high
     - Matched mirrors budgeted at 0.14% with their own cascode line vcnm.
     - dnl rows, sndr_nyquist, sh_tracking, slice_saturation
     - built with vcnm and w=8 l=14 units (design notes, section 2.11),
       sndr_nyquist and sh_tracking met at every corner
   * - R22
     - The benches as planned cost about 310 loaded core-minutes against 240.
     - high
     - A per-bench allowance, static cut to one judged conversion a level, a
       model sample within 30 s.
     - .ci/run prints each bench run's wall time and its own
     - built, static cut to 25.6 us, a model sample within 0.3 min
   * - R23
     - A circuit fault patched into slice 1 stops reaching the simulated
       netlist once the slice is drawn, and a missing gate contact between
       joined poly is invisible to LVS.
     - medium
     - Circuit faults aim at blocks that stay schematic, each mirror unit has
       its own gate contact.
     - faults in every CI run
     - built for the conveyor's compensation, the matched output units and
       the sequencer's even decision; the layout fault waits for the drawn
       slice
   * - R24
     - 73 to 200 pF on vbp take about 6.4 us to slew and settle at ss_cold
       with the first cut's 20 uA diode and 40 uA boost.
     - high
     - A line diode near 100 uA, a fast-start leg, an iref precharge and a
       boost count that covers iref's rise.
     - bias_settling and wake at every corner
     - built, bias_settling met at every corner, SETTLE_TICKS of 80, wake
       8.41 us at every corner
   * - R25
     - The comparator makes 4 wrong decisions of 12 at ff_hot and at ff, 85 C
       and 1.62 V, while its row names tt and ss_cold only.
     - high
     - The swing limiter's catches take their gates from replicas on a copy of
       the dump, and the first auto-zero switch carries less charge into a
       larger coupling capacitor (design notes, section 2.8).
     - comparator_resolution at every corner and at ff_hot with 1.62 V
     - built, met at every corner and at 1.62 V

   * - R26
     - Rows limited to tt and ss_cold hid misses at ff_hot, the slowest corner
       for settling: sh_tracking ended 0.1207% there against 0.1%.
     - medium
     - Every project row is judged at every corner, and the S/H benches start
       from a written-down state (design notes, section 2.13).
     - every project row at every corner
     - built, no project row keeps a corners key; sh_tracking met at every
       corner
   * - R27
     - The model held the conveyor's lag at its mean. Taken as measured (17.3
       to 22.8 ns over 0 to 10 uA at tt) it gave 39.76 to 39.86 dB against
       40, and S/H 1 sampled 42 nA rms of the conveyor's noise.
     - high
     - The model takes tau_c(I) from six small-signal runs, and a 1.35 pF
       MIM capacitor on the conveyor's output narrows S/H 1's noise band and
       flattens the summed lag (design notes, section 2.14).
     - sndr_nyquist and the project row sndr_margin (41 dB), every corner
     - built, sndr_margin met at every corner
   * - R28
     - The full scale was off by -0.6%, +0.5% and -1.2% at tt, ss_cold and
       ff_hot.
     - high
     - Codes judged against the current that enters IREF, the reference
       diode's drain held at vbp, the conveyor's cascodes copied from the
       stage's (design notes, section 2.12).
     - static, wake and the project row bias_copies at every corner
     - built, static and wake met at every corner
   * - R29
     - powerdown_current read 2.91 uA at ff_hot against 3, mostly off l=0.15
       PMOS in the phase drivers.
     - medium
     - Logic PMOS of the phase drivers, stage and latch at l=0.18, which
       leaks 20 times less at ff_hot (design notes, section 2.15).
     - powerdown_current and the project row powerdown_budget (1.5 uA)
     - built, 0.31 uA at ff_hot
   * - R30
     - sh_tracking reached its operating point only through ngspice's
       transient fallback.
     - medium
     - The bench writes down its held gates and bootstrap capacitors with .ic.
     - sh_tracking at every corner
     - built
   * - R31
     - The 40 mismatch samples carry static terms only and run at tt.
     - medium
     - The samples at ss_cold and ff_hot, each with its transient on the
       same draw as its operating part (R37).
     - make mismatch-corners, outside CI
     - not yet measured with each sample's transient on the same draw as its
       operating part, listed as mismatch_corners
   * - R32
     - The bench's 10 MOhm IREF source adds 0.7 to 1.2% to the reference.
     - high
     - Every bench that judges codes, and the characterisation, read the pin
       current with a 0 V source and take the full scale from it.
     - static, wake, step, model
     - built
   * - R33
     - The noise and lag budgets of R27 cannot both be met through S/H 1's
       bandwidth alone.
     - medium
     - The filter's lag falls with the held current while the conveyor's
       rises, and its size is chosen for the flattest sum.
     - sndr_margin
     - built, S/H 1's sampled noise 26.5 nA against about 23 nA
   * - R34
     - A total residual cannot resolve the input path's lag in a short record.
     - medium
     - Two 16-sample records and their harmonics' difference.
     - input_path at every corner
     - built, the project row input_path_harmonics met at every corner
   * - R35
     - The run allowances broke the 120-minute stop on a 2-core machine.
     - medium
     - Decks cut in time points, the power bench split into an analog and a
       logic run, and .ci/run prints the sum of all runs in core-minutes.
     - .ci/run's bench times
     - built
   * - R36
     - An input of twice full scale (20 uA) reads 58 at every corner: slice
       1's residue node sits railed through reset and compare, and its
       comparator latches 0.
     - medium
     - None yet. The specification's range ends at 10 uA and the next
       conversion reads right, but a saturated monitor photodiode must not
       read as mid-scale.
     - step bench (20 uA to mid-scale)
     - listed as overrange
   * - R37
     - The DNL rows bind at every corner, but make mismatch-corners runs
       each sample's transient on another draw of its cells, so its DNL at
       ss_cold and ff_hot does not describe the circuit (design notes,
       section 2.20).
     - high
     - None yet. Each sample's transient must run on the same draw as its
       operating part.
     - make mismatch-corners
     - not yet measured with each sample's transient on the same draw as its
       operating part, listed as mismatch_corners
   * - R38
     - At ff_hot VDDA is 1.98 V, so every rail-to-rail node of the S/H that
       an edge takes a few mV past a rail exceeds the 1.98 V rating of
       sh_stress, whatever the bootstrap.
     - medium
     - None yet. Two reworks met the row at tt and ss_cold only, and the
       second broke sh_tracking and wake at ff_hot (design notes, sections
       2.16 and 2.23).
     - sh_stress, on the sh_tracking bench only (README, section 2)
     - listed
   * - R39
     - The reworked bias's vcr replica closes a positive local loop through
       the reference cascode and the sinks, and no row showed its stability.
     - medium
     - A small-signal bench of the bias on the array: no peaking of the pin
       to copy response or of the vcr and vbp lines (design notes, section
       2.18).
     - the project row bias_loop_peaking at every corner and crossing
     - built, 0 dB everywhere, loop gain -48.6 to -51.1 dB in a scratch
       break
   * - R40
     - PD low from power-up leaves the sequencer's registers arbitrary, so
       VALID can flag a code before the bias settles.
     - medium
     - PD held high while the supplies rise (README, sections 3 and 4.2).
     - reset test
     - documented


3 Cases that held
=================

Current bookkeeping at zero, mid-scale and full-scale input gives codes 0, 64
and 127. The 16-tick schedule has no overlaps. S/H charge injection and kT/C
noise stay within budget, a PD toggled mid-conversion restarts the full
settling count, and supplies at opposite ends keep the 0.36 V between the
analog and digital domains well below a threshold. These were worked by hand and not simulated.
