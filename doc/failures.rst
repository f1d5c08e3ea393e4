Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that made them.

Core too compressive at n = 1.26
--------------------------------

The first core had C1 = 5.5 pF a side and C2' near 1.4 pF, so the divider ratio n = C_T/C1 was
about 1.26. At code 8 (1.84 mA a side) the tank swung only 188 mV differential peak at tt
(core, coil and a bench tail, 200 ns transient, no loads), because the negative conductance peaks
at ω C_s / 2 and the pair was already near that peak. We moved to n of about 1.4 with C1 near
3.9 pF. That lifted the swing to the 400 mV class at 1.8 to 2.4 mA a side.

Core not compressive enough at n = 1.64
---------------------------------------

With n = 1.64 (C1 = 2.9 pF) the swing at tt rose from zero to 400 mV within two codes of the
start threshold, so the code that first reached 357 mV had a small-signal margin near 1.3
(`nyquist` at tt, `gm_margin_code7` = 1.40 against 430 mV at code 8). In the current-limited
regime the trip current scales as n/(n - 1) and the critical current as n^2/(n - 1), so their
ratio, which is the margin at the trip, goes as 1/n. We returned to n of about 1.4 and raised
the tail base from 0.9 mA to 1.5 mA a side to keep the amplitude.

Time step stalls in the whole-circuit run
-----------------------------------------

ngspice stopped with "Timestep too small" in three places:

- at the first clock edge, where a TRRANDOM breakpoint fell on the clock's own edge (both on a
  100 ps grid). The noise sources now start 37 ps off the grid.
- at the bench package's inner nodes, which had no capacitance. Each now carries 100 fF of pin
  capacitance.
- at the tail's turn-on, where B sources scaled from a TRRANDOM voltage stalled the step. The
  noise is now injected by TRRANDOM current sources, one a side.

d_cosim runs once
-----------------

An `op` before `tran` in the whole-circuit deck started the Icarus process, and the transient
then failed with "This VVP simulation has already run". The mismatch check is now read from the
transient's own operating point.

Calibration trips on a current overshoot
----------------------------------------

At ff_cold the search stopped at code 0 and settled at code 1 with 336 mV, below the 340 mV row
(`signoff sim ... vco --corner ff_cold --samples 0`). Each time a DAC unit was switched on, its
drain jumped from 0 V to the source node and kicked the sinks' common gate through Cgd. That gate
holds about 20 pF and sat on the 10 uA reference diode alone, so it took about 70 ns to recover,
which is the whole 75 ns dwell at a code. The comparator then saw the amplitude of a current
that the code does not hold. The tail DAC now mirrors a local 100 uA diode with 3.2 pF of
decoupling, which recovers about ten times faster.

One-clock low on EN restarts the search
---------------------------------------

In one ss_hot whole-circuit run the logic saw EN low for one clock at 763 ns. It dropped the tail
for a cycle and restarted the search from code 0, and the run settled at code 7 with 164 mV. The
bench drives EN from a steady source through 1 kohm, and a rerun of the same deck with a shorter
stop time did not repeat it, so we take it for an artefact of the d_cosim interface rather than
of the circuit. The logic now needs EN low on two clocks running before it stops or restarts,
which also filters a real glitch on the pin. `tb/yerva_cal_tb.sv` holds a one-clock low on EN
after DONE and checks that nothing moves.
