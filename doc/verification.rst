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
     - trip 341.4 to 358.9 mV, sigma 4.51 mV (REFP - REFN = 105 mV)
   * - ``signoff sim signoff/yerva.toml trip --corner ss_hot --samples 30``
     - trip 359.0 to 377.5 mV, sigma 4.73 mV
   * - ``signoff sim signoff/yerva.toml tail --corner tt --samples 30``
     - tail current at code 8 1.818 to 1.867 mA, sigma 0.71% (extracted tail)
   * - ``signoff sim signoff/yerva.toml vco --corner ss_hot --seed 7 --samples 10``
     - all ten calibrate to code 10, 400.6 to 410.2 mV, margin 1.515 to 1.533, settled by
       0.664 us, cascode headroom 25.1 to 50.3 mV, sink headroom 59.4 to 79.0 mV

The trip and vco runs were made on the build of ``signoff run -j 7 signoff/yerva.toml``. The tail
circuit did not change with the detector, so its run was not repeated: it is the run of CI's
``tail_sigma`` row (30 samples at tt, seed 0), whose samples in that sign-off run give the same
1.818 to 1.867 mA and 0.71%. With ``--corner ss_hot`` the vco run also holds
``main_band_typical`` to ss_hot, where bank 4 sits below the band by design, and that row reads
missed there; signoff judges it at tt alone.

Describing function of the core
-------------------------------

``describing`` drives the core alone (pair, tail and bank) at the loaded tank's own carrier at
bank 4 and divides the pair's own conductance by the coil's and the loads' loss there. The table
gives, for each code, the small-signal margin and the steady amplitude (where the margin falls
through 1), from ``signoff run -j 7 signoff/yerva.toml`` on the extracted core. The margin at a given
amplitude falls with temperature, which is why the calibration aims near 400 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - carrier
     - 2.475 GHz
     - 2.338 GHz
     - 2.382 GHz
     - 2.621 GHz
   * - 0
     - 1.349, 237 mV
     - 0.983, none
     - 1.347, 203 mV
     - 1.706, 316 mV
   * - 4
     - 1.670, 366 mV
     - 1.243, 243 mV
     - 1.661, 313 mV
     - 2.068, 442 mV
   * - 8
     - 1.919, 475 mV
     - 1.458, 363 mV
     - 1.903, 406 mV
     - 2.330, 553 mV
   * - 10
     - 2.018, 525 mV
     - 1.548, 413 mV
     - 2.000, 448 mV
     - 2.427, 611 mV
   * - 12
     - 2.107, 575 mV
     - 1.632, 460 mV
     - 2.085, 491 mV
     - 2.511, 662 mV
   * - 15
     - 2.217, 647 mV
     - 1.741, 527 mV
     - 2.191, 548 mV
     - 2.607, 736 mV

The core alone has no detector or buffer on it, so its steady amplitudes run above the whole
circuit's at the same code.

The carrier in the table is the .ac small-signal resonance of the loaded tank at bank 4 and code
8, which design review row A2 asks for. The whole circuit's calibrated carrier at bank 4 runs
lower, 2.4243 to 2.4250 GHz at tt (``signoff run -j 7 signoff/yerva.toml``, CI seed), about 2.0%
below the .ac figure, because the pair's capacitance grows with swing. The locked
``startup_margin`` row is therefore read by the whole-circuit bench at the calibrated transient
carrier, not from this table. At ss_hot, where the margin is scarcest, the two agree: 1.548 here
at code 10 against 1.520 to 1.561 from the whole circuit at its calibrated codes 10 and 11. At
code 0 and ss_hot the core does not start (small-signal margin 0.983).

Crossings
---------

``make crossings`` runs the shorter benches and the whole circuit, without mismatch, at slow and
cold at 1.98 V (``--corner ss_cold --at vdd=1.98``), fast and hot at 1.62 V (``--corner ff_cold
--at vdd=1.62 --at temp=125``), and at the passives opposite to the transistors
(``benches/crossings.toml``: ss at 1.62 V, 125 C with res and cap low; ff at 1.98 V, -40 C with
res and cap high), from the build of ``signoff run -j 7 signoff/yerva.toml``. Every block worked at
all four.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, 125 C, passives low
     - ff, -40 C, passives high
   * - calibrated code, amplitude
     - 6, 373.1 mV
     - 6, 422.4 mV
     - 6, 408.7 mV
     - 6, 381.2 mV
   * - settling, carrier
     - 0.439 us, 2.345 GHz
     - 0.364 us, 2.504 GHz
     - 0.438 us, 2.450 GHz
     - 0.439 us, 2.391 GHz
   * - startup margin
     - 1.785
     - 1.568
     - 1.509
     - 1.858
   * - cascode and sink headroom
     - 293, 104 mV
     - 51, 71 mV
     - 45, 88 mV
     - 289, 88 mV
   * - trip (nominal sample)
     - 336.6 mV
     - 373.4 mV
     - 371.4 mV
     - 338.6 mV
   * - bank Q, device stress
     - 72.5, 0.9994
     - 60.4, 0.9992
     - 49.7, 0.9992
     - 90.3, 0.9994

The trip spans 336.6 to 373.4 mV over the four crossings, inside the design's own 324 to 394 mV.
It rises with temperature by design, so that the margin at 125 C holds (design review B1), and it
hardly moves with the passives (design review D6), so ss at 125 C with the passives low trips
2.6 mV above ss_hot and holds a margin of 1.509, the thinnest of the crossings. Its five mismatch
samples (``signoff sim benches/crossings.toml vco --corner ss_hot_rclow --samples 5``) calibrate
at codes 6 to 7 and 409.0 to 440.9 mV with margins of 1.509 to 1.567. The core alone misses its
own row at 340 mV at the fast, hot, 1.62 V crossing (1.424) and at ss with low passives (1.399),
as at ss_hot.

