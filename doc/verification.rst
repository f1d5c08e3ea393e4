Verification notes
==================

These notes keep the runs that CI does not make, and the tables that the design review asks for.
Each figure names the command that made it. The core (pair, tail DAC and bank) is simulated from
its merged extracted netlists unless a line says schematic.

Merged netlists
---------------

The benches simulate the core with each device's fingers written as one finger repeated N times
(``layout/merge_fingers.py``). The ``merge`` bench in CI holds that netlist to Magic's netlist of
every finger at every corner (own rows ``merged_core_loss`` and ``merged_core_current``), and the
planted fault ``merge_fingers_nf`` (one device with nf, as the merge once wrote it) reads 13.96% of
the coil's loss at ff_cold against 0.0005% for the merge (``signoff sim signoff/yerva.toml merge
--corner ff_cold --samples 0``, on the patched copy and on the design).

The detector, comparator, buffer, drivers and top level are schematics in the kit's own form, one
device with nf fingers, so each of their devices has one body network. Written with its fingers
repeated instead, the buffer's tank load moved from 12.184 to 12.155 fF and its input conductance
by 0.6 uS (0.03% of the coil's loss), and its current rose by 1.8%, from 1.981 to 2.016 mA
(``signoff sim signoff/yerva.toml buffer --corner ff_cold --samples 0`` on a scratch copy). The
other schematic blocks were not run in that form.

Mismatch
--------

``make mismatch`` runs the detector and comparator trip bench with 30 samples at tt and ss_hot, the
tail current with 30 samples at tt, and the whole circuit with 10 samples at ss_hot on seed 7
(CI's benches use seed 0).

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/yerva.toml trip --corner tt --samples 30``
     - trip 360.0 to 382.4 mV, sigma 5.12 mV (REFP - REFN = 105 mV)
   * - ``signoff sim signoff/yerva.toml trip --corner ss_hot --samples 30``
     - trip 365.9 to 389.2 mV, sigma 5.37 mV
   * - ``signoff sim signoff/yerva.toml tail --corner tt --samples 30``
     - tail current at code 8 1.818 to 1.867 mA, sigma 0.71% (extracted tail)
   * - ``signoff sim signoff/yerva.toml vco --corner ss_hot --seed 7 --samples 10``
     - all ten calibrate to codes 10 to 11, 403.2 to 432.8 mV, margin 1.520 to 1.573, settled by
       0.664 us, cascode headroom 23.2 to 50.5 mV, sink headroom 59.4 to 79.0 mV

These runs were made on the build of ``signoff run -j 6 signoff/yerva.toml``. With ``--corner
ss_hot`` the vco run also holds ``main_band_typical`` to ss_hot, where bank 4 sits below the band
by design, and that row reads missed there; signoff judges it at tt alone.

Describing function of the core
-------------------------------

``describing`` drives the core alone (pair, tail and bank) at the loaded tank's own carrier at
bank 4 and divides the pair's own conductance by the coil's and the loads' loss there. The table
gives, for each code, the small-signal margin and the steady amplitude (where the margin falls
through 1), from ``signoff run -j 6 signoff/yerva.toml`` on the extracted core. The margin at a given
amplitude falls with temperature, which is why the calibration aims near 400 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - carrier
     - 2.479 GHz
     - 2.341 GHz
     - 2.385 GHz
     - 2.625 GHz
   * - 0
     - 1.352, 238 mV
     - 0.984, none
     - 1.350, 204 mV
     - 1.711, 318 mV
   * - 4
     - 1.674, 367 mV
     - 1.245, 244 mV
     - 1.664, 314 mV
     - 2.075, 443 mV
   * - 8
     - 1.923, 476 mV
     - 1.460, 364 mV
     - 1.907, 406 mV
     - 2.338, 555 mV
   * - 10
     - 2.023, 526 mV
     - 1.551, 414 mV
     - 2.004, 449 mV
     - 2.436, 613 mV
   * - 12
     - 2.112, 577 mV
     - 1.635, 461 mV
     - 2.090, 492 mV
     - 2.520, 663 mV
   * - 15
     - 2.223, 649 mV
     - 1.743, 528 mV
     - 2.196, 549 mV
     - 2.617, 738 mV

The core alone has no detector or buffer on it, so its steady amplitudes run above the whole
circuit's at the same code.

The carrier in the table is the .ac small-signal resonance of the loaded tank at bank 4 and code
8, which design review row A2 asks for. The whole circuit's calibrated carrier at bank 4 runs
lower, 2.4258 to 2.4298 GHz at tt (``signoff run -j 6 signoff/yerva.toml``, CI seed), about 2.0%
below the .ac figure, because the pair's capacitance grows with swing. The locked
``startup_margin`` row is therefore read by the whole-circuit bench at the calibrated transient
carrier, not from this table. At ss_hot, where the margin is scarcest, the two agree: 1.551 here
at code 10 against 1.517 to 1.570 from the whole circuit at its calibrated codes 10 and 11. At
code 0 and ss_hot the core does not start (small-signal margin 0.984).

Crossings
---------

``make crossings`` runs the shorter benches and the whole circuit, without mismatch, at slow and
cold at 1.98 V (``--corner ss_cold --at vdd=1.98``), fast and hot at 1.62 V (``--corner ff_cold
--at vdd=1.62 --at temp=125``), and at the passives opposite to the transistors
(``benches/crossings.toml``: ss at 1.62 V, 125 C with res and cap low; ff at 1.98 V, -40 C with
res and cap high), from the build of ``signoff run -j 6 signoff/yerva.toml``. Every block worked at
all four.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, 125 C, passives low
     - ff, -40 C, passives high
   * - calibrated code, amplitude
     - 7, 398.2 mV
     - 7, 455.0 mV
     - 7, 441.7 mV
     - 7, 406.1 mV
   * - settling, carrier
     - 0.439 us, 2.349 GHz
     - 0.599 us, 2.509 GHz
     - 0.438 us, 2.455 GHz
     - 0.439 us, 2.397 GHz
   * - startup margin
     - 1.849
     - 1.632
     - 1.570
     - 1.924
   * - cascode and sink headroom
     - 290, 101 mV
     - 46, 66 mV
     - 39, 84 mV
     - 285, 85 mV
   * - trip (nominal sample)
     - 356.1 mV
     - 396.9 mV
     - 393.9 mV
     - 359.1 mV
   * - bank Q, device stress
     - 72.5, 0.9994
     - 60.4, 0.9992
     - 49.7, 0.9992
     - 90.3, 0.9994

The fast, hot, 1.62 V crossing calibrates highest (455.0 mV): its trip is the highest of all
(396.9 mV, above the 394 mV of the design's own ``detector_trip`` row). The trip rises with temperature by design, so that the margin at 125 C holds (design review
B1), and at this crossing it rises past the row. The amplitude row is met there, but a sample whose
trip is a little higher could settle one code up, above 460 mV, and the mismatch there was not
run. The miss stands in ``signoff/pending`` (``crossing_ff_hot_trip``). The core alone misses its
own row at 340 mV at that crossing (1.425) and at ss with low passives (1.400), as at ss_hot.

Low bank codes
--------------

``make banks`` calibrates the whole IP from an EN edge at bank codes 0 to 3 at ff_cold, where the
tank loses least, and at bank codes 0 and 1 at ff, 1.98 V and 125 C, where the trip is high and a
code lifts the amplitude most (``benches/crossings.toml``, no mismatch, same build as the sign-off
run).

.. list-table::
   :header-rows: 1

   * - Bank code
     - ff_cold: code, amplitude, margin
     - ff, 1.98 V, 125 C: code, amplitude, margin
   * - 0
     - 3, 440.9 mV, 2.115
     - 4, 439.5 mV, 1.668
   * - 1
     - 3, 427.6 mV, 2.047
     - 5, 458.3 mV, 1.694
   * - 2
     - 3, 413.7 mV, 1.978
     - not run
   * - 3
     - 4, 432.6 mV, 2.004
     - not run

Every case calibrates inside the amplitude row and settles by 0.46 us. Bank code 1 at ff, 1.98 V and
125 C lands 1.7 mV under 460 mV, so a sample with its trip a little higher could settle above the
row there. That point is outside the locked corners and its mismatch was not run.

Device stress
-------------

``stress`` runs the whole IP with the logic static at bank 0 and code 3, the largest swing that
calibrates (440.9 mV at ff_cold), and records every transistor's worst gate-source,
drain-source and gate-drain voltage over the cycle. At ff_cold (1.98 V) the worst is 1.979 V, a
driver's gate-drain between the logic's rail and VSS. The worst of each analog block is 1.772 V in
the core (a tail unit switch's gate-source), 1.124 V in the detector and 1.175 V in the buffer
(``signoff run -j 6 signoff/yerva.toml``, extracted core). The bank's off switches were at 2.17 V
gate-drain before the bank's off state moved to VBK.
No rating of the 1.8 V devices was found on this machine, so the row holds every device to the
corner's own supply.
