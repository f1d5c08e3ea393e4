Yerva datasheet
===============

Yerva is a 2.44 GHz LC VCO for a low-power ISM-band radio on SKY130 (sky130A). A differential
NMOS Colpitts pair with a capacitive divider oscillates on an external 4 nH coil. A 3-bit MIM bank
sets the carrier, and a cascoded tail of 1.17 mA a side plus a 4-bit binary DAC of 106 uA steps
sets the current, so full scale is 2.36 times the base, wider than the specification's 2:1
because the current that reaches the trip spreads about 1.8 to 1 over corners and bank codes
(``doc/design_review.rst``, D1 to D5).
A full-wave peak detector and a StrongARM comparator compare the tank swing with a threshold near
351 mV at tt, which rises to some 370 mV at 125 C, and source followers buffer the tank to the
mixer's LO input.

The tail current is calibrated at every rising EN. The logic starts at DAC code 0, dwells three
clock cycles at each code, stops at the first code where the comparator trips and then adds one
code of margin. The search never bisects, because the amplitude is not monotonic in gm near full
scale. Start-up was designed by root locus and is checked by a Nyquist sweep of the tank loop at
every DAC code (Monolithic Microwave Oscillators and Amplifiers, sections 3.2 and 4.2.2).

The core (pair, tail DAC and bank) is drawn, and its figures are simulated on its extracted
netlist, Magic's capacitance-only extraction with each device's parallel fingers written as one
finger repeated N times (m = N), which matches Magic's netlist of every finger. The detector,
comparator, buffer, drivers and the calibration logic are schematics with junction areas and
estimated wire loads. The logic runs in the whole-circuit simulations as its synthesised gates.
A Python model of the tank, the core and the search predicts the amplitude at every code and the
carrier at every bank code from the block benches.

Pins
----

The pins are those of ``yerva_vco`` (``cells/yerva_vco.spice``). Digital pins swing between VSS
and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply of every block, and the coil's centre tap
   * - VSS
     - supply
     - 0 V
     - ground
   * - TANKP, TANKN
     - analog
     - near VDD, about 400 mV differential peak once calibrated
     - coil terminals
   * - OUTP, OUTN
     - analog out
     - source followers with a 1 mA sink each
     - buffered LO to the mixer
   * - IBIAS
     - analog in
     - 10 uA into the pin
     - reference current into a 32 / 8 um NMOS diode to VSS, mirrored by the tail and copied
       for the detector and buffer
   * - REFP, REFN
     - analog in
     - REFN = VDD - 0.150 V, REFP = REFN + 0.105 V, through up to 1 kohm
     - detector reference, which sets the trip level
   * - CLK
     - digital in
     - 40 MHz
     - clock of the calibration logic. The comparator decides on its falling edges during a
       search.
   * - RST_N
     - digital in
     - active low
     - asynchronous reset of the logic. Hold low until VDD and CLK have been up for at least
       1 us, because the logic has no power-on reset. A calibration that starts sooner can stop
       on the start-up transient and settle under 340 mV.
   * - EN
     - digital in
     - active high
     - a rising edge starts a calibration, and a low held for two clock cycles powers the IP down
   * - BANK[2:0]
     - digital in
     - binary
     - capacitor bank code, copied when a search starts
   * - CODE[3:0]
     - digital out
     - binary
     - DAC code, which follows the search and then holds the calibrated code
   * - DONE
     - digital out
     - active high
     - the search has ended
   * - FAIL
     - digital out
     - active high
     - asserted with DONE when the first trip is at code 15 or no code trips

Operating conditions
--------------------

Every figure in this datasheet was simulated with the bench models below. A coil of other
inductance or loss moves the carrier and the calibrated code, and has not been run.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - IBIAS
     - 10 uA
   * - CLK
     - 40 MHz, with 200 ps edges through 50 ohm in the benches
   * - REFP, REFN
     - as in the pin table, each through 1 kohm in the benches
   * - Coil
     - 4 nH differential as two uncoupled 2 nH halves, Q of 8 at 2.44 GHz, in the four-element
       form (Ls 2 nH, Rs 3.519 ohm, Cp 40 fF and Rp 1 kohm a half), centre tap on VDD, with no
       temperature coefficient (``benches/models/coil.spice``)
   * - Package
     - 1 nH and 0.3 ohm in each of VDD and VSS, with 100 fF on each inner node
       (``benches/models/package.spice``). The IP holds 53 pF of decoupling on chip.
   * - LO load
     - the gates of two 10 / 0.15 um NMOS switches and 30 fF of wire on each of OUTP and OUTN,
       with the switches' channels on 0.9 V through 1 kohm (``benches/models/mixer_lo.spice``)
   * - Start
     - 1 mV differential imbalance on the tank at the EN edge

Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V, -40 C,
passives high) and ff_cold (1.98 V, -40 C, passives low).

