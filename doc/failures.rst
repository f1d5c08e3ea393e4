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

Lost CODE[3] in the whole-circuit run
-------------------------------------

In several whole-circuit runs (ss_hot nominal, and four of five tt mismatch samples) the code on
the pins and at the DAC went from 7 to 0 where the logic stepped to 8, and the search then went on
with bit 3 stuck low. The same step worked in the short logic deck (`benches/cal_smoke.sp` with a
late trip). The bit was lost between the d_cosim instance and its output bridges, which we take
to be an output event dropped when ngspice backed up its time step after a large analog
transient, because the Icarus process cannot back up with it. The whole-circuit run now
simulates the synthesised logic (Yosys, mapped to simple gates and registers) as XSPICE gate
primitives, which back up with the analog solver. `rtl/gates.py` writes that netlist at build
time, and the RTL itself is still what Icarus runs in `tb/yerva_cal_tb.sv`.

At first we read the ss_hot run as a restart caused by a one-clock low on EN, and the logic was
changed to need EN low on two clocks running before it stops or restarts. That reading was wrong,
but the filter is kept, because it also rejects a real glitch on the pin, and the testbench holds
a one-clock low on EN after DONE and checks that nothing moves.

Calibration runs out of code at ss_hot (attempt 1 on the ss_hot rows)
---------------------------------------------------------------------

At ss_hot (ss, 1.62 V, 125 °C) the search reaches code 15 without a trip, asserts FAIL and holds
307.9 to 364.8 mV with a margin of 1.278 to 1.374 over the five samples
(`signoff sim signoff/yerva.toml vco --corner ss_hot --samples 5`). The core alone shows the
cause (`describing` at ss_hot): the pair runs at gm/Id of 14 to 15 there, in moderate inversion,
and codes 0 to 4 do not start. The trip current spans about 1.9 to 1 from ff_cold to ss_hot,
while the DAC spans 2 to 1 and the trip should land between codes 3 and 12. This attempt raised
the tail base from 1.2 to 1.5 mA and the divider ratio n from 1.26 to about 1.4, which closed tt,
ss_cold and ff_cold but not ss_hot. The rows `startup_margin`, `amplitude` and `startup_time`
stay open at ss_hot. Next, a wider pair (deeper in weak inversion at 125 °C) and a base that
tracks temperature are to be tried.

Loss on the source nodes and a short pair (attempt 2 on the ss_hot rows)
------------------------------------------------------------------------

The tail alone, with SP and SN driven in antiphase at 2.44 GHz at code 8, showed 0.75 pF and
2.05 mS a side at tt, 3.25 mS at ss_hot and 1.25 mS at ff_cold. The kit's nfet model has
rbodymod = 1 with fixed 50 ohm body resistors, so every junction capacitance sits behind about
100 ohm. The series switch (17 ohm) and the sinks' large drains put that loss straight onto the
source nodes, where it is subtracted from the pair's gm with a weight of C1/C2 (about 2). It cost
about a quarter of the tail current and pushed the pair deeper into moderate inversion. The pair
at L = 0.15 um also compressed less than at L = 0.25 um, because velocity saturation straightens its
transfer curve, so at a given amplitude its margin was 0.05 to 0.1 lower. Divider ratios from 1.3
to 1.7, pair widths from 600 to 1200 um, lengths up to 0.35 um and a resistor across the sources
moved the margin at a given amplitude by less than 0.03 at ss_hot.

We put one cascode (200 um, L = 0.3 um) between each source node and the switched sinks, biased from
a quarter-density diode, moved the pair to L = 0.25 um, set the sources on a diode-connected replica
instead of a resistor, and raised the trip threshold from about 357 mV to about 375 mV, because at
125 C the core reaches a margin of 1.5 only above about 390 mV at bank 4. The whole circuit at ss_hot
then calibrated to code 10 at 426 mV with a margin of 1.585 (`signoff sim signoff/yerva.toml vco
--corner ss_hot --samples 0`, before the last threshold trim). The change had its own review
(``doc/design_review.rst``, B1 to B7).

