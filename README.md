# Yerva

Yerva is a 2.44 GHz LC VCO IP for a low-power ISM-band radio on SKY130 (sky130A). It runs from
1.62 to 1.98 V over -40 to 125 °C. A differential NMOS Colpitts core with a capacitive divider
oscillates on an external 4 nH coil (Q = 8), and every rising EN starts a calibration that raises
the tail current one DAC code at a time until the peak detector trips, then adds one code of
margin. The start-up is designed by root locus and checked by a Nyquist sweep of the tank loop at
every DAC code (Monolithic Microwave Oscillators and Amplifiers, sections 3.2 and 4.2.2).

```
            VDD (bench package: 1 nH + 0.3 ohm, 53 pF on-chip decap)
             |
        coil CT        4 nH, Q = 8, outside the IP
     +----/\/\/\----+
   TANKP          TANKN
     |  \          /  |------------------------+--------------------+
     |   Colpitts pair, C1 D-S, floating C2    |                    |
     |   gates on VG through 20 kohm,          peak detector         source followers --> OUTP/OUTN
     |   floating gate bypass                  (gates AC-coupled,    (mixer LO load)
  cap bank <- BANKQ[2:0]                        biased from REFN)
     |         cascoded tail DAC x2 <- CODE  |  DET, REP, REFPO, REFNO
     |         1.17 mA base + 4-bit binary   preamp + StrongARM latch + SR latch
     |              ^                            | CLKC = CLK gated       | DECIDE
     |              |                            v                        v
     |         yerva_cal (SystemVerilog, 40 MHz) <- CLK, RST_N, EN, BANK[2:0]
     |              -> CODE[3:0], DONE, FAIL
```

## Results

