#!/usr/bin/env python3
"""Common-mode ring-down of the whole IP at full scale, from a kick on both tank nodes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from yerva import fixture, loop, measure

BANK = 4
CODE = 15
KICK = 1e-3
STOP = 20e-9
EARLY = (1e-9, 3e-9)
LATE = 3e-9
SEEN = 0.1               # least early envelope, as a share of the kick
QUIET = 0.1              # largest differential swing, as a share of the kick
DAMPING = 100            # ohms across the coil, under half the pair's negative resistance


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    folder = env["dir"]

    # The tank gets no imbalance and no noise. The IP is not exactly symmetric (the bank switches'
    # drain and source areas differ), so the kick still seeds the differential mode, which would
    # start the oscillation within a few ns and bury the common mode. RDM damps the differential
    # mode and carries no common-mode current.
    body = fixture.bench(vdd, logic="static", bank=BANK, tail_on=True, code=CODE, latched_bank=BANK,
                         imbalance=0.0, common_kick=KICK)
    body += f"\n* DIFFERENTIAL DAMPING\nRDM coilp coiln {DAMPING}\n"
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(tankp) v(tankn) v(vss)",
        f"tran 5p {STOP:g} 0 5p",
        "let cm = (v(tankp) + v(tankn)) / 2 - v(vss)",
        "let dm = v(tankp) - v(tankn)",
        "wrdata kick.txt cm dm",
    ])
    fixture.run(folder, "cm_kick", fixture.deck("yerva common-mode kick at full scale", body,
                                                 control, vdd))

    time, vectors = measure.read_wrdata(folder / "kick.txt", ["cm", "dm"])
    measure.require_span(time, STOP, 1e-12)
    common = vectors["cm"]
    kick = np.interp(3 * fixture.KICK_EDGE + fixture.KICK_WIDTH, time, common) - common[0]
    early = (time >= EARLY[0]) & (time <= EARLY[1])
    early_envelope = np.ptp(common[early]) / 2
    differential = np.max(np.abs(vectors["dm"]))

    print(f"kick_mv = {kick * 1e3:.4f}")
    print(f"cm_early_mv = {early_envelope * 1e3:.4f}")
    print(f"dm_peak_mv = {differential * 1e3:.6f}")
    if not abs(kick) > KICK / 2 or early_envelope < SEEN * abs(kick):
        raise ValueError("the common-mode kick does not show in the record")
    if differential > QUIET * abs(kick):
        raise ValueError("the differential mode grew within the record, so the common mode is not alone")
    print(f"cm_decay = {loop.decay(time, common, 0.0, early=EARLY, late=LATE):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"cm_kick bench failed: {error}", file=sys.stderr)
        sys.exit(1)
