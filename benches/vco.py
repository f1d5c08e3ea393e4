#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, whole_circuit


def arguments():
    parser = argparse.ArgumentParser(
        description="Whole circuit from an enable edge, then .ac and .op at the calibrated code.")
    parser.add_argument("--bank", type=int, choices=range(8), default=4,
                        help="code on the BANK pins (default 4, the locked rows' code)")
    return parser.parse_args()


def main():
    bank = arguments().bank
    env = fixture.corner()
    vdd = env["vdd"]

    # CALIBRATION
    sigma = fixture.coil_noise_sigma(env["dir"])
    record = whole_circuit.transient(env, sigma, bank)
    stop = record.end
    result = whole_circuit.calibration(record, vdd, fixture.ENABLE_TIME)
    whole_circuit.require_bank(record, vdd, bank)

    # MARGIN AND TAIL HEADROOM AT THE CALIBRATED CODE
    margin, net_margin = whole_circuit.gm_margin(env, result.code, bank, result.carrier, record.check)
    lowest = whole_circuit.tail_lowest(record, stop - whole_circuit.WINDOW, stop)
    saturation = whole_circuit.saturation(env, result.code, bank, record.check)
    cascode = whole_circuit.headroom(lowest["cascode"], saturation["cascode"])
    sink = whole_circuit.headroom(lowest["sink"], saturation["sink"])

    print(f"bank = {bank}")
    whole_circuit.print_calibration(result)
    print(f"spur_dbc = {result.spur:.2f}")
    print(f"spur_mhz = {result.spur_frequency / 1e6 if math.isfinite(result.spur_frequency) else 0:.1f}")
    print(f"idd_ma = {result.idd * 1e3:.3f}")
    print(f"cm_amplitude_mv = {result.cm_amplitude * 1e3:.3f}")
    print(f"gm_margin = {margin:.3f}")
    print(f"net_margin = {net_margin:.3f}")
    for name, worst in (("cascode", cascode), ("sink", sink)):
        print(f"{name}_vds_min_mv = {worst.lowest * 1e3:.1f}")
        print(f"{name}_vdsat_mv = {worst.saturation * 1e3:.1f}")
        print(f"{name}_vds_margin_mv = {worst.margin * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