The core (pair, tail DAC and bank, placed and wired as `yerva_core`) is drawn, and every figure
below is simulated on its extracted netlist (capacitance only, Magic's, with each device's
parallel fingers written as one finger repeated N times, which the own rows `merged_core_loss` and
`merged_core_current` hold to Magic's netlist of every finger); the detector, comparator, buffer, drivers and top level are schematics with junction areas
and estimated wire loads. Each range is over the five fixed-seed mismatch samples that sign-off
runs at that corner, all from one run of `signoff run -j 7 signoff/yerva.toml` (verdict OPEN).
`signoff/pending` lists every row that is not met, with its reason, and `doc/verification.rst`
keeps the runs that CI does not make. The datasheet, `doc/datasheet.rst`, is the document to read
first. It has every row at every corner with its source, typed by `make results` from that run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| amplitude | 340 to 460 mV | 403.0 to 410.7 mV | 403.5 to 426.3 mV | 370.1 to 391.1 mV | 384.8 to 393.5 mV |
| startup_time | at most 1.5 us | 0.364 us | 0.664 us | 0.514 us | 0.213 us |
| purity | at most -40 dBc | -77.5 dBc | -77.8 dBc | -78.6 dBc | -76.3 dBc |
| main_band_typical | 2.400 to 2.483 GHz | 2.4243 to 2.4250 GHz | | | |
| main_single_mode | 2.25 to 2.65 GHz | as above | 2.3189 to 2.3210 GHz | 2.3319 to 2.3353 GHz | 2.5301 to 2.5314 GHz |
| supply_current | at most 12 mA | 5.85 to 6.04 mA | | | |
| startup_margin | at least 1.5 | 1.722 to 1.739 | 1.520 to 1.561 | 1.769 to 1.820 | 1.844 to 1.868 |
| fullscale_single_pair | exactly 1 | 1 | 1 | 1 | 1 |
| tuning_coverage, best offset | at most 41.5 MHz | 16.6 MHz | 15.0 MHz | 2.3 MHz | 2.8 MHz |
| model_agreement | at most 10% | 0.56% | 0.10% | 0.46% | 1.06% |
| phase_noise (stretch, model estimate) | at most -110 dBc/Hz | -110.59 | -110.45 | -111.19 | -110.59 |
| disabled_current (own row, open) | at most 10 uA | 476.8 to 488.3 uA | | | 486.9 to 530.4 uA |
| calibrated code | | 6 | 10 to 11 | 7 to 8 | 3 |

The logic rows are met in the same run: `logic_bench` and `logic_reset` give 0 failures and 0
unknown outputs, and the routed calibration logic has 0.631 ns of slack at the slow corner, 0.157 ns
at the fast corner and no violations. `disabled_current` runs at tt and ff_cold at -40, 27 and
125 C. The phase-noise row is a stretch row and prints a Leeson estimate of the model, not a
simulation of phase noise, and gates nothing.

The calibration aims at the middle of the amplitude row: the comparator trips near 351 mV at tt
and 369 mV at ss_hot, and the search adds one code. At 125 C the core holds a margin of 1.5 only
above about 386 mV at bank 4, which sets that aim (`doc/design_review.rst`, A1, B1 and D1). The tail's base is 11 units and its
bits 1, 2, 4 and 8 units of 106 uA, so full scale is 2.36 times the base rather than the 2:1 of
the first plan: the current that reaches the trip spreads about 1.8 to 1 between bank 0 at ff_cold
and bank 7 at ss_hot, and the unit keeps the amplitude step that the margin at ss_hot needs
(design review D1 to D5). `tuning_coverage` is after calibration: a prescan picks the bank code
nearest 2441.5 MHz (bank 4 at tt, 1 at ss_hot and ss_cold, 7 at ff_cold) and the whole circuit
then calibrates there from an EN edge.

With EN low, the detector's and the buffer's sinks and the comparator's preamplifier are cut and
OUTP and OUTN sit at VDD (`disabled_outputs` met at every point). IBIAS, its copies and the core's
own mirrors stay biased, because cutting them disturbed IBIAS for some 0.6 us after each enable
and moved the search by up to two codes, so the disabled IP still draws about 0.5 mA
(`doc/failures.rst`, three attempts).

Own rows that the design keeps (all in `signoff/yerva.toml`) include the common mode (no
right-half-plane pair at any code, and a 1 mV common-mode kick at full scale decays to 0.040 of
its start at ff_cold), the bank's Q (at least 38.5 at ss_hot), the tail current sigma (0.71% over
30 samples at tt), the DAC's smallest step (0.975 of a mean step), the cascodes' and sinks'
headroom, the device stress at bank 0 one code above its calibrated code (0.9995 of the supply at
ff_cold), bank code 0 at ff_cold (code 2, 405.9 mV, margin 2.005), bank codes 0 to 3 at ff and
125 C at both supply ends with five mismatch samples each (404.0 to 443.5 mV, DONE high and FAIL
low in all 40, settled by 0.52 us), a BANK step after DONE at ss_hot (the bank holds, and the
second calibration at bank 7 gives code 12 and 397.6 mV), power-up at ff_cold with RST_N released
1 us after a 100 ns supply ramp (code 3 and 388.7 mV, as from an EN edge, in `make powerup`) and
the merged core against Magic's netlist of every finger (0.0005 to 0.0101% of the coil's loss in conductance, no difference in DC
current). Four own rows are open, as `signoff/pending` says: the core alone reaches a margin of
1.5 only above 340 mV at ss_hot (1.4159 there, and 386.1 mV where it reaches 1.5), at bank 7 at
ss_hot the calibrated margin is 1.454, and the disabled current.

The drawn core is signed off by `signoff run signoff/core.toml` (verdict SIGNOFF PASS, about a
minute on 8 cores): zero DRC errors, LVS matches on all four cells (the three leaves and their
assembly, `yerva_core`), and three rows on the extracted core and its coil alone, with no other
block in the deck (`nyquist_core` at tt, ss_hot and ff_cold). At full scale the tank loop has
exactly one right-half-plane pair, the common mode has none at any code, and the opened core
decays (pin current late over early 0.0028 to 0.0036). The margin over the tank's whole loss needs
the detector and buffer, which are not drawn, so its row `core_margin_at_middle` (1.525 at ss_hot
to 1.952 at ff_cold at 400 mV) is judged in `signoff/yerva.toml` with the other rows of the whole
IP. `doc/layout.png` shows the assembly.