Low bank codes
--------------

``make banks`` calibrates the whole IP from an EN edge at bank codes 0 to 3 at ff_cold, where the
tank loses least (``signoff sim signoff/yerva.toml vco_bankN --corner ff_cold --samples 0``, no
mismatch, same build as the sign-off run). At ff and 125 C, where the trip is high and a code
lifts the amplitude most, the same bank codes are own rows of the sign-off run
(``fast_hot_bank*``), with signoff's five mismatch samples at each supply end (``signoff run -j 7
signoff/yerva.toml``).

.. list-table::
   :header-rows: 1

   * - Bank code
     - ff_cold: code, amplitude, margin
     - ff, 1.62 V, 125 C, five samples
     - ff, 1.98 V, 125 C, five samples
   * - 0
     - 2, 405.9 mV, 2.005
     - 4, 419.1 to 425.1 mV, 1.621 to 1.634
     - 4, 435.3 to 441.5 mV, 1.657 to 1.671
   * - 1
     - 2, 393.2 mV, 1.942
     - 4 to 5, 405.6 to 443.5 mV, 1.578 to 1.659
     - 4, 418.0 to 424.2 mV, 1.605 to 1.618
   * - 2
     - 2, 380.1 mV, 1.878
     - 5, 419.2 to 425.3 mV, 1.592 to 1.604
     - 4 to 5, 404.0 to 442.3 mV, 1.561 to 1.641
   * - 3
     - 3, 402.0 mV, 1.918
     - 5 to 6, 406.7 to 442.9 mV, 1.553 to 1.625
     - 5, 420.0 to 426.3 mV, 1.581 to 1.594

Every case calibrates inside the amplitude row with DONE high and FAIL low, and settles by
0.52 us. The highest is 443.5 mV (bank code 1, 1.62 V, code 5), 16.5 mV under 460 mV. Another
draw at bank code 0 and 1.62 V (``signoff sim signoff/yerva.toml vco_bank0 --corner ff_cold --at
vdd=1.62 --at temp=125 --seed 7 --samples 5``) gives code 4 and 418.2 to 428.2 mV in all five.

Power-up
--------

``make powerup`` powers the whole IP up at the four corners: the supply pin ramps from 0 V to the
corner's supply in 100 ns through the bench package model, EN and BANK[2] are tied to the supply
(bank code 4), CLK runs at 40 MHz from the start and RST_N is released a wait after the ramp ends
(``signoff sim signoff/yerva.toml powerup -D powerup_wait_ns=W --corner tt,ss_hot,ss_cold,ff_cold
--samples 0``, no mismatch, seed 1, extracted core). The last column is the same IP from an EN
edge on a settled supply (``signoff sim signoff/yerva.toml vco --corner tt,ss_hot,ss_cold,ff_cold
--samples 0``, same build). Each cell gives the calibrated code and amplitude, and every run ends
with DONE high and FAIL low.

.. list-table::
   :header-rows: 1

   * - Corner
     - wait 200 ns
     - 400 ns
     - 600 ns
     - 800 ns
     - 1000 ns
     - EN edge
   * - tt
     - 5, 378.3 mV
     - 6, 406.5 mV
     - 6, 406.4 mV
     - 6, 406.4 mV
     - 6, 406.4 mV
     - 6, 406.4 mV
   * - ss_hot
     - 10, 406.0 mV
     - 10, 405.6 mV
     - 10, 405.5 mV
     - 10, 405.4 mV
     - 10, 405.4 mV
     - 10, 405.4 mV
   * - ss_cold
     - 7, 370.7 mV
     - 7, 370.3 mV
     - 7, 370.2 mV
     - 7, 370.1 mV
     - 7, 370.1 mV
     - 7, 369.8 mV
   * - ff_cold
     - 2, 357.1 mV
     - 3, 388.9 mV
     - 3, 388.8 mV
     - 3, 388.7 mV
     - 3, 388.7 mV
     - 3, 388.7 mV

At 200 ns the search at tt and ff_cold stops one code under an EN edge's, and at ff_cold with a
100 ns wait it stops at code 1 and settles at 327.0 mV, under the amplitude row
(``signoff sim signoff/yerva.toml powerup -D powerup_wait_ns=100 --corner ff_cold --samples 0``).
From 400 ns on every corner takes the EN edge's code, within 0.5 mV. The pin table asks for
1 us, two and a half times the shortest wait that held. The runs have one ramp, one bank code and
no mismatch; slower ramps and other bank codes were not run. The own rows ``powerup_*`` of the
sign-off run hold the 1 us release at ff_cold.

Device stress
-------------

``stress`` runs the whole IP with the logic static at bank 0 and code 3, one code above the code 2
where bank 0 calibrates at ff_cold (405.9 mV), so its swing is above every calibration at
ff_cold, and records every transistor's worst gate-source,
drain-source and gate-drain voltage over the cycle. At ff_cold (1.98 V) the worst is 1.979 V, a
driver's gate-drain between the logic's rail and VSS. The worst of each analog block is 1.772 V in
the core (a tail unit switch's gate-source), 1.121 V in the detector and 1.175 V in the buffer
(``signoff run -j 7 signoff/yerva.toml``, extracted core). The bank's off switches were at 2.17 V
gate-drain before the bank's off state moved to VBK.
No rating of the 1.8 V devices was found on this machine, so the row holds every device to the
corner's own supply.
