#!/usr/bin/env python3
"""Carrier at every bank code, with the detector, buffer and mixer load on the tank."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, loop, measure

CODE = 8                  # mid-scale tail, near the calibrated code at every corner
STOP = 60e-9
WINDOW = 10e-9
CENTRE = 2.4415e9
BAND = (2.400e9, 2.483e9)


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    sigma = fixture.coil_noise_sigma(env["dir"])
    body = fixture.bench(vdd, logic="static", tail_on=False, code=0, noise_sigma=sigma)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", "option klu"]
    for bank in range(8):
        control += [
            loop.control_levels(CODE, bank, True, vdd),
            "save v(tankp) v(tankn)",
            f"tran 10p {STOP:g} 0 10p",
            "let vdiff = v(tankp) - v(tankn)",
            f"wrdata bank{bank}.txt vdiff",
            "destroy all",
        ]
    fixture.run(env["dir"], "tune", fixture.deck("yerva tuning at every bank code", body,
                                                  "\n".join(control), vdd))

    carriers = []
    for bank in range(8):
        time, vectors = measure.read_wrdata(env["dir"] / f"bank{bank}.txt", ["vdiff"])
        measure.require_span(time, STOP, 1e-12)
        carrier = measure.frequency(time, vectors["vdiff"], STOP - WINDOW, STOP)
        carriers.append(carrier)
        print(f"freq_ghz_bank{bank} = {carrier / 1e9:.5f}")
    offsets = [abs(carrier - CENTRE) for carrier in carriers]
    print(f"best_offset_mhz = {measure.worst(offsets, 'min') / 1e6:.2f}")
    print(f"codes_in_band = {sum(BAND[0] <= carrier <= BAND[1] for carrier in carriers)}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