![core layout](doc/layout.png)

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. `make test` runs it on both configurations, `signoff/yerva.toml` and `signoff/core.toml` side by side. |
| ngspice 45 | simulation, with the synthesised calibration logic as XSPICE gates |
| Magic, Netgen, KLayout | the core's layout (Magic Tcl with the kit's generators), its extraction, and signoff's DRC and LVS |
| Icarus Verilog 13 | the RTL testbench |
| Yosys with read_slang | synthesis of the calibration logic for the whole-circuit run |
| OpenROAD-flow-scripts at `$FLOW_HOME` | the calibration logic from RTL to a routed sky130hd block, with its own OpenROAD and Yosys (`make flow`) |
| Python 3.11, numpy, pytest, pyyaml | benches, measurements, the model and tests; pyyaml for the flow's stage scripts |
| matplotlib | the datasheet's plots (`make plots`), outside CI, so `.ci/run` does not install it |

The kit is sky130A under `$PDK_ROOT`. `.ci/run` checks for these tools and installs the Python
packages.

## Use

```
make extracted   # draws the core, extracts it and merges its fingers into build/merged/
make vco         # whole circuit from an enable edge at tt, prints its figures
make test        # what CI runs: RTL build, pytest, the RTL testbench and signoff run
make mismatch    # recorded runs outside CI (doc/verification.rst)
make crossings   # the same, at the crossings of the specification's ranges
make banks       # bank codes 0 to 3 at ff_cold, and 0 and 1 at the fast corner hot
make powerup     # power-up at the four corners, RST_N released 200 ns to 1 us after the ramp
```

`make nyquist`, `make tune`, `make trip`, `make describing`, `make buffer`, `make bank` and
`make tail` run one bench at tt; `make stress` and `make cm_kick` at ff_cold; `make bank_step` at
ss_hot. `make layout-png` redraws `doc/layout.png`.

```
make model-table  # the model bench at the four corners, then types tb/model_amplitude.txt
make logic-bench  # the calibration logic in Icarus against that table
make reset-test   # the RTL and its synthesised gates through reset
make flow         # the logic through the stock OpenROAD flow, prints slack and violations
make flow-png     # redraws doc/flow.png from the routed block
```

## Ports of yerva_vco

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TANKP, TANKN | analog | coil terminals; the coil's centre tap goes to VDD |
| OUTP, OUTN | analog out | buffered LO to the mixer, 1 mA a side; held at VDD while disabled |
| IBIAS | analog in | 10 uA reference current into a diode to VSS, sunk also while EN is low |
| REFP, REFN | analog in | REFN = VDD - 0.150 V, REFP = REFN + 0.105 V, through up to 1 kohm |
| CLK | digital in | 40 MHz, 1.8 V CMOS |
| RST_N, EN | digital in | asynchronous reset, held low until VDD and CLK have been up for at least 1 us, because the logic has no power-on reset; a calibration that starts sooner can stop on the start-up transient and settle under 340 mV. A rising EN, or EN high when reset is released, starts a calibration |
| BANK[2:0] | digital in | capacitor bank code, sampled at each start |
| CODE[3:0], DONE, FAIL | digital out | calibrated code and status; FAIL is asserted when the first trip is at code 15 or no code trips |

## Blocks