Divider without C2 (attempt 3 on core_margin_at_trip and core_amplitude_at_margin)
-----------------------------------------------------------------------------------

These own rows ask for a margin of 1.5 at 340 mV at ss_hot, where the core alone gives 1.470 on the
schematic and 1.432 extracted. A larger share of the tank swing at the pair's gate and source makes
the pair compress at a lower amplitude, so we took the floating C2 out of a scratch copy of the
schematic, which leaves only the pair's Cgs and the cascodes' drains on the source nodes
(`signoff sim signoff/yerva.toml describing --corner ss_hot --samples 0 --schematic`, one run a
variant).

=====================  =========  ==================================  ====================
Variant                Carrier    Margin at 340 mV                    Full-scale amplitude
=====================  =========  ==================================  ====================
as built               2.454 GHz  1.470                               527 mV
no C2                  2.615 GHz  1.526                               394 mV
no C2, C1 1.5 times    2.515 GHz  none (codes 0 to 8 do not start)    196 mV
=====================  =========  ==================================  ====================

Without C2 the margin at 340 mV passes 1.5, but the loop gain falls so far that full scale reaches
only 394 mV at ss_hot, under the 400 mV where the calibration aims, and the carrier rises by 160 MHz.
Meeting the locked amplitude and margin rows that way would need about a third more tail current
and a re-centred tank, that is, a new tail DAC, bank and pair layout, which we have not made. The
design stays as built, and both rows stay unmet with their best figures (1.432 and 376.6 mV,
extracted).

Bank off-state Q of 7
---------------------

The new bank bench at ss_hot gave a differential Q of 7.2 at code 0, 18 at code 4 and 20 at code 7
(`signoff sim signoff/yerva.toml bank --corner ss_hot`). The inner nodes' bias resistors (10 to
38 kohm) were comparable to the off switch's coupling reactance, so the off state was lossy, and the
switches' on-resistance limited the on state. All bias resistors are now w = 0.35 um, l = 100 um
(about 120 kohm) and the switches are twice as wide. Q is at least 40 at ss_hot, 48 at ff_cold and
56 at tt, and the bank's smallest capacitance rose from 29 to 51 fF differential.

Long IBIAS diode halved the detector's current
----------------------------------------------

For the tail's matching the IBIAS diode went from 4 / 1 to 16 / 4 um. The detector and buffer
mirror it with L = 1 um devices, and the trip bench at tt then showed 140 uA in the detector instead
of 254 uA, because the long diode's threshold is about 40 mV lower. Their mirrors now hang on NB, a
4 / 1 diode fed with a PMOS copy of IBIAS, and only the core mirrors the long diode.

Tail current sigma of 1.06%
---------------------------

With the IBIAS diode at 16 / 4 um and the tail's reference input at 160 / 4 um, 30 mismatch
samples at tt gave a tail current sigma of 1.06% at code 8 (`signoff sim signoff/yerva.toml tail
--corner tt --samples 30`). Both are now L = 8 um (32 / 8 and 320 / 8), which gives 0.77%.

Extracted core 4.3% low in frequency
------------------------------------

The first drawn core pulled the tt carrier at bank 4 from 2.440 GHz (schematic) to 2.280 GHz, out
of band. Replacing one cell at a time with its extracted netlist in a free-running whole-IP run at
tt (code 5, static logic) put the pair's cell at -6.6%, the bank at -1.2% and the tail at -0.3%.
In the pair the caps between the tank and the gate and opposite-side nets, and between the two
tank straps, cost about 3%, and the caps on the source and gate nets about 2.5%. The pair was
redrawn in four quadrants with local C1 plates, separated tank straps and met1 on one half of each
stripe, which brought the carrier back to 2.334 GHz. C1's plates went from 22 to 21 um and C2's
from 9.45 to 7.5 um, which puts it at 2.4275 GHz. At ss_hot the smaller C2 costs about 0.02 of
margin at a given amplitude (1.514 at 394 mV against 1.54 at 400 mV on the schematic).

