#!/usr/bin/env python3
"""Supply current and output levels of the whole IP in reset, before an enable and after EN falls.

The record holds RST_N low to 20 ns, EN low to 250 ns, EN high to 450 ns (the search is then at
its first codes) and EN low to the end. The supply current is the mean from the package's supply
source, which also feeds the IBIAS source, in each disabled window. The logic runs as XSPICE gates
and draws no supply current in this bench.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from yerva import fixture, measure

RISE = 250e-9
FALL = 450e-9
STOP = 1000e-9
RESET = (5e-9, 19e-9)
BEFORE = (150e-9, 250e-9)
ENABLED = (350e-9, 450e-9)
AFTER = (850e-9, 1000e-9)
DEFINED = 0.1            # an output within this share of the supply from VDD is at its disabled level
ENABLED_LEAST = 1e-3     # supply current, A, that shows the enable took the IP out of power-down
VECTORS = ["idd", "outp", "outn"]


def extreme(values, time, window, sense):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 1:
        raise ValueError(f"window {window[0]:g} to {window[1]:g} s holds no point")
    return float(sense(values[inside]))


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    body = fixture.bench(vdd, logic="gates", bank=4, enable=[(RISE, 1), (FALL, 0)])
    control = f"""
option numdgt=12
save v(outp) v(outn) v(vss) vsup#branch
option klu
option reltol=5e-4
tran 10p {STOP:.9g} 0 1n
set wr_singlescale
set wr_vecnames
let idd = -vsup#branch
let outp = v(outp) - v(vss)
let outn = v(outn) - v(vss)
wrdata disabled.txt {' '.join(VECTORS)}
"""
    fixture.run(env["dir"], "disabled", fixture.deck("yerva supply current while disabled", body, control, vdd))
    time, vectors = measure.read_wrdata(env["dir"] / "disabled.txt", VECTORS)
    measure.require_span(time, STOP, 1e-12)
    idd = vectors["idd"]

    before = measure.mean(time, idd, *BEFORE)
    enabled = measure.mean(time, idd, *ENABLED)
    after = measure.mean(time, idd, *AFTER)
    if enabled < ENABLED_LEAST:
        raise ValueError(f"the IP drew {enabled * 1e3:.3f} mA after EN rose, so it never left power-down")

    lowest = min(extreme(vectors[pin], time, window, np.min)
                 for pin in ("outp", "outn") for window in (RESET, BEFORE, AFTER))
    highest = max(extreme(vectors[pin], time, window, np.max)
                  for pin in ("outp", "outn") for window in (RESET, BEFORE, AFTER))
    defined = lowest >= (1 - DEFINED) * vdd and highest <= (1 + DEFINED) * vdd

    print(f"idd_before_ua = {before * 1e6:.4f}")
    print(f"idd_enabled_ma = {enabled * 1e3:.4f}")
    print(f"idd_after_ua = {after * 1e6:.4f}")
    print(f"idd_disabled_ua = {max(before, after) * 1e6:.4f}")
    print(f"out_lowest_mv = {lowest * 1e3:.1f}")
    print(f"out_highest_mv = {highest * 1e3:.1f}")
    print(f"outputs_defined = {1 if defined else 0}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"disabled bench failed: {error}", file=sys.stderr)
        sys.exit(1)
