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
       by static levels, and compares one mismatch-only level (the bank's ``VBK``, which is defined
       while the IP is disabled) with the transient's operating point.
     - ``vco`` fails when the two levels differ by more than 50 uV, the shift that the logic side alone
       causes at 125 C.
   * - R7
     - The CPU budget was short by 2.4 times.
     - high
     - Noise steps every 100 ps, a 10 ps step ceiling in the whole-circuit run, and the CI budget
       counted in the README. Each calibration's record ends 600 ns after DONE rather than at a
       fixed time, which cuts a quarter to a half of every record at tt, ss_cold and ff_cold.
     - One ``vco`` run at tt takes 3.3 min of CPU on the extracted core (``signoff sim
       signoff/yerva.toml vco --corner tt --samples 0``), so the 2.5 min aim is missed, and one at
       ss_hot about 5 min. The CI budget in the README is measured from a whole run.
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

Review of the first cut
-----------------------

The landed first cut was read (netlists, benches and an enable waveform at tt) by one reviewer
with only the specification, the plan and the project, and run at the four corners and two
crossings. Each finding was fixed as below. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - A1
     - At ss_hot the search ran to code 15 and asserted FAIL (307.9 to 364.8 mV, margin 1.278 to
       1.374), and the fast, hot, 1.62 V crossing tripped at code 11 with a margin of 1.484.
     - high
     - A cascode per side takes the tail's lossy capacitance off the source nodes, the pair moved
       to L = 0.25 um, and the trip threshold rose so that the calibrated amplitude lies where the
       core holds 1.5 at 125 C (``doc/failures.rst``, attempt 2). This changed the plan, so it had
       its own review (B1 to B7 below).
     - ``vco`` at the four corners with five samples each, extracted core: ss_hot codes 10 to 11,
       403.5 to 426.3 mV, margin 1.520 to 1.561. The describing table is in
       ``doc/verification.rst``.
   * - A2
     - ``describing`` drove 2.44 GHz at every corner, while the slow corners run near 2.31 GHz.
     - high
     - The bench finds the loaded tank's resonance at bank 4 from .ac of the whole IP with static
       logic and drives the core there. It divides the pair's own conductance (sensed apart from
       the bank) by the coil's and the loads' loss at that frequency.
     - ``describing`` prints ``carrier_ghz`` at every corner.
   * - A3
     - ``gm_margin`` was (G_a - G_l) / G_c instead of G_a / (G_c + G_l).
     - medium
     - The .ac deck uses a bench copy of ``yerva_vco`` whose pair pins pass through zero-volt
       sources, so the core's admittance is read apart from the loads'.
     - ``tests/test_loop.py`` (known admittances, the old form differs). ``vco`` prints both.
       The old form read 0.3 to 1.4% high.
   * - A4
     - ``nyquist`` skipped undecided, odd or negative counts and assumed the opened parts stable.
     - high
     - The grid is refined a bounded number of times until every code is decided, and any code
       that stays undecided, odd or negative fails the bench. The common mode is counted at every
       code. A kick with the tank pins held shows the opened IP decays (``held_decay_max``).
     - ``tests/test_loop.py`` (Z = 2 with P = 1, odd count, coarse grid all raise). Own rows
       ``opened_ip_decays`` and ``common_mode_quiet``.
   * - A5
     - ``tune`` was a small-signal transient at a fixed code.
     - high
     - A prescan picks the bank code nearest 2441.5 MHz, then the whole circuit calibrates there
       from an EN edge, and at the neighbour when out of band.
     - ``tuning_coverage`` at every corner: best offsets 14.0, 11.6, 4.6 and 3.3 MHz at tt, ss_hot,
       ss_cold and ff_cold, extracted core.
   * - A6
     - The bias chain gave the tail several % of sigma.
     - medium
     - The IBIAS diode is 32 / 8 um and the tail's reference input 320 / 8 um, so only the core
       mirrors a long, large diode. The detector and buffer mirror a copy of it at L = 1 um.
     - Own row ``tail_sigma``: 0.77% over 30 samples at tt on the schematic, 0.59% on the
       extracted tail.
   * - A7
     - The sources sat on 20 uA through a resistor and the sinks left saturation at ss_hot.
     - medium
     - The sources sit on a diode-connected replica (XMH), the cascodes' gate on a quarter-density
       diode, so the headroom tracks the corner.
     - ``vco`` prints the lowest cascode and base-sink drain voltages over the last 300 ns against
       their vdsat. Own rows ``cascode_headroom`` and ``sink_headroom``.
   * - A8
     - Bank on-state Q was about 37 at tt and 19 at ss_hot.
     - medium
     - Switches twice as wide and bias resistors of about 120 kohm.
     - Own row ``bank_q`` from the new ``bank`` bench: 38.7 at ss_hot on the extracted bank (40.0
       on the schematic).
   * - A9
     - Pending reasons that were not true.
     - medium
     - Every reason now gives its figure, the run that made it and the cause as measured.
     - Reading ``signoff/pending``.
   * - A10
     - Detector and preamplifier NMOS had bulk tied to source without an isolated well, and the
       off bank switch saw about 2.17 V gate to drain at ff_cold.
     - low
     - Bulks go to VSS. The bank's off-state nodes sit one threshold below VDD (VBK).
     - Own row ``device_stress`` from the new ``stress`` bench (worst Vgs, Vds, Vgd of every device
       over the ff_cold cycle at bank 0, one code above its calibrated code). The table is in
       ``doc/verification.rst``.
   * - A11
     - Documents disagreed with the netlists (R6's 1 nV, the bank unit).
     - low
     - Corrected from the netlists.
     - Reading.
   * - A12
     - One sample of seed 11 at tt stopped with "Timestep too small" as CODE stepped from 7 to 8.
     - high
     - Not reproduced on the re-sized schematic, whose calibrated code at tt is 4 to 5 and whose
       sinks sit behind the cascodes. On the extracted core the same stall came back at ss_hot at
       a clock edge, and each time point is now solved to a reltol of 5e-4 instead of 1e-3
       (``doc/failures.rst``). No tolerance was loosened.
     - ``signoff sim signoff/yerva.toml vco --corner tt --seed 11 --samples 5`` on the schematic:
       five of five samples simulated (399.3 to 427.5 mV). Every whole-circuit run of the sign-off
       run simulated on the extracted core.

Review of the changed core
--------------------------

The changes above (pair length, cascoded tail, source level, bias chain, trip threshold, bulks)
went to one reviewer with only the specification, the plan and a note of the changes, who worked
cases by hand and in small decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and where it stands
   * - B1
     - The new threshold rule left a window of about 382 mV plus or minus 4.8% for T, with the
       nominal off centre, and no room for a 3 sigma threshold error at the fast corners, where a
       low code's step is about 7%.
     - high
     - REFP - REFN went to 105 mV, and T rises with temperature, where the margin needs it. With
       the replica followers at 1.2 times a detector device's density and 1.3 pF coupling caps
       (D6), T is about 351 mV at tt and 369 mV at ss_hot. The window is still narrow, so it is
       checked with mismatch at every corner.
     - ``trip`` with five samples at every corner and the crossings, 30 at tt and ss_hot
       (``make mismatch``), and ``vco`` with five samples at every corner.
   * - B2
     - The DAC range cannot place the trip between codes 2 and 13 at every corner and bank code: the
       needed current spans about 1.82 to 1 from ff_cold at bank 0 to ss_hot at bank 7.
     - medium
     - At first none in the circuit, on a merged core that over-stated the loss. With the merge
       corrected, code 1 at ff_cold and bank 0 was 507.6 mV, and the base went to 11 units (D1 to
       D5).
     - Own rows ``bank0_*`` at ff_cold and ``bank_step_*`` at ss_hot and bank 7.
   * - B3
     - At ss_hot and bank 7 the calibrated code holds a margin below 1.5.
     - low
     - Recorded as a miss of the own row ``bank_step_margin`` (1.454 at code 12, ``signoff run -j 7
       signoff/yerva.toml``, ss_hot) after three attempts, which ``doc/failures.rst`` gives. Bank 7
       runs at 2.228 GHz, out of band at that corner, where ``tune`` picks bank 1.
     - ``bank_step`` at ss_hot (the second calibration at bank 7).
   * - B4
     - The note's table was made with the detector and buffer at half current (before the NB copy)
       and the old base.
     - medium
     - Re-measured on the final bias.
     - ``vco`` at every corner with samples.
   * - B5
     - If the bias chain were cut while EN is low, the long IBIAS mirrors would take 250 to 500 ns to
       settle after enable, past the first codes' decisions.
     - high
     - IBIAS, its copies, the tail's reference and VG run while EN is low. Power-down cuts only the
       detector's and the buffer's sinks and the comparator's preamp, and three attempts that cut
       the bias as well moved the search by up to two codes (``doc/failures.rst``).
     - ``vco`` at every corner: the calibrated codes equal those of the static-code runs.
   * - B6
     - With bulks at VSS the comparator's inputs drop by 87 to 186 mV, which may starve an NMOS
       preamplifier on a current-sink tail at ss and -40 C.
     - medium
     - The preamplifier's tail is a resistor, so it keeps working with less current (22.5 uA at
       ss_cold against 40 uA at tt). Its decision time is 0.26 ns there.
     - ``trip`` at ss_cold and at ss, -40 C, 1.98 V.
   * - B7
     - The note gave the tail's reference two ways.
     - low
     - Written out in ``cells/yerva_tail_dac.spice``: 10 uA into the 32 / 8 um diode, 100 uA in the
       320 / 8 um input, 212 uA in the NT diode, 106 uA a unit.
     - ``tail`` prints the current at code 8.