Calibration sequence
--------------------

The logic (``rtl/yerva_cal.sv``) runs on rising CLK edges. EN passes a two-stage synchroniser, and
a start needs EN seen high after two samples low. The table counts rising edges from the first
one that samples EN high (edge 1). At 40 MHz an edge is 25 ns.

.. list-table::
   :header-rows: 1
   :widths: 52 18 30

   * - Event
     - Rising edge
     - After edge 1
   * - EN sampled high
     - 1
     - 0
   * - start decoded at the synchroniser's output
     - 2
     - 25 ns
   * - tail on, CODE = 0, BANK copied, comparator clock enabled
     - 3
     - 50 ns
   * - decision at code n sampled
     - 6 + 3n
     - 125 + 75 n ns
   * - DONE and CODE = k + 1 after a first trip at code k below 15
     - 6 + 3k
     - 125 + 75 k ns
   * - DONE, FAIL and CODE = 15 after a trip at code 15 alone, or none
     - 51
     - 1250 ns

Each code is held for three cycles (75 ns). The comparator fires on every falling edge while its
clock is enabled, and the decision that the logic samples for a code is the one made 62.5 ns after
the code changed, 12.5 ns before the sampling edge. Edge 1 comes up to one period after EN rises,
so the tail turns on 50 to 75 ns after EN and the longest search ends at most 1275 ns after EN.
In the benches EN rises 12.5 ns before edge 1, so a first trip at code 4 gives DONE with CODE = 5
at 437.5 ns after EN.

Further rules:

- DONE and the calibrated CODE hold until EN falls. The comparator clock stays off after DONE.
- A first trip at code 14 ends at code 15 without FAIL.
- EN low at two successive edges stops the IP. CODE, DONE and FAIL clear on the fourth rising edge
  after EN falls, 75 to 100 ns later. A low seen on one edge alone neither stops nor restarts the
  search.
- BANK is copied at edge 3 and held until the next start, so a change after that has no effect
  until EN is dropped and raised again. BANK is not synchronised and must be stable around edge 3.
- RST_N low clears the logic at once, including the bank copy (bank code 0). EN high when RST_N is
  released counts as a rising EN.
- The registers have no power-on reset. Hold RST_N low until VDD and CLK have been up for at
  least 1 us, and start no calibration sooner. While the bias is still settling after the supply
  comes up, the tank swings above each code's settled swing, so a search started then can stop on
  that transient and settle under 340 mV. The wait is read from the power-up runs of
  ``doc/verification.rst``, and the own rows ``powerup_*`` hold it at ff_cold. With RST_N tied
  high the logic can come up idle or holding any code, and stays so until EN is held low for two
  clock cycles and raised again.

Power-down
----------

The bias enable BIASON is high while EN and RST_N are both high or while the logic holds the tail
on. It rises at the EN pin, 50 to 75 ns ahead of the tail, so the detector has settled before the
first decision, and it stays high until the tail is off, so a short low on EN never starves a
running search. With BIASON low the detector's and the buffer's sinks and the comparator's
preamplifier are cut at their drains, and OUTP and OUTN are pulled to VDD, where the followers carry
no current and the mixer's LO gates see a defined level. The logic holds CODE, DONE and FAIL low
in reset and while disabled.

IBIAS, its two copies (NB for the detector, NBB for the buffer) and the core's own mirrors stay
biased while EN is low. Their gates hold some 13 pF, and cutting them, or cutting the core's mirrors
at their drains, disturbs IBIAS for some 0.6 us after an enable, which moves the search by several
codes (``doc/failures.rst``). The IP therefore draws 477 to 530 uA with EN low (``disabled`` in
``signoff run -j 7 signoff/yerva.toml``, tt and ff_cold at -40, 27 and 125 C), not leakage alone, and
``disabled_current`` (10 uA at most) is open in ``signoff/pending``. IBIAS keeps sinking the 10 uA
of its source.

