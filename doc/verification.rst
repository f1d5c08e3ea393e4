Verification notes
==================

These notes keep the runs that CI does not make, and the tables that the design review asks for.
Each figure names the command that made it. The core (pair, tail DAC and bank) is simulated from
its merged extracted netlists unless a line says schematic.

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
     - trip 360.0 to 382.4 mV, sigma 5.45 mV (REFP - REFN = 105 mV)
   * - ``signoff sim signoff/yerva.toml trip --corner ss_hot --samples 30``
     - trip 363.0 to 387.3 mV, sigma 5.75 mV
   * - ``signoff sim signoff/yerva.toml tail --corner tt --samples 30``
     - tail current at code 8 2.201 to 2.256 mA, sigma 0.59% (extracted tail)
   * - ``signoff sim signoff/yerva.toml vco --corner ss_hot --seed 7 --samples 10``
     - all ten calibrate to codes 10 to 11, 393.9 to 416.2 mV, margin 1.514 to 1.553, settled by
       0.664 us, cascode headroom 11.8 to 40.5 mV, sink headroom 46.8 to 60.3 mV

Describing function of the core
-------------------------------

``describing`` drives the core alone (pair, tail and bank) at the loaded tank's own carrier at
bank 4 and divides the pair's own conductance by the coil's and the loads' loss there. The table
gives, for each code, the small-signal margin and the steady amplitude (where the margin falls
through 1), from ``signoff run signoff/yerva.toml`` on the extracted core. The margin at a given
amplitude falls with temperature, which is why the calibration aims near 400 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - carrier
     - 2.500 GHz
     - 2.352 GHz
     - 2.407 GHz
     - 2.655 GHz
   * - 0
     - 1.527, 294 mV
     - 1.061, 109 mV
     - 1.512, 250 mV
     - 1.976, 384 mV
   * - 4
     - 1.794, 398 mV
     - 1.286, 260 mV
     - 1.772, 337 mV
     - 2.264, 491 mV
   * - 8
     - 1.999, 492 mV
     - 1.470, 360 mV
     - 1.972, 417 mV
     - 2.470, 590 mV
   * - 10
     - 2.081, 534 mV
     - 1.547, 402 mV
     - 2.051, 453 mV
     - 2.547, 637 mV
   * - 12
     - 2.155, 578 mV
     - 1.619, 443 mV
     - 2.122, 491 mV
     - 2.613, 679 mV
   * - 15
     - 2.246, 641 mV
     - 1.712, 501 mV
     - 2.210, 541 mV
     - 2.690, 749 mV

The core alone has no detector or buffer on it, so its steady amplitudes run above the whole
circuit's at the same code.

The carrier in the table is the .ac small-signal resonance of the loaded tank at bank 4 and code
8, which design review row A2 asks for. The whole circuit's calibrated carrier at bank 4 runs
lower, 2.4306 to 2.4337 GHz at tt (``signoff run -j 5 signoff/yerva.toml``, CI seed), about 2.8%
below the .ac figure, because the pair's capacitance grows with swing. The locked
``startup_margin`` row is therefore read by the whole-circuit bench at the calibrated transient
carrier, not from this table. At ss_hot, where the margin is scarcest, the two agree: 1.547 here
at code 10 against 1.526 to 1.562 from the whole circuit at its calibrated codes 10 and 11.

Crossings
---------

``make crossings`` runs the shorter benches and the whole circuit, without mismatch, at slow and
cold at 1.98 V (``--corner ss_cold --at vdd=1.98``), fast and hot at 1.62 V (``--corner ff_cold
--at vdd=1.62 --at temp=125``), and at the passives opposite to the transistors
(``benches/crossings.toml``: ss at 1.62 V, 125 C with res and cap low; ff at 1.98 V, -40 C with
res and cap high). Every block worked at all four.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, 125 C, passives low
     - ff, -40 C, passives high
   * - calibrated code, amplitude
     - 6, 398.1 mV
     - 6, 449.0 mV
     - 7, 425.7 mV
     - 5, 401.7 mV
   * - settling, carrier
     - 0.363 us, 2.350 GHz
     - 0.516 us, 2.510 GHz
     - 0.364 us, 2.461 GHz
     - 0.289 us, 2.392 GHz
   * - startup margin
     - 1.862
     - 1.643
     - 1.558
     - 1.930
   * - cascode and sink headroom
     - 282, 93 mV
     - 41, 53 mV
     - 30, 69 mV
     - 283, 78 mV
   * - trip (nominal sample)
     - 354.2 mV
     - 394.0 mV
     - 390.0 mV
     - 358.1 mV
   * - bank Q, device stress
     - 72.7, 0.9993
     - 60.2, 0.9991
     - 49.8, 0.9990
     - 89.8, 0.9993

The fast, hot, 1.62 V crossing calibrates highest (449.0 mV): its trip is the highest of all
(394.0 mV) and a code there is about 25 mV. A sample whose trip is 3 sigma (about 17 mV) higher
could settle one code up, above 460 mV; the mismatch there was not run. The core alone misses its
own row at 340 mV at that crossing (1.452) and at ss with low passives (1.426), as at ss_hot.

Device stress
-------------

``stress`` runs the whole IP with the logic static at bank 0 and code 1, the largest swing that
calibrates (about 425 mV at ff_cold), and records every transistor's worst gate-source,
drain-source and gate-drain voltage over the cycle. At ff_cold (1.98 V) the worst is 1.979 V, a
driver gate between the logic's rail and VSS. The highest device voltages of the analog blocks
are 1.31 V (pair, drain-source), 1.78 V (tail, a unit switch's gate-source), 1.14 V (bank, an off
switch's gate-drain, which was 2.17 V before the bank's off state moved to VBK), 1.13 V (detector)
and 1.20 V (buffer) (``signoff sim signoff/yerva.toml stress --corner ff_cold``, extracted core).
No rating of the 1.8 V devices was found on this machine, so the row holds every device to the
corner's own supply.