About 1.2% of the shift is Magic counting met4 over met3 inside each MIM plate (84 aF/um2, about
41 fF on each C1 plate), although the top plate shields it. The design is centred on the
extraction as signoff reads it, at 2.4275 GHz instead of 2.4415 GHz, so that silicon without that
capacitance would land near 2.456 GHz, both inside the band by more than 25 MHz
(``signoff/pending``, the tool row).

Time step stalls on the extracted core
--------------------------------------

With the extracted core, every whole-circuit run at ss_hot (five samples, the tune run at bank 1
and the BANK step run) and one sample at ss_cold stopped with "Timestep too small" at 550 ns, the
start of a falling clock edge (`signoff run signoff/yerva.toml`). The stall stayed with the comparator's
clock held off, with the noise steps moved off the clock edges, with an on-chip snubber across the
supply and with the finest step at 8 ps, and it moved to 700 ns without KLU. Taking out either
half of the tail's extracted capacitors, or the tail's extraction as a whole, made it pass, so we
found no single node to mend. Gear integration also passed, but it moved the tt carrier by 11 MHz
and raised the largest spur from -77 to -63 dBc, so we did not take it. Each time point of the
whole-circuit run is now solved to a reltol of 5e-4 instead of the default 1e-3, which carried
every run of the sign-off run, the mismatch run and the crossings through. One ss_hot transient
took 4.1 min of wall time at the tighter tolerance; its CPU cost at the default was not measured,
because the run stalled.

Margin at bank 7 at ss_hot (own rows bank_step_margin and bank 7)
-----------------------------------------------------------------

At ss_hot the calibration at bank 7 lands at code 13 with 411.8 mV and a margin of 1.472, against
1.5 (`signoff sim signoff/yerva.toml bank_step --corner ss_hot`, extracted core; 1.504 on the
schematic before the re-centre). Bank 7 runs at 2.234 GHz there, where the coil's loss is about
10% higher than at bank 4, and the core needs about 430 mV for 1.5. This is attempt 1, the same
re-size as for the ss_hot rows. The locked rows at bank 4 hold (1.517 to 1.554), and `tune` picks
bank 1 at that corner, so the row is listed as unmet.

The drawn assembly's sign-off run (``signoff run -j 5 signoff/yerva.toml``) calibrates bank 7 at
code 14 with 417.9 mV and a margin of 1.478. The core alone at bank 7 at ss_hot reaches 1.5 at
392.3 mV (a scratch copy of ``describing`` with bank 7, schematic core), and each code adds about
19 mV and 0.03 of margin. Along the calibration path of the extracted core the margin rises about
0.0016 a millivolt, so 1.5 needs about 432 mV, which only code 15 gives there.

Attempt 2 lowered the bank's loss. The switches XS0 to XS2 were made 1.5 and 2 times wider on a
scratch copy, run with the extracted pair and tail and the scratch bank schematic, whose baseline
(1.481 at code 13) sits within 0.003 of the sign-off run (``signoff sim`` of ``bank_step`` and
``bank`` at ss_hot, ``tune`` at tt, ``vco`` at ff_cold, no mismatch). The bank carries only about
5% of the tank's loss at bank 7, so doubling its Q from 40 to 80 raised the margin by 0.033. The
1.5 times switches gave 1.503 (+0.022) and cost 9.7% of the bank's tuning span at tt, and the
double switches gave 1.514 and cost 17.8%, moving bank 4 down by about 16 MHz. Neither leaves room
for the drawn switches' own wiring (the extracted bank reads a Q of 38.7 against 40.0 on the
schematic), and a sample whose trip code moves one code down loses the gain again, so the bank was
not changed.

