#!/usr/bin/env python3
"""Nyquist sweep of the tank loop at every DAC code, differential and common mode together."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, loop

BANK = 4
CODES = range(16)
SWEEP = "dec 300 10meg 1000t"     # dense at the carrier, and far past it so that T reaches its asymptote
ROUNDS = 3                        # grid refinements for codes whose pair lies close to the jw axis

# Each round puts 200 points into every interval where the phase of det(I - T) steps, so three
# rounds resolve a pair within about 1e-9 of the carrier from the axis. A code closer than that
# sits at its start threshold, has no count, and fails the bench.


def count(tank, opened_decay):
    gain, differential, common = loop.loop_gain(tank.admittance_ip, tank.impedance_coil)
    determinants = {"rhp": loop.determinant(gain), "dm": loop.determinant(differential),
                    "cm": loop.determinant(common)}
    pairs, intervals, undecided = {}, set(), None
    for name, determinant in determinants.items():
        intervals.update(loop.coarse_intervals(tank.freq, determinant))
        try:
            pairs[name] = loop.natural_pairs(tank.freq, determinant, opened_decay)
        except loop.Undecided as error:
            undecided = error
    return pairs, sorted(intervals), undecided


def sweeps(code, round_, intervals):
    tag = f"code{code}_r{round_}"
    return [(SWEEP, tag)] + [(loop.refined_sweep(low, high), f"{tag}_{k}")
                             for k, (low, high) in enumerate(intervals)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core-alone", action="store_true",
                        help="the core and its coil alone, without the IP's other blocks")
    deck = loop.core_deck if parser.parse_args().core_alone else loop.static_deck
    env = fixture.corner()
    vdd = env["vdd"]
    folder = env["dir"]

    # BASE GRID AND HELD KICKS
    plan = {code: sweeps(code, 0, []) for code in CODES}
    runs = [(code, BANK, plan[code], f"held{code}") for code in CODES]
    fixture.run(folder, "nyquist", deck(env, vdd, runs))
    opened = {code: loop.held_decay(folder, f"held{code}") for code in CODES}

    # COUNT, REFINING UNDECIDED CODES
    # Every refinement reruns the base grid beside the new points, so that one code's merged
    # grid comes from one operating point.
    results, undecided, refined, rerun = {}, {}, {}, set()
    pending = list(CODES)
    for round_ in range(ROUNDS + 1):
        if round_ > 0:
            runs = [(code, BANK, plan[code], None) for code in pending]
            fixture.run(folder, f"refine{round_}", deck(env, vdd, runs))
            rerun.update(pending)
        still = []
        for code in pending:
            tank = loop.matrices(folder, [tag for _, tag in plan[code]])
            pairs, intervals, error = count(tank, opened[code])
            results[code] = (tank, pairs)
            if error is None:
                undecided.pop(code, None)
                continue
            undecided[code] = error
            known = refined.setdefault(code, [])
            added = [interval for interval in intervals if interval not in known]
            if added:
                refined[code] += added
                plan[code] = sweeps(code, round_ + 1, refined[code])
                still.append(code)
        pending = still
        if not pending:
            break

    # FIGURES
    for code in CODES:
        tank, pairs = results[code]
        frequency, margin = loop.resonance(tank)
        print(f"gm_margin_code{code} = {margin:.3f}")
        print(f"resonance_ghz_code{code} = {frequency / 1e9:.4f}")
        print(f"held_decay_code{code} = {opened[code]:.4f}")
        if code in undecided:
            print(f"code {code} undecided after {ROUNDS} refinements: {undecided[code]}", file=sys.stderr)
            continue
        print(f"rhp_pairs_code{code} = {pairs['rhp']}")
        print(f"dm_pairs_code{code} = {pairs['dm']}")
        print(f"cm_pairs_code{code} = {pairs['cm']}")
    print(f"held_decay_max = {max(opened.values()):.4f}")
    print(f"refined_codes = {len(rerun)}")
    print(f"undecided_codes = {len(undecided)}")
    if undecided:
        raise ValueError(f"codes {sorted(undecided)} have no Nyquist count")
    print(f"rhp_pairs_fullscale = {results[15][1]['rhp']}")
    print(f"cm_pairs_max = {max(pairs['cm'] for _, pairs in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"nyquist bench failed: {error}", file=sys.stderr)
        sys.exit(1)