The next rising EN starts a full calibration, so the calibrated code is never carried over a
power-down.

Main figures
------------

The table below holds the figures that a user needs first. Each comes from the run that the table
names, and ``doc/results.rst`` has every row of the specification and of the design's own rows at
every corner from the same run. The ``vco`` bench runs the whole circuit from an EN edge at bank
code 4, with five mismatch samples a corner in a sign-off run. ``tune`` runs a prescan of every
bank code and calibrates the whole circuit at the bank code nearest 2441.5 MHz. The logic rows
are judged at one corner, because no process, supply or temperature bears on them, and they
appear in the tt column.

.. include:: main_figures.inc

Signoff labels a bench schematic when it holds any block simulated from its schematic, so the
whole-IP benches read schematic in its own tables although their core is extracted. The Source
column above is read from the netlists of each run instead. ``signoff/pending`` gives the reason
for every row that is not met.

Model
-----

The model (``yerva/model.py``, bench ``model``) takes its parameters at each corner from block
simulations that the bench makes at that corner: the loaded tank's resonance and loss from .ac of
the whole IP with static logic, the bank's capacitance and Q at every code, the tail current at
every code, the comparator's trip level and the core's describing function (its admittance at the
carrier against amplitude at eight DAC codes). From these it predicts:

- the steady amplitude at every DAC code, with the carrier moved by the core's large-signal
  susceptance,
- the carrier, the calibrated code and the calibrated amplitude at every bank code, by running the
  logic's upward search on the envelope,
- the loaded Q and the settling time from the EN edge,
- a phase-noise figure at 1 MHz offset.

The bench then runs the whole circuit once at bank code 4 and reports the model's calibrated
amplitude against the transistors' (row ``model_agreement``, at most 10%). The model's amplitude
table at the four corners is also the table that the logic bench searches (``tb/model_amplitude.txt``,
written by ``make model-table``).

The phase noise is an estimate, not a simulation. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model takes the noise current of the core from .noise at
the calibrated code and the carrier, with the tank nodes held, adds the thermal noise of the coil
and the other loads, and puts the resulting noise factor, the carrier power and the loaded Q into
Leeson's formula. The row ``phase_noise`` is a stretch row, printed as a .noise estimate of the
model, and gates nothing.

Calibration logic
-----------------

The RTL is checked three ways, each a bench of ``signoff/yerva.toml`` judged at one corner:

- ``logic`` runs the RTL in Icarus on the model's amplitude table at the four corners and on
  hand-written tables (``tests/cases/logic_edges.txt`` and ``logic_trip_codes.txt``). For every
  table it checks the order of the codes searched, the three-clock dwell, the final code, DONE
  and FAIL, the hold after DONE and the bank copy, and it counts the failed checks (row
  ``logic_bench``, no failure).
- ``reset`` runs the RTL and its synthesised gates in Icarus through reset and counts outputs that
  are unknown after it (row ``logic_reset``, none).
- ``flow`` takes the RTL through the stock OpenROAD flow on sky130hd and reads the routed design's
  worst setup or hold slack at the slow and fast Liberty corners with a 5% derate, and its routing,
  DRC, antenna and electrical violations (rows ``flow_slack_slow``, ``flow_slack_fast`` and
  ``flow_violations``).

The flow times the Liberty corners ss_100C_1v60 and ff_n40C_1v95, because the kit has no 125 C
Liberty for sky130hd. The slow corner is therefore 25 C cooler than ss_hot. In
``signoff sim signoff/yerva.toml flow --corner tt`` the slack was 0.631 ns at the slow corner and
0.1568 ns at the fast one, with no violation.

.. figure:: flow.png
   :alt: routed calibration logic

   The calibration logic routed by the OpenROAD flow (``make flow-png``).

Device voltage stress
---------------------

The ``stress`` bench holds the logic static at bank code 0 and code 3, one code above where bank
code 0 calibrates at ff_cold, so its swing is above every calibration there, and records the worst
gate-source, drain-source and gate-drain voltage of every transistor over the cycle. No rating of the 1.8 V devices was found on this machine, so the
design's row ``device_stress`` holds every device to the corner's own supply.

.. include:: stress.inc

What was not run
----------------

- Phase noise was not simulated in the time domain. The only phase-noise figure is the model's
  Leeson estimate from .noise.
- Spectra are taken over the last 300 ns of each run, and tones within eight resolution bins
  (about 27 MHz) of DC, the carrier or a harmonic are not judged. No longer spectrum was run.