Attempt 3 raised the calibrated amplitude through the bench reference. ``detector_trip`` allows at
most 108 mV of REFP - REFN instead of 105 mV (worst trip 392.1 mV at ss_hot against 394 mV, 5
samples, ``signoff sim`` of ``trip`` with the reference raised). That lifts the trip by about 8 mV,
less than half a code step at bank 7, and on the extracted core the second calibration stayed at
code 14 with 417.9 mV and 1.478. One more code would need the trip some 20 mV higher, outside
the detector's row, and would land on code 15 with no code left for a slower sample. Together with
the 1.5 times switches it gave the same 1.503 as the switches alone. The reference stays at
105 mV, and the row stays unmet after three recorded attempts.

CI over its 30-minute aim
-------------------------

A whole ``.ci/run`` on 8 cores took 31 min 51 s, because every whole-circuit record ran to a fixed
1.8 us after EN, although DONE comes at 0.24 to 1.06 us at the corners' calibrated codes (the sign-off
run's records), and ``signoff/core.toml`` ran after the whole IP's run. Each record now stops 600 ns
after DONE, which ngspice does with a stop condition and a resume, and the bench refuses a record
that ends anywhere else. The core's run goes beside the whole IP's. The sign-off run's CPU fell
from about 195 to about 150 minutes, and ``.ci/run`` from a fresh clone took 22 min 58 s.

False carrier in the tuning prescan
-----------------------------------

At ss_hot the prescan read 1.04 GHz at bank 3: the tank had grown only from the noise and was
still below a microvolt at 60 ns, so the crossings were noise. Every prescan run now starts with a
differential kick, and a bank whose swing stays under 100 mV in the window fails the bench.

Carrier 21 MHz under the band's middle with the drawn assembly
--------------------------------------------------------------

Drawing the core's assembly (``yerva_core``) replaced the wire estimates CWSP and CWSN (10 fF a
side) with the drawn source links and cut the tank estimates from 25 to 20 fF a side, which is
what stays undrawn towards the coil pads, the detector and the buffer. The tank straps run outside
the pair, because the VG replica fills its upper left corner, and the extraction puts 44.4 fF a
side from each tank node to VSS in the assembly against 25.6 fF in the three leaf cells alone.
The tank nodes thus carried about 14 fF a side more than before, and the source nodes about 4 fF
less. At tt without mismatch the calibration stayed at code 5, and the carrier at bank 4 fell from
2.4275 GHz (leaf cells and estimates) to 2.4205 GHz, 21 MHz under the middle of the band. The
margin went from 1.751 to 1.739 and the amplitude from 406.5 to 403.9 mV, and the tuning run's
best offset rose from 14.0 to 21.0 MHz (`signoff sim signoff/yerva.toml vco --corner tt --samples
0` and `tune`, before and after).

We re-centred on C2 as before, since it moves the carrier most for the least change in the divider.
Its two plates went from 7.5 to 7.2 um, which raised the small-signal resonance at code 5 by
9.5 MHz and lowered the margin there from 1.808 to 1.803 (`signoff sim signoff/yerva.toml
nyquist --corner tt`). The calibrated carrier at tt is now 2.4329 GHz at code 6, and the best
offset is 8.6 MHz. Silicon without the MIM extraction error (``mim_extraction``) should then land
near 2.462 GHz, still 21 MHz inside the band's upper edge.