| Cell | Function |
|---|---|
| `yerva_colpitts` | pair (800 um, L = 0.25 um), C1 four 0.89 pF plates a side, floating C2 and gate bypass, VG replica on a diode |
| `yerva_tail_dac` | 1.17 mA base (11 units) and bits of 0.106, 0.212, 0.424 and 0.848 mA a side behind a cascode, mirrored from IBIAS; full scale is 2.36 times the base |
| `yerva_cap_bank` | 3-bit MIM bank with NMOS switches, 79 fF a unit a side, off state held at VBK |
| `yerva_peak_detector` | full-wave follower detector, replica and reference followers, RC filters |
| `yerva_comparator` | preamplifier with two input pairs, StrongARM latch, SR latch |
| `yerva_buffer` | source followers to OUTP and OUTN |
| `yerva_drivers` | inverters between the logic and the analog, the comparator clock gate and the bias enable |
| `yerva_cal_logic` | bridges and the gates of `rtl/yerva_cal.sv`, written at build time by `rtl/gates.py` into `build/rtl/` |
| `yerva_core` | the pair, tail DAC and bank placed and wired (layout only, no devices of its own) |
| `yerva_vco` | top level: the 32 / 8 um IBIAS diode, its copies NB (detector) and NBB (buffer), wire estimates and supply decap |

## Model

`yerva/model.py` predicts the calibrated code and amplitude, and the carrier at any bank code, from
the tank (coil, bank capacitance and Q per code, the other loads), the core's describing function
between the codes it was run at, the detector's gain and the comparator's trip. The `model` bench
fits those parameters from block runs of its own at the corner (the loaded tank's .ac, the bank,
tail and trip decks and describing transients of the extracted core), runs the whole circuit once
and prints the model's amplitude against the transistors' (`model_agreement`). Its phase-noise
figure is a Leeson estimate from .noise of the core at the calibrated code, not a simulation of
phase noise. `make model-table` writes the model's amplitude against code at the four corners into
`tb/model_amplitude.txt`, which is generated and committed for the logic bench.

## Calibration logic

`rtl/yerva_cal.sv` is the search. `tb/yerva_cal_model_tb.sv` runs it against the model's table at
every corner and against the cases in `tests/cases/` (search order, three-cycle dwell, trip plus one,
saturation and FAIL, BANK sampled at each rising EN, EN and RST_N mid-search, a trip at code 0 and
an amplitude that falls again near full scale), and prints its failures (`logic_bench`).
`tb/yerva_cal_reset_tb.sv` runs the RTL and its synthesised gates through reset and counts unknown
outputs (`logic_reset`). `flow/run.py` takes the RTL through the stock OpenROAD flow on sky130hd at
40 MHz with a 5% derate and reports the routed slack at the kit's slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners. The kit has no 125 °C Liberty for sky130hd, so the slow corner is
100 °C. The flow's own `make lvs` fails as installed and is not used. `doc/flow.png` shows the
routed block.

![routed calibration logic](doc/flow.png)

## Layout

`layout/core.tcl` draws the three core cells with the kit's Magic generators and then places them
in `yerva_core` (`make layout`). The pair sits on the differential centre line with the tail DAC
below it, cascodes facing the pair's sources, and the bank above it, turned over so that its plates
face the pair. Each tank node leaves the pair's upper strap at its outer end and runs on a 4 um
met5 strap outside the pair, clear of the VG replica, to the bank's strap. SP and SN drop on met3
from the pair's outer source lanes to the ends of the cascode drain bands. VDD, VSS and IBIAS run
on trunks left of the cells. The assembly reads the leaf cells' GDS read-only, so each leaf is
written exactly as its own Magic run drew it.

| Port of `yerva_core` | Layer | Net |
|---|---|---|
| TANKP, TANKN | met5 | tank straps, to the coil pads, detector and buffer |
| IBIAS | met4 | the pair's replica and the tail's reference |
| TAILON, D0 to D3 | met4 | tail DAC controls, on the tail's own port metal |
| B0 to B2 | met2 | bank controls, on the bank's own port metal |
| VDD, VSS | met3 | supply trunks |

