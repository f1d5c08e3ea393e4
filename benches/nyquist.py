#!/usr/bin/env python3
"""Nyquist sweep of the tank loop at every DAC code, differential and common mode together."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, loop

BANK = 4
SWEEP = "dec 300 10meg 1000t"     # dense at the carrier, and far past it so that T reaches its asymptote


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    runs = [(code, BANK, SWEEP, f"code{code}") for code in range(16)]
    fixture.run(env["dir"], "nyquist", loop.static_deck(env, vdd, runs))

    common_most = 0
    undecided = []
    for code in range(16):
        freq, admittance_ip, impedance_coil = loop.matrices(env["dir"], f"code{code}")
        gain, differential, common = loop.loop_gain(admittance_ip, impedance_coil)
        index = loop.resonance(freq, admittance_ip, impedance_coil)
        margin = loop.margin(admittance_ip[index], impedance_coil[index])
        print(f"gm_margin_code{code} = {margin:.3f}")
        print(f"resonance_ghz_code{code} = {freq[index] / 1e9:.4f}")
        try:
            pairs = loop.natural_pairs(freq, loop.determinant(gain))
            differential_pairs = loop.natural_pairs(freq, loop.determinant(differential))
            common_pairs = loop.natural_pairs(freq, loop.determinant(common))
        except ValueError as error:
            # A code at the start threshold has its pair on the jw axis, where no count holds.
            if code == 15:
                raise
            print(f"code {code} undecided: {error}", file=sys.stderr)
            undecided.append(code)
            continue
        common_most = max(common_most, common_pairs)
        print(f"rhp_pairs_code{code} = {pairs}")
        print(f"dm_pairs_code{code} = {differential_pairs}")
        print(f"cm_pairs_code{code} = {common_pairs}")
        if code == 15:
            print(f"rhp_pairs_fullscale = {pairs}")
    print(f"cm_pairs_max = {common_most}")
    print(f"undecided_codes = {len(undecided)}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"nyquist bench failed: {error}", file=sys.stderr)
        sys.exit(1)
