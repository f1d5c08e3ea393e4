#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture, loop, measure, whole_circuit

PRESCAN_CODE = 8          # mid-scale tail, near the calibrated code at every corner
PRESCAN_STOP = 60e-9
PRESCAN_WINDOW = 10e-9
PRESCAN_LEAST = 0.1        # differential peak, V, that shows the tank oscillates in the window
CENTRE = 2.4415e9
BAND = (2.400e9, 2.483e9)


def prescan(env, sigma):
    """Carrier of every bank code at a fixed tail code, static logic."""
    vdd = env["vdd"]
    # The kick starts every bank code within the run. From the noise alone a code with little
    # margin was still below a microvolt at 60 ns, and its crossings gave a false carrier.
    body = fixture.bench(vdd, logic="static", tail_on=False, code=0, noise_sigma=sigma, kick=True)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", "option klu"]
    for bank in range(8):
        control += [
            loop.control_levels(PRESCAN_CODE, bank, True, vdd),
            "save v(tankp) v(tankn)",
            f"tran 10p {PRESCAN_STOP:g} 0 10p",
            "let vdiff = v(tankp) - v(tankn)",
            f"wrdata prescan{bank}.txt vdiff",
            "destroy all",
        ]
    fixture.run(env["dir"], "prescan", fixture.deck("yerva tuning prescan at every bank code", body,
                                                     "\n".join(control), vdd))
    carriers = []
    for bank in range(8):
        time, vectors = measure.read_wrdata(env["dir"] / f"prescan{bank}.txt", ["vdiff"])
        measure.require_span(time, PRESCAN_STOP, 1e-12)
        window = (PRESCAN_STOP - PRESCAN_WINDOW, PRESCAN_STOP)
        peak = measure.amplitude(time, vectors["vdiff"], *window)
        if peak < PRESCAN_LEAST:
            raise fixture.SimulationError(f"bank {bank} swings only {peak * 1e3:.3g} mV in the prescan")
        carriers.append(measure.frequency(time, vectors["vdiff"], *window))
    return carriers


def calibrated(env, sigma, bank):
    record = whole_circuit.transient(env, sigma, bank, name=f"tran_bank{bank}")
    result = whole_circuit.calibration(record, env["vdd"], fixture.ENABLE_TIME)
    whole_circuit.require_bank(record, env["vdd"], bank)
    print(f"bank{bank}_freq_ghz = {result.carrier / 1e9:.5f}")
    print(f"bank{bank}_cal_code = {result.code}")
    print(f"bank{bank}_done = {result.done}")
    print(f"bank{bank}_fail = {result.fail}")
    print(f"bank{bank}_amplitude_mv = {result.amplitude * 1e3:.2f}")
    return result.carrier


def main():
    env = fixture.corner()
    sigma = fixture.coil_noise_sigma(env["dir"])

    # PRESCAN
    carriers = prescan(env, sigma)
    for bank, carrier in enumerate(carriers):
        print(f"prescan_ghz_bank{bank} = {carrier / 1e9:.5f}")
    print(f"codes_in_band = {sum(BAND[0] <= carrier <= BAND[1] for carrier in carriers)}")

    # CALIBRATED CARRIERS
    first = whole_circuit.nearest_code(carriers, CENTRE)
    print(f"first_bank = {first}")
    results = [calibrated(env, sigma, first)]
    second = whole_circuit.towards_band(carriers, first, results[0], BAND)
    if second is not None:
        print(f"second_bank = {second}")
        results.append(calibrated(env, sigma, second))

    offsets = [abs(carrier - CENTRE) for carrier in results]
    print(f"best_offset_mhz = {measure.worst(offsets, 'min') / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