- Each whole-circuit record ends 600 ns after DONE, so its figures come from 300 to 600 ns after
  the last code step. The 20 ``vco`` records of a sign-off run that still ran to a fixed 1.9 us
  give the same amplitude within 0.05 mV and the same carrier within 0.01 MHz in that window as
  in their last 300 ns. Drifts slower than that after DONE are not seen by the benches.
- Mismatch is simulated in ``vco`` and ``trip`` (five samples a corner), in ``vco_bank0`` to
  ``vco_bank3`` at ff and 125 C (five samples at 1.62 V and five at 1.98 V), in ``tail`` (30
  samples at tt), and in the runs of ``make mismatch``. Every other bench runs without mismatch.
- Power-up was run with one supply ramp (0 V to full in 100 ns), at bank code 4 and without
  mismatch (``make powerup``). Slower ramps, other bank codes and a supply that dips and recovers
  were not run.
- The crossings of the specification's ranges (``make crossings``, ``doc/verification.rst``) were
  run without mismatch, except ff at 125 C above. The thinnest is ss at 1.62 V and 125 C with the
  passives low, whose calibrated code holds a margin of 1.509 at bank 4 without mismatch and 1.509
  to 1.567 over five mismatch samples (``doc/verification.rst``).
- The wiring between the three core cells, to the coil pads, the detector and the buffer is not
  drawn. It stands in the netlist as the wire estimates CWTP, CWTN, CWSP and CWSN.
- The detector, comparator, buffer and drivers keep the kit's schematic form, one device with nf
  fingers and one body network. Only the buffer was run with its fingers repeated instead, which
  moved its tank load by 0.03 fF and 0.6 uS and its current by 1.8% (``doc/verification.rst``).
- The detector, comparator, buffer and drivers are not drawn or extracted. The calibration logic
  is routed by the OpenROAD flow for its timing and violation rows only. The whole-circuit runs
  simulate its synthesised gates as XSPICE primitives, not the routed standard cells, so the
  logic's own supply current and switching noise are not in any figure.
- Signoff's Magic extraction counts met4 over met3 inside every MIM plate although the top plate
  shields it. The carrier is centred on the extraction as signoff reads it, so silicon should land
  about 1.2% higher, near 2.455 GHz at tt (``signoff/pending``, ``mim_extraction``).
- No coil other than the bench model above, no other package and no other LO load were run.

Plots
-----

``make plots`` draws the four plots below with ``doc/plots.py`` from a sign-off run and the model
runs. Each plot names its run folders, the command that made them and the corners that it shows
under the axes. The committed plots are drawn from ``signoff run signoff/yerva.toml`` at every
corner, with the model runs of ``make model-table`` (``make plots``, whose default these are).

.. figure:: amplitude.png
   :alt: steady amplitude against DAC code at four corners

   Steady amplitude against DAC code at bank code 4. The line is the model's amplitude table and
   the open diamond its calibrated code. The dots are the transistors' describing function (the
   ``describing`` bench), the core driven at the loaded tank's small-signal carrier, and the star
   is the whole circuit calibrated from an EN edge in the same model run. The dashed line is the
   trip level that the model bench measured.

.. figure:: carrier.png
   :alt: carrier against bank code at four corners

   Carrier against bank code. Lines are the model's calibrated carriers. Open circles are the
   ``tune`` bench's prescan carriers, taken at DAC code 8 over the last 10 ns of a 60 ns
   transient, and squares the whole circuit calibrated at the bank code that ``tune`` picked.

.. figure:: startup.png
   :alt: tank voltage and CODE from the EN edge at tt

   Start-up at tt from the EN edge, ``vco`` mismatch sample 1. The band is the amplitude row and
   the markers are EN, the settling time that the bench reports and DONE.

.. figure:: nyquist.png
   :alt: Nyquist plot of det(I - T) at tt

   det(I - T) of the tank loop at tt, bank code 4, at the code that ``vco`` sample 1 calibrated to
   and at full scale. The critical point is the origin. The bench counts its clockwise
   encirclements with the large arc closed from the asymptotic order of det(I - T), and the
   right-half-plane pairs in the legend are the bench's count.

.. figure:: layout.png
   :alt: layout of the three core cells

   The drawn core: ``yerva_colpitts``, ``yerva_tail_dac`` and ``yerva_cap_bank``
   (``make layout-png``).