Review of the DAC span
----------------------

With the finger merge corrected (``doc/failures.rst``), the old DAC tripped at code 0 at ff_cold.
The base went from 15 to 11 units, with the bits and the unit current unchanged, so full scale is
2.36 times the base instead of the specification's "about 2:1". The changed plan, with the
amplitudes against code measured on the corrected core with the old DAC, went to one reviewer with
only the specification and that plan, who worked the cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and where it stands
   * - D1
     - The lowest calibrated amplitude at ss_hot is T plus one step (about 25 mV). A margin of 1.5
       needs about 378 mV there, so T at ss_hot must stay above about 352 mV, while the plan's
       window for T reaches down to 324 mV.
     - high
     - None in the circuit, because the unit current and so the step at ss_hot are kept, and the
       bound is the one that B1 set. T is 368.8 mV at ss_hot without mismatch.
     - ``trip`` with five samples at ss_hot (own row ``detector_trip``) and ``vco`` with five
       samples at ss_hot (``startup_margin``).
   * - D2
     - At ff_cold and bank 0 a step is about 33 mV, 8.7% of T. With T 6% high (offset, reference
       and comparator terms added linearly) the calibrated amplitude can reach T plus two steps,
       about 462 mV.
     - medium
     - None. The terms add as a root sum of squares to about 4.2%, which gives 456 mV. The step
       at bank 0 is set by the unit that ss_hot needs (D1).
     - ``vco_bank0`` at ff_cold without mismatch: code 2 and 405.9 mV (own row
       ``bank0_amplitude``). At ff and 125 C, where the trip is higher, see D6.
   * - D3
     - The codes that the plan expected at ff_cold and at bank 7 were extrapolated below the lowest
       measured current or taken from the model.
     - medium
     - Measured on transistors with the new DAC.
     - ``signoff run -j 7 signoff/yerva.toml``: codes 6 (tt), 10 to 11 (ss_hot), 7 to 8
       (ss_cold) and 3 (ff_cold) at bank 4 over five samples, 2 at bank 0 and ff_cold
       (``vco_bank0``), and 12 at bank 7 and ss_hot (``bank_step``).
   * - D4
     - The plan's search time (trip by code 12, DONE by 1.0 us) no longer covers a trip at code 13
       or 14, which takes up to 1.125 us.
     - low
     - The budget is trip by code 14, DONE by 1.15 us and settled by 1.35 us, inside the 1.5 us
       row.
     - ``startup_time`` at every corner and ``bank_step_startup_time`` (0.814 us at bank 7,
       code 12).
   * - D5
     - The old full scale was given as 30 units times 98 uA, but the tail bench reads 2.871 mA at
       tt, and full scale now draws 2 x 2.504 mA, above the 5 mA core budget.
     - low
     - The bits' unit is 93.6 uA against 97.8 uA in the base at tt (sources at 0.65 V), which the
       tail bench prints. The 5 mA core budget holds at the calibrated code, and the span
       departure is stated in this table and in the datasheet.
     - ``tail`` at every corner, ``supply_current`` at tt.
   * - D6
     - At ff and 125 C, bank codes 0 to 3, mismatch settled the calibration above 460 mV.
     - high
     - Trip nearly independent of the MIM corner: 1.3 pF coupling, 1 pF hold, replica density 1.2
       (``doc/failures.rst``).
     - Own rows ``fast_hot_bank*``.
   * - D7
     - At ff_cold, RST_N released 100 ns after power-up calibrated to code 1, 327 mV.
     - high
     - Pin table: hold RST_N low 1 us after VDD and CLK are up.
     - Own rows ``powerup_*``; ``make powerup``.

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
  REFN = VDD - 0.150 V and REFP = REFN + 0.105 V, each through 1 kohm.
