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
     |         tail DAC x2 <- CODE[3:0]          |  DET, REP, REFPO, REFNO
     |         1.5 mA base + 4-bit binary    preamp + StrongARM latch + SR latch
     |              ^                            | CLKC = CLK gated       | DECIDE
     |              |                            v                        v
     |         yerva_cal (SystemVerilog, 40 MHz) <- CLK, RST_N, EN, BANK[2:0]
     |              -> CODE[3:0], DONE, FAIL
```

## Results

Figures are from the schematic with junction areas and estimated wire loads; the core is not drawn
yet. Each range is over the five fixed-seed mismatch samples that sign-off runs at that corner,
made by `signoff sim signoff/yerva.toml vco --corner CORNER --samples 5`. `signoff/pending`
lists every row and part that is not met or not built, with its reason.

| Row | Limit | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| amplitude | 340 to 460 mV | 398.9 to 402.8 mV | 369.2 to 393.3 mV | 400.4 to 429.7 mV |
| startup_time | at most 1.5 us | 0.51 to 0.66 us | 0.74 to 0.89 us | 0.14 to 0.29 us |
| purity | at most -40 dBc | -76.8 dBc | -78.1 dBc | -74.2 dBc |
| main_band_typical | 2.400 to 2.483 GHz | 2.4135 to 2.4350 GHz | | |
| main_single_mode | 2.25 to 2.65 GHz | as above | 2.298 to 2.321 GHz | 2.578 to 2.602 GHz |
| supply_current | at most 12 mA | 6.83 to 7.05 mA | | |
| startup_margin | at least 1.5 | 1.648 to 1.666 | 1.748 to 1.803 | 2.019 to 2.092 |
| calibrated code | | 8 to 10 | 11 to 13 | 4 to 6 |

At ss_hot (1.62 V, 125 °C) the calibration runs to code 15 and asserts FAIL, and the margin at
that code is 1.344 (nominal sample, `--samples 0`), so `startup_margin` is open there. The pair
sits in moderate inversion at that corner, where it compresses too little (see
`doc/design_review.rst`, R3).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| fullscale_single_pair (`nyquist`) | exactly 1 | 1 | 1 | 1 | 1 |
| common-mode pairs at any code (`nyquist`) | 0 | 0 | 0 | 0 | 0 |
| tuning_coverage (`tune`), best offset | at most 41.5 MHz | 3.1 MHz | 15.0 MHz | 22.3 MHz | 26.3 MHz |

The Nyquist and tuning figures are from `signoff sim signoff/yerva.toml nyquist|tune --corner
CORNER` on the schematic. The specification asks for them on the extracted core, which is not
drawn yet.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | simulation, with the synthesised calibration logic as XSPICE gates |
| Icarus Verilog 13 | the RTL testbench |
| Yosys with read_slang | synthesis of the calibration logic for the whole-circuit run |
| Python 3.11, numpy, pytest | benches, measurements and tests |

The kit is sky130A under `$PDK_ROOT`. `.ci/run` checks for these tools and installs the Python
packages.

## Use

```
make vco     # whole circuit from an enable edge at tt, prints its figures
make test    # what CI runs: RTL build, pytest, the RTL testbench and signoff run
```

`make nyquist`, `make tune`, `make trip`, `make describing` and `make buffer` run one bench at tt.

## Ports of yerva_vco

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TANKP, TANKN | analog | coil terminals; the coil's centre tap goes to VDD |
| OUTP, OUTN | analog out | buffered LO to the mixer, 1 mA a side |
| IBIAS | analog in | 10 uA reference current into a diode to VSS |
| REFP, REFN | analog in | REFN = VDD - 0.150 V, REFP = REFN + 0.113 V, through up to 1 kohm |
| CLK | digital in | 40 MHz, 1.8 V CMOS |
| RST_N, EN | digital in | asynchronous reset; a rising EN, or EN high when reset is released, starts a calibration |
| BANK[2:0] | digital in | capacitor bank code, sampled at each start |
| CODE[3:0], DONE, FAIL | digital out | calibrated code and status; FAIL is asserted when the first trip is at code 15 or no code trips |

## Blocks

| Cell | Function |
|---|---|
| `yerva_colpitts` | pair (800 um, L = 0.15 um), C1 3.9 pF a side, floating C2 and gate bypass, VG replica |
| `yerva_tail_dac` | 1.5 mA base and bits of 0.1, 0.2, 0.4 and 0.8 mA a side, mirrored from IBIAS |
| `yerva_cap_bank` | 3-bit MIM bank with NMOS switches, 76 fF a unit a side |
| `yerva_peak_detector` | full-wave follower detector, replica and reference followers, RC filters |
| `yerva_comparator` | preamplifier with two input pairs, StrongARM latch, SR latch |
| `yerva_buffer` | source followers to OUTP and OUTN |
| `yerva_drivers` | inverters between the logic and the analog, and the comparator clock gate |
| `yerva_cal_logic` | bridges and the gates of `rtl/yerva_cal.sv`, written at build time by `rtl/gates.py` into `build/rtl/` |
| `yerva_vco` | top level, bias reference, wire estimates and supply decap |

## CI budget

`signoff run signoff/yerva.toml` runs these simulations. CPU times are one run at tt on this
machine; other corners take up to about 1.5 times as long.

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| vco (whole circuit, then .ac) | 4 corners x 5 samples = 20 | 3.5 min | 70 min |
| tune | 4 | 0.6 min | 2.5 min |
| nyquist | 4 | 0.3 min | 1.2 min |
| describing | 4 | 0.9 min | 3.5 min |
| trip | 4 corners and 5 samples at tt | 0.6 min | 5 min |
| buffer | 4 | 0.1 min | 0.4 min |

That is 20 whole-circuit runs and about 90 CPU minutes. A whole `.ci/run` from a clean clone
took 572 s of wall time on 8 cores, of which `signoff run` took 567 s; on 2 cores it should take
about four times as long. No planted fault is run yet.

## Documents

- `doc/design_review.rst`: the review findings, the fixes and the runs that cover them.
- `doc/failures.rst`: design failures, their causes and fixes.