With the assembly at every corner (``signoff run -j 6 signoff/yerva.toml``, CI's seed) the
calibrated amplitude is 388.5 to 437.0 mV and the start-up margin 1.529 to 2.009, lowest at
ss_hot. The bank 7 step at ss_hot moved from a margin of 1.472 to 1.458 in the same run, and the
core-alone rows at ss_hot read 1.4341 (``core_margin_at_trip``) and 375.8 mV
(``core_amplitude_at_margin``). These stay pending with their three recorded attempts.

DAC weight fault refused by the assembly's LVS
----------------------------------------------

The planted fault ``dac_bit2_weight`` gave bit 2 the sinks of bit 1 in the schematic and in the
layout script, but left bit 2's switches at their own size in the schematic. The layout script
sizes the switches from the same bit list, so LVS found XSTP2 and XSTN2 at 8 um in the layout
against 16 um in the schematic, and the fault's build (``make extracted``) stopped in
``signoff run signoff/yerva.toml``. The patch now copies bit 1's switches with its sinks. A
patched copy builds, and ``signoff sim signoff/yerva.toml tail --corner tt --samples 0`` misses
``dac_monotonic`` at -1.169 against at least 0.5.

Power-down that cut the bias
----------------------------

With EN low the IP drew some 2.4 mA, because only the tail's switches followed the logic. We tried
three ways of taking the whole IP down to leakage, each on the transistors at tt without mismatch,
and each broke the calibration for the reason that design review B5 gives.

- Cut IBIAS at the pin and pull the mirrors' gate line to VSS. The line holds some 13 pF of mirror
  gate (the slope of its rise at 10 uA), so after an enable IBIAS alone took 0.6 us to reach its
  0.668 V rest (``signoff sim signoff/yerva.toml disabled --corner tt`` with the line probed). A
  start-up kick from a PMOS, timed by an RC one-shot, brought it there within 100 ns, but overshot
  by 0.1 V and took some 400 ns more to settle, which holds the tail current tens of per cent high
  through the first codes.
- Keep the reference diode on IBIAS and cut each of the core's mirrors at its drain with TAILON (a
  4 um switch in XMRS's drain in the tail DAC and one in XMB1's drain in the pair's VG replica, drawn
  and LVS clean in a trial layout that was not kept). With the switch off the mirror sits in triode with its
  channel full, and at the enable its drain jumps and its channel charge pushes IBIAS up by about
  75 mV. The tail current at code 0 was 68% high 75 ns after TAILON, 26% at 225 ns and 2% at 600 ns
  (the extracted tail DAC and pair stepped in a transient, tt and ff_cold alike), against one code
  every 75 ns in the search.
- Cut the detector's bias copy at XMBN's drain with the bias enable on the EN pin, three cycles
  ahead of the tail, and run the copy at 50 uA so that NB settles within 50 ns. XMBN, five times
  the reference's area, then kicked IBIAS in the same way, and the search tripped two codes early:
  code 4 and 374.9 mV against code 6 and 422.8 mV before (``signoff sim signoff/yerva.toml vco
  --corner tt --samples 0``, both). With XMBN at the reference's size and no fast copy the trip came
  at code 5 (399.1 mV), and while NB rose the replica output REP fell up to 0.14 V ahead of DET,
  through the comparison window of code 1.

The release therefore keeps IBIAS, its copies and the core's mirrors biased while EN is low, and
cuts only the detector's and the buffer's sinks and the comparator's preamp at their drains, where
the kick lands on NB and its own diode instead of IBIAS. That leaves some 0.48 mA (``disabled``,
tt), and ``disabled_current`` stays open. A fast bias that reaches 1% of its rest within one code,
or a start-up wait in the logic ahead of the search, is needed to meet it.

Bias enable above the supply
----------------------------

The power-down switches put some 50 um of gate on BIASON, and their drains carry the buffer's output
swing and the detector's ripple. At ff_cold that coupling lifted BIASON 9 mV above the on-chip
supply's peak, so ``device_stress`` read 1.0028 (``signoff run -j 6 signoff/yerva.toml``). A
0.8 pF MIM from BIASON to VDD holds it to the supply at the carrier, and the row reads 0.9994 again
(``signoff sim signoff/yerva.toml stress --corner ff_cold --samples 0``).

Repeated time in a whole-circuit record
---------------------------------------

In the same sign-off run the vco bench stopped at ss_hot sample 4 because two lines of its record
had the same time. ngspice took two points under a femtosecond apart at a breakpoint near 1.063 us,
and ``wrdata`` printed both as 1.062700000e-06 at nine digits, which the reader refuses as it
should. The transient records now print twelve digits.

DONE of an earlier calibration at the re-enable
-----------------------------------------------

