#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, measure, whole_circuit

FIRST_BANK = 4
SECOND_BANK = 7
STEP = fixture.ENABLE_TIME + 1.4e-6     # DONE comes by 1.27 us from EN even with a search to code 15
DROP = STEP + 150e-9
REENABLE = DROP + 100e-9                # EN low for four clocks, one more than a restart needs
HOLD = 130e-9                           # carrier windows before the step and before the drop
LOOK = 1e-9                             # logic levels are read this long before an edge


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    sigma = fixture.coil_noise_sigma(env["dir"])

    # FIRST CALIBRATION, BANK STEP, SECOND CALIBRATION
    enable = [(fixture.ENABLE_TIME, 1), (DROP, 0), (REENABLE, 1)]
    record = whole_circuit.transient(env, sigma, FIRST_BANK, last_enable=REENABLE, enable=enable,
                                     bank_steps=[(STEP, SECOND_BANK)])
    time = record.time
    differential = record.vectors["v(tankp)"] - record.vectors["v(tankn)"]

    # HELD BANK
    first_code, first_done, first_fail = whole_circuit.logic_state(record, vdd, STEP - LOOK)
    if not first_done:
        raise fixture.SimulationError("DONE is not asserted at the BANK step")
    first_bank = whole_circuit.bank_driven(record, vdd, STEP - LOOK)
    held_bank = whole_circuit.bank_driven(record, vdd, DROP - LOOK)
    before = measure.frequency(time, differential, STEP - HOLD, STEP)
    after = measure.frequency(time, differential, DROP - HOLD, DROP)
    first_amplitude = measure.amplitude(time, differential, STEP - HOLD, STEP)

    # SECOND CALIBRATION
    result = whole_circuit.calibration(record, vdd, REENABLE)
    second_bank = whole_circuit.bank_driven(record, vdd, record.end)
    margin, net_margin = whole_circuit.gm_margin(env, result.code, second_bank, result.carrier,
                                                 record.check)

    print(f"first_cal_code = {first_code}")
    print(f"first_fail = {first_fail}")
    print(f"first_bank = {first_bank}")
    print(f"first_amplitude_mv = {first_amplitude * 1e3:.2f}")
    print(f"first_freq_ghz = {before / 1e9:.5f}")
    print(f"held_bank = {held_bank}")
    print(f"held_freq_ghz = {after / 1e9:.5f}")
    print(f"carrier_shift_mhz = {abs(after - before) / 1e6:.4f}")
    print(f"second_bank = {second_bank}")
    whole_circuit.print_calibration(result)
    print(f"gm_margin = {margin:.3f}")
    print(f"net_margin = {net_margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"bank_step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
