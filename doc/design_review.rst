Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
They worked cases by hand. The table keeps each finding, its fix and the run that covers it. A
second set of cases (C1 to C3) came from a later reading of the plan and the specification.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - R1
     - With C2 to ground at each source and both gates on one bypassed VG, the common mode is the
       same Colpitts as the differential mode and starts at full scale, giving two
       right-half-plane pairs.
     - high
     - C2 is one floating MIM between SP and SN, and the gate bypass is one floating MIM between
       the gates, each gate fed from VG through res_high_po (``yerva_colpitts``).
     - ``nyquist`` counts the common-mode loop at every code and corner (own row
       ``common_mode_quiet``) and prints ``rhp_pairs_fullscale``. ``vco`` prints
       ``cm_amplitude_mv``. The full-scale ff_cold transient from a common-mode kick is not built
       yet (pending).
   * - R2
     - The plan's gm budget dropped the gm/(ω C_T) term, so its partition (C_s near 0.77 pF) could
       not reach a margin of 1.5 at any gm.
     - high
     - C_s near 1.2 pF a side, so the peak negative conductance ω C_s/2 is about twice the coil's
       loss.
     - ``describing`` prints the margin against amplitude for every code. ``vco.gm_margin`` at
       every corner.
   * - R3
     - The calibration stops at an amplitude. With too little compression the margin at 340 mV
       falls short of 1.5 at ss_hot.
     - high
     - Core sized from its describing function (divider ratio n near 1.4, see
       ``doc/failures.rst``).
     - Own rows ``core_margin_at_trip`` and ``core_amplitude_at_margin`` on ``describing``. Still
       open at ss_hot, where the pair sits in moderate inversion (pending).
   * - R4
     - DET and REP sit at VDD minus a follower's Vgs while REFP and REFN sat at a fixed 0.9 V, so
       the two StrongARM pairs had different overdrives.
     - high
     - REFP and REFN come in near VDD and each passes through a follower identical to the
       replica, so all four comparator inputs share one common mode.
     - ``trip`` at the four corners, own row ``detector_trip``.
   * - R5
     - The detector converts about 0.35 mV of DET - REP per mV of amplitude, so a 5 mV offset
       sigma alone exceeds the threshold window.
     - high
     - 3 sigma threshold budget with the offset sigma at most 2 mV on DET - REP. T centred at
       357 mV.
     - ``trip`` with 5 mismatch samples at every corner in CI (own row ``detector_trip``).
   * - R6
     - ``gm_margin`` could not be produced from an .ac after the transient, and a separate deck
       drew its mismatch again.
     - medium
     - ``vco`` writes a second deck with the same instances in the same order, the logic replaced
       by static levels, and compares one mismatch-only level (``v(xip.xpair.vg)``) with the
       transient's operating point.
     - ``vco`` fails when the two levels differ by more than 1 nV.
   * - R7
     - The CPU budget was short by 2.4 times.
     - high
     - Noise steps every 100 ps, a 10 ps step ceiling in the whole-circuit run, and the CI budget
       counted in the README.
     - One ``vco`` run at tt takes 3.5 min of CPU on the schematic (see the README).
   * - R8
     - Code 4 sat 15 MHz above the band edge once the loads pulled the carrier.
     - medium
     - Code 4 centred on 2.4415 GHz with the detector, buffer, mixer model and wire estimates on
       the tank.
     - ``tune`` carries the whole IP with static logic. ``vco.freq_ghz`` at tt.
   * - R9
     - BANK went straight to the switches, so a change after DONE moved the margin without a new
       calibration.
     - medium
     - The logic samples BANK at each rising EN and drives the bank from that copy.
     - ``tb/yerva_cal_tb.sv`` changes BANK after DONE. The whole-circuit ss_hot run with a BANK
       step is not built yet (pending).
   * - C1
     - At the trip DET sits above the replica level while REFP and REFN had a lower mean, so the
       two pairs differ in overdrive and the threshold moves with supply.
     - high
     - The detector gates are AC-coupled and biased from REFN, which is also the replica's gate,
       so both pairs share one common mode at the trip.
     - ``trip`` at the four corners and the crossings. Fixed.
   * - C2
     - A first trip at code 15 reported success with no margin step.
     - medium
     - A trip at code 15 asserts DONE and FAIL.
     - ``tb/yerva_cal_tb.sv`` trips at 15. Fixed.
   * - C3
     - It was undefined whether the VCO starts when reset is released with EN already high.
     - medium
     - EN high at the first clock after reset counts as a rising EN, and a reset pulse with EN
       held high starts a new calibration after release.
     - ``tb/yerva_cal_tb.sv`` covers both. Fixed.

Changes to the architecture
---------------------------

These changes were made during design. Each is small enough that the findings above still hold,
and none eases a limit.

- The comparator is a static preamplifier, whose two input pairs share one tail and balance
  exactly when DET - REP equals REFPO - REFNO, followed by a single-pair StrongARM latch and the
  NAND SR latch. A StrongARM taking the four inputs directly kicked the detector's filter nodes by
  about 85 mV at every clock edge, and the detector recovered unevenly, moving the threshold by
  about 10 mV on DET - REP.
- The detector's gates are AC-coupled and biased from REFN (case C1 above), so the bench supplies
  REFN = VDD - 0.150 V and REFP = REFN + 0.113 V, each through 1 kohm.
- The VG bias is a replica of the pair inside ``yerva_colpitts``, fed from NB, on 0.4 V of
  headroom for the tail sinks.
- The tail base is 1.5 mA a side with a 100 uA unit (full scale 3.0 mA), not 1.2 mA. Both sides
  draw up to 5.8 mA at full scale, above the 5 mA core budget but inside the 12 mA supply row.
- The logic acts in the whole-circuit run as its synthesised gates, simulated as XSPICE
  primitives, not as the RTL in d_cosim, because d_cosim lost output events when ngspice backed up
  its time step (``doc/failures.rst``). The RTL is what the Icarus testbench runs, and the gates
  are synthesised from it at every build.
- The Nyquist loop takes its voltages from the IP's own ground. Taken from the bench's ground,
  the opened IP (tank pins held) rang on the package inductance in the common mode and was itself
  unstable, which the count cannot allow. T grows at high frequency, so the contour is closed
  analytically from the asymptotic order of det(I - T) (``yerva/loop.py``).
