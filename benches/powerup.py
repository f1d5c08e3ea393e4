#!/usr/bin/env python3
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, whole_circuit

RAMP = 100e-9                    # supply from 0 V to full in this time, the fastest the IP is held to
WAIT = 1e-6                      # supply at full to the RST_N release, the pin table's wait


def arguments():
    parser = argparse.ArgumentParser(
        description="Whole circuit powered up with EN tied to the supply; the calibration starts "
                    "when RST_N is released.")
    parser.add_argument("--bank", type=int, choices=range(8), default=4,
                        help="code on the BANK pins, tied to the supply or to ground (default 4)")
    parser.add_argument("--ramp-ns", type=float, default=RAMP * 1e9,
                        help=f"supply rise time from 0 V (default {RAMP * 1e9:g} ns)")
    parser.add_argument("--wait-ns", type=float, default=WAIT * 1e9,
                        help=f"end of the supply ramp to the RST_N release (default {WAIT * 1e9:g} ns)")
    args = parser.parse_args()
    if not (args.ramp_ns > 0 and args.wait_ns > 0):
        parser.error("the ramp and the wait must be positive")
    return args


def main():
    args = arguments()
    bank = args.bank
    ramp = args.ramp_ns * 1e-9
    release = ramp + args.wait_ns * 1e-9
    env = fixture.corner()
    vdd = env["vdd"]

    sigma = fixture.coil_noise_sigma(env["dir"])
    record = whole_circuit.transient(env, sigma, bank, last_enable=release, name="powerup",
                                     supply_ramp=ramp)
    # The RST_N release starts the calibration as an EN edge does, so the start-up time counts from it.
    result = whole_circuit.calibration(record, vdd, release)
    whole_circuit.require_bank(record, vdd, bank)

    print(f"bank = {bank}")
    print(f"ramp_ns = {ramp * 1e9:g}")
    print(f"wait_ns = {args.wait_ns:g}")
    whole_circuit.print_calibration(result)


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
