#!/usr/bin/env python3
"""Worst gate and drain voltages of every device over the oscillation cycle, logic held static."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, measure, stress

CODE = 3        # one code above where bank 0 calibrates at ff_cold (code 2), so above every calibrated swing there
BANK = 0        # every bank switch off, so each sees the tank's swing through its plate
STOP = 150e-9
RECORD = 5e-9


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    devices = stress.devices(pathlib.Path(env["netlist"]), fixture.ROOT / "cells" / "yerva_vco.spice", "xip")
    supply = ["v(vdd)", "v(vss)"]
    names = [f"v({node})" for node in stress.nodes(devices) if f"v({node})" not in supply]

    body = fixture.bench(vdd, logic="static", tail_on=True, code=CODE, latched_bank=BANK, bank=BANK,
                         kick=True)
    control = "\n".join([
        "option klu",
        "save " + " ".join(names + supply),
        f"tran 5p {STOP:g} {STOP - RECORD:g} 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata stress.txt " + " ".join(names + supply),
    ])
    fixture.run(env["dir"], "stress", fixture.deck("yerva device stress", body, control, vdd))

    time, record = measure.read_wrdata(env["dir"] / "stress.txt", names + supply)
    measure.require_span(time, STOP, 1e-12)
    worst = stress.worst(devices, {name[2:-1].lower(): values for name, values in record.items()})
    for cell, (volts, name, pair) in sorted(worst.items()):
        print(f"stress_{cell}_v = {volts:.3f}")
        print(f"{cell}: {name} {pair}", file=sys.stderr)
    highest = max(volts for volts, _, _ in worst.values())
    print(f"stress_max_v = {highest:.3f}")
    print(f"ip_supply_peak_v = {float((record['v(vdd)'] - record['v(vss)']).max()):.3f}")
    # Rail-to-rail gates see the supply itself, so the row takes the worst device voltage over the
    # corner's supply. The static logic's levels come from the bench's own supply.
    print(f"stress_to_supply = {highest / vdd:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        sys.exit(1)