`make extracted` extracts all four cells with `signoff extract` and merges each device's parallel
fingers (`layout/merge_fingers.py`), because Magic extracts every finger as a transistor of its
own and the whole-circuit run was then many times slower. A merged device is one finger with
m = N and mult = N and the fingers' mean junctions, never one device with nf = N: the kit's
models give every instance its own 50 ohm body resistors and take the instance's width in their
corner threshold, so nf would put all the fingers' junctions behind one finger's body network
(`doc/failures.rst`). The `merge` bench compares the merged core with Magic's netlist at 2.44 GHz
and in DC at every corner. The assembly's netlist is flat, and a merged device there takes its
schematic path as its name (`XTAIL_XCP`). The whole IP instantiates
`yerva_core`, and the block benches keep the leaf cells. The GDS and the netlists are built, never
committed.

## CI budget

`make test` runs `signoff run` on `signoff/yerva.toml` and, beside it, on `signoff/core.toml`. The
table counts every run of `signoff run -j 7 signoff/yerva.toml` from the times of its run folders.
That run shared the eight cores with `make crossings`, the trip and whole-circuit runs of `make
mismatch`, `make banks` and `make model-table`, some fifteen simulations at once, so each time is
about twice what a run takes with one core of its own. CPU is the sum of the runs' wall times.
Each calibration's record ends 600 ns after DONE, so a whole-circuit run is shortest at ff_cold,
where the search ends first.

| Bench | Runs | Time a run | CPU in all |
|---|---|---|---|
| vco (whole circuit, then .ac and .op) | 4 corners x 5 samples = 20 | 5.5 to 10.0 min | 148.7 min |
| vco_bank0 to vco_bank3 at ff and 125 C | 4 bank codes x 2 supplies x 5 samples = 40, and bank 0 once at ff_cold | 2.9 to 7.0 min | 198.0 min |
| tune (prescan, then 1 or 2 calibrations) | 4 | 9.1 to 10.0 min | 39.0 min |
| model (block runs, describing transients, one whole circuit) | 4 | 10.5 to 15.0 min | 51.5 min |
| bank_step | 1 | 8.4 min | 8.4 min |
| powerup (RST_N 1 us after a 100 ns supply ramp), from a later run of seven benches at a time and nothing beside it | 1 | 4.5 min | 4.5 min |
| describing, nyquist | 4 each | 1.7 to 1.8 and 1.7 to 3.1 min | 16.9 min |
| trip | 4 corners x 5 samples = 20 | 0.7 to 1.0 min | 16.2 min |
| disabled | 2 corners x 3 temperatures = 6 | 0.5 to 0.7 min | 3.7 min |
| tail, buffer, bank, merge, stress, cm_kick | 34, 4, 4, 4, 1, 1 | under 1 min | 2.0 min |
| flow, logic, reset | 1 each | 2.6 min and seconds | 2.6 min |
| faults (buffer width, DAC weight, finger merge, search) | 4 | 100 s in all | 1.7 min |

That is 71 whole-circuit runs and about 494 CPU minutes as measured, some 247 with a core each,
and the spec check took 74 minutes on the shared cores (45 minutes in the later run, alone).
`signoff/core.toml` (extraction, DRC, LVS and `nyquist_core` at three corners) takes about a
minute and 3 CPU minutes alone, and runs beside the whole IP's. The build and the tests add about two minutes. On 2 cores a whole `.ci/run`
should take about four times as long as on eight.

## Documents

- `doc/datasheet.rst`: the datasheet, to read first. `make results` types its tables (`doc/results.rst`,
  `doc/main_figures.inc`, `doc/stress.inc`) from `SIGNOFF_RUN` (default `build/signoff/yerva/spec`), and
  `make plots` draws its plots from `SIGNOFF_RUN` and `MODEL_RUNS` (default `build/model-table`).
- `doc/design_review.rst`: the review findings, the fixes and the runs that cover them.
- `doc/failures.rst`: design failures, their causes and fixes, and the attempts at open rows.
- `doc/verification.rst`: the mismatch and crossing runs outside CI, and the tables that the
  review asks for.