A reading of the record's end found that a DONE still high at the last enable edge would fire the
stop condition at once, and the end check would take that DONE as the new calibration's. In
``bank_step`` at ss_hot (``signoff run -j 5 signoff/yerva.toml``) DONE falls 88 ns after EN low,
12 ns before the re-enable, so no run was read wrong, but nothing checked it. The record is now
refused when DONE is not low at the last enable edge, with a pytest of a DONE that stays high.

Finger merge that hid the body resistance
-----------------------------------------

The whole IP at ff_cold and bank 0 calibrated at 414.2 mV on the merged core, but the core as Magic
extracts it, with every finger its own device, calibrated at code 1 and 507.6 mV, outside the
amplitude row. The merge wrote each device's fingers as one instance with nf = N. The kit's
nfet_01v8 and pfet_01v8 give every instance its own five 50 ohm body resistors (rbodymod = 1),
which do not scale with nf, so a merged device put the junctions of all N fingers behind one
finger's body network. The kit's corner Vth factors (0.035*7/w and 0.001*56/(w*l) in delvto) also
take the instance's width, which the merge had raised from the finger's to the device's. The
merged core lost much more at 2.44 GHz than the drawn one, and the design had been centred on that
loss.

The merge now repeats one finger with m = N and mult = N (the kit's mismatch draw then has the area
of all the fingers) and gives it the fingers' mean junctions. In ngspice that matches a row of
fingers in DC current and susceptance exactly and in conductance within 1.3e-4, where a single
device with nf is 0.8 to 9% off (pytest, at tt, ff -40 C and ss 125 C). With the old DAC the
corrected core calibrated to codes 2 (tt), 6 (ss_hot), 4 (ss_cold) and 1 (ff_cold) at bank 4,
where the documents gave 5 to 6, 11 to 12, 8 and 2 to 3, and code 0 already tripped at ff_cold
(``signoff sim signoff/yerva.toml vco --corner C --samples 0`` and ``vco_bank0 --corner ff_cold``).

The base of the tail DAC went from 15 to 11 units with the bits unchanged (design review D1 to
D5), so the lowest code stays under the trip where the tank loses least and the amplitude step at
ss_hot, where the margin needs it, keeps its size. At ff_cold and bank 0 the IP then calibrated to
code 3 and 440.9 mV (``signoff sim signoff/yerva.toml vco_bank0 --corner ff_cold --samples 0``).
The tail array keeps an even column count, because the NT spine and the cascodes sit on its centre
line, and with 52 units in six rows of ten the slots left over stay empty at the corners.

Calibrated amplitude near 460 mV at the fast corner hot
-------------------------------------------------------

At ff, 1.62 V and 125 C with the passives low, bank code 0 calibrated at code 5 and 459.1 mV
without mismatch, and two of five mismatch samples of one draw settled at 461.8 and 462.5 mV,
above the amplitude row (``signoff sim signoff/yerva.toml vco_bank0 --corner ff_cold --at vdd=1.62
--at temp=125 --seed 7 --samples 5``). signoff's own five samples gave 425.4 to 459.0 mV there and
at most 458.2 mV at bank codes 1 to 3 and at 1.98 V (own rows ``fast_hot_bank*``).

The search ends one code above the first code whose amplitude reaches the trip, so the calibrated
amplitude lies between the trip plus one step and the trip plus two. At ff and 125 C a step is some
35 mV (codes 3 to 5 at bank 0) and the trip was the highest of all: 396.9 mV with the passives low
against 380.5 mV with them high and 378.5 mV at ss_hot (``trip``, no mismatch). Most of that
16.4 mV spread over the passive corner came from the detector's coupling cap, 220 fF against some
40 fF of gate, whose share of the swing the MIM corner (plus or minus 11%) moved by 1.7%. In
analysis runs on scratch copies at ff, 1.62 V, 125 C, passives low, sizing the coupling caps to
cancel the low MIM corner lowered the trip by 6.9 mV and sizing the hold cap so lowered it by
1.0 mV.