- The trip threshold is about 351 mV at tt, not 357 mV, and the replica and reference followers run
  at 1.2 times a detector device's density, so the threshold rises by about 29 mV from -40 to
  125 C, more than the plan's plus or minus 3%. At 125 C the core holds a margin of 1.5 only above
  about 390 mV at bank 4, so the calibrated amplitude (trip code plus one) must land there
  (finding B1). The detector's coupling caps are 1.3 pF, some thirty times the gate's load, so the
  MIM corner moves the trip by under 3 mV (D6).
- Each tail side has a cascode between its source node and the switched sinks, biased from a
  quarter-density diode (finding A1). The VG bias is a replica of the pair inside
  ``yerva_colpitts`` whose source sits on a diode-connected device.
- The tail base is 11 units of 106 uA a side (1.08 mA at tt in the tail bench, full scale
  2.50 mA), mirrored from a 32 / 8 um IBIAS diode (D1 to D5). The detector and buffer mirror NB,
  a 4 / 1 um diode fed with a copy of IBIAS. Both sides draw up to 5.0 mA at full scale.
- The logic acts in the whole-circuit run as its synthesised gates, simulated as XSPICE
  primitives, not as the RTL in d_cosim, because d_cosim lost output events when ngspice backed up
  its time step (``doc/failures.rst``). The RTL is what the Icarus testbench runs, and the gates
  are synthesised from it at every build.
- The Nyquist loop takes its voltages from the IP's own ground. Taken from the bench's ground,
  the opened IP (tank pins held) rang on the package inductance in the common mode and was itself
  unstable, which the count cannot allow. T grows at high frequency, so the contour is closed
  analytically from the asymptotic order of det(I - T) (``yerva/loop.py``).
