#!/usr/bin/env python3
"""Whole circuit from an enable edge at bank code 4, then .ac at the calibrated code."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from yerva import fixture, loop, measure

BANK = 4
STOP = fixture.ENABLE_TIME + 1.8e-6
WINDOW = 300e-9
TARGET = 0.400
TOLERANCE = 0.15
CHECK = "v(xip.xpair.vg)"        # mismatch-only DC level printed by both decks


def transient(env, sigma):
    vdd = env["vdd"]
    body = fixture.bench(vdd, logic="gates", bank=BANK, noise_sigma=sigma)
    # The check is read from the transient's own operating point, the state that the .ac deck
    # solves first.
    control = f"""
option numdgt=9
save v(tankp) v(tankn) vsup#branch v(code3) v(code2) v(code1) v(code0) v(done) v(fail) {CHECK}
option klu
tran 10p {STOP:g} 0 10p
let check_vector = {CHECK}
let check = check_vector[0]
echo "check = $&check"
set wr_singlescale
set wr_vecnames
option numdgt=9
let idd = -vsup#branch
wrdata tran.txt v(tankp) v(tankn) idd v(code3) v(code2) v(code1) v(code0) v(done) v(fail)
"""
    text = fixture.deck("yerva whole circuit from an enable edge", body, control, vdd)
    log = fixture.run(env["dir"], "tran", text)
    return fixture.printed(log, "check")


def logic_state(time, vectors, vdd):
    """CODE, DONE and FAIL at the end of the record, read as levels."""
    def level(name):
        value = vectors[name][-1]
        if 0.2 * vdd < value < 0.8 * vdd:
            raise fixture.SimulationError(f"{name} ends between levels at {value:.3f} V")
        return int(value > vdd / 2)
    code = sum(level(f"v(code{k})") << k for k in range(4))
    return code, level("v(done)"), level("v(fail)")


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    folder = env["dir"]

    sigma = fixture.coil_noise_sigma(folder)
    check_tran = transient(env, sigma)

    names = ["v(tankp)", "v(tankn)", "idd", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
             "v(done)", "v(fail)"]
    time, vectors = measure.read_wrdata(folder / "tran.txt", names)
    measure.require_span(time, STOP, 1e-12)
    differential = vectors["v(tankp)"] - vectors["v(tankn)"]
    common = (vectors["v(tankp)"] + vectors["v(tankn)"]) / 2
    start = STOP - WINDOW

    code, done, fail = logic_state(time, vectors, vdd)
    amplitude = measure.amplitude(time, differential, start, STOP)
    carrier = measure.frequency(time, differential, start, STOP)
    settle = measure.settle_time(time, differential, fixture.ENABLE_TIME, TARGET, TOLERANCE,
                                 period=1 / carrier)
    spur, spur_frequency = measure.largest_spur_dbc(time, differential, start, STOP)
    window = time >= start
    idd = float(np.trapezoid(vectors["idd"][window], time[window]) / (time[window][-1] - time[window][0]))
    common_ac = common[window] - np.mean(common[window])
    cm_amplitude = (np.max(common_ac) - np.min(common_ac)) / 2

    margin, net_margin, check_ac = loop.margin_at(env, vdd, code, BANK, carrier)
    # A different mismatch draw moves VG by millivolts. The decks differ only in what drives the
    # logic side, which moves the operating point by microvolts at 125 C, hence 50 uV.
    if not math.isclose(check_ac, check_tran, rel_tol=0, abs_tol=50e-6):
        raise fixture.SimulationError(
            f"the .ac deck drew other mismatch: check {check_ac:.9f} V against {check_tran:.9f} V")

    print(f"cal_code = {code}")
    print(f"done = {done}")
    print(f"fail = {fail}")
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")
    # 99 us stands for an amplitude that never settles in the band, so the row fails there.
    print(f"settle_us = {settle * 1e6 if math.isfinite(settle) else 99:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_mhz = {spur_frequency / 1e6 if math.isfinite(spur_frequency) else 0:.1f}")
    print(f"freq_ghz = {carrier / 1e9:.5f}")
    print(f"idd_ma = {idd * 1e3:.3f}")
    print(f"cm_amplitude_mv = {cm_amplitude * 1e3:.3f}")
    print(f"gm_margin = {margin:.3f}")
    print(f"net_margin = {net_margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