Attempt 1 took the coupling caps to 0.86 pF and the hold cap to 0.6 pF, and put the replica and
reference followers at 1.14 times the detector's density (seven units at 40 uA) so that the trip
at ss_hot stayed at 379.4 mV. The trip at ff, 1.62 V, 125 C fell to 385.1 mV, but bank code 0
still calibrated at code 5 and 458.7 mV in three of signoff's five samples there, because code 3
reaches some 386 mV (``signoff sim signoff/yerva.toml vco_bank0 --corner ff_cold --at vdd=1.62
--at temp=125 --samples 5`` on a scratch copy). A trial with a four times larger preamplifier and
twice the reference and replica followers, to narrow the trip's mismatch, slowed DET's settling in
the trip bench to 55 ns with the resistors high and was dropped without a whole-circuit run.

Attempt 2 is the design now: coupling caps of 1.3 pF (0.97 of the swing, the gate's share moved
by about 0.3% over the MIM corner), a 1 pF hold cap, the bias resistors at 35 kohm so that the
detector's loss on the tank stays near 38 kohm at tt, and the followers at 1.2 times the
detector's density (ten units at 60 uA). Without mismatch the trip is 351.1 mV at tt, 368.8 mV at
ss_hot, 339.5 mV at ss_cold and 342.2 mV at ff_cold, and 373.4 mV with the passives low and
370.7 mV with them high at ff, 1.62 V, 125 C (``signoff sim signoff/yerva.toml trip --corner C
--samples 0``, and ``benches/crossings.toml`` for the passives high). Less of the replica's PTAT
offset is left, so the trip rises by some 29 mV from -40 to 125 C instead of 18.5 mV, which lowers
the calibrated amplitude at the cold corners, where the margin is largest.

In ``signoff run -j 7 signoff/yerva.toml`` the 40 samples at ff and 125 C (bank codes 0 to 3, both
supply ends) calibrate at 404.0 to 443.5 mV with DONE high and FAIL low, and the draw that failed
(``--seed 7``, bank code 0, 1.62 V) gives code 4 and 418.2 to 428.2 mV. Every row that held still
holds. Two figures moved the wrong way. The lower trip at ss_hot makes the second calibration at
bank 7 (own row ``bank_step_margin``, a listed miss) trip one code earlier, at code 12 with
397.6 mV and a margin of 1.454 against 1.489 at code 13, a figure 2.4% worse, under the tenth that
would have ruled the change out. And ss at 1.62 V and 125 C with the passives low, whose trip had
been the highest but one (393.9 mV), now trips at 371.4 mV and calibrates at code 6 with a margin
of 1.509 against 1.570 (``make crossings``).

Calibration stopped early after power-up
----------------------------------------

The documents said to hold RST_N low until VDD and CLK are up, and no bench powered the IP up:
every whole-IP run started from a settled supply with EN low. Powered up at ff_cold (100 ns supply
ramp, EN tied to the supply, bank code 4, RST_N released 100 ns after the ramp), the search ended
with DONE high at code 1 and the tank settled at 327.0 mV, under the amplitude row, where an EN
edge on a settled supply calibrates to code 3 and 388.7 mV (``signoff sim signoff/yerva.toml
powerup -D powerup_wait_ns=100 --corner ff_cold --samples 0``).

Cause: the tail turned on while the bias was still settling after the supply came up, and at
code 0 the tank swung to some 396 mV, over the 342.2 mV trip at ff_cold, so the search stopped at
code 1, whose swing then fell from 402 mV to its settled 327 mV over some 0.6 us. The case was
not run with the detector as it was before its last change.

Fix: the pin table and the datasheet ask for RST_N to be held low until VDD and CLK have been up
for at least 1 us. Released 400 ns or more after the ramp, the calibration at each of the four
corners took the code of an EN edge (``make powerup``, doc/verification.rst), and the own rows
``powerup_*`` hold the 1 us release at ff_cold. The circuit is unchanged.
