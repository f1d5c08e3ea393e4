import math
from collections import namedtuple

import numpy as np

from yerva import fixture, loop, measure

SPAN = 1.9e-6                    # enable edge to the end of a record whose DONE never comes
HOLD = 600e-9                    # DONE to the end of a calibration's record
WINDOW = 300e-9
TARGET = 0.400
TOLERANCE = 0.15
CHECK = fixture.CHECK
CHECK_TOLERANCE = 50e-6

CODE_PINS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)"]
BANK_BITS = ["bank0", "bank1", "bank2"]
TAIL = {
    "cascode": {"p": ("cascode_p", "xcp"), "n": ("cascode_n", "xcn")},
    "sink": {"p": ("sink_p", "xmtpb"), "n": ("sink_n", "xmtnb")},
}
VECTORS = ["v(tankp)", "v(tankn)", "idd", *CODE_PINS, "v(done)", "v(fail)", *BANK_BITS,
           "cascode_p", "cascode_n", "sink_p", "sink_n"]

Record = namedtuple("Record", "time vectors check end")
Calibration = namedtuple("Calibration",
                         "code done fail amplitude carrier settle spur spur_frequency idd cm_amplitude")
Headroom = namedtuple("Headroom", "margin side lowest saturation")


def check_node(env):
    return f"v({fixture.core_node(env['netlist'], *CHECK)})"


# TRANSIENT

def transient(env, sigma, bank, last_enable=fixture.ENABLE_TIME, name="tran", enable=None,
              bank_steps=(), supply_ramp=None):
    """The whole circuit with the gate-level logic from reset until HOLD after DONE.

    DONE is watched from the last enable edge, last_enable, on. The record stops at the first
    time point HOLD after DONE rises, or SPAN after last_enable if DONE never comes. supply_ramp
    powers the IP up as fixture.bench does, with EN tied high, and RST_N is then released at
    last_enable, which starts the calibration.
    """
    vdd = env["vdd"]
    hard_stop = last_enable + SPAN
    reset_release = fixture.RESET_RELEASE if supply_ramp is None else last_enable
    body = fixture.bench(vdd, logic="gates", bank=bank, noise_sigma=sigma, enable=enable,
                         bank_steps=bank_steps, supply_ramp=supply_ramp, reset_release=reset_release)
    check = check_node(env)
    tail = {name: f"v({fixture.core_node(env['netlist'], 'xtail', name)})" for name in ("xp", "xn", "tpb", "tnb")}
    saved = ["v(tankp)", "v(tankn)", "v(vss)", "vsup#branch", *CODE_PINS, "v(done)", "v(fail)",
             "v(xip.b0)", "v(xip.b1)", "v(xip.b2)", "v(xip.xcore.sp)", "v(xip.xcore.sn)", *tail.values(), check]
    # ngspice pauses the transient at each stop condition and resume carries it on, so the
    # record ends HOLD after DONE instead of running the whole SPAN at every corner.
    start = f"""stop when time > {last_enable:.9g}
tran 10p {hard_stop:.9g} 0 10p
delete all
stop when v(done) > {vdd / 2:.4g}
resume"""
    # The check is read from the transient's own operating point, the state that the static decks
    # solve first.
    control = f"""
option numdgt=12
save {' '.join(saved)}
option klu
* Each time point is solved to half the default reltol. At the default, ngspice stalled ("Timestep
* too small") at clock-edge breakpoints at ss_hot on the extracted core.
option reltol=5e-4
{start}
let done_at = time[length(time) - 1]
let record_end = done_at + {HOLD:.9g}
if record_end < {hard_stop:.9g}
  delete all
  stop when time > $&record_end
  resume
end
let check_vector = {check}
let check = check_vector[0]
echo "check = $&check"
set wr_singlescale
set wr_vecnames
let idd = -vsup#branch
let bank0 = v(xip.b0) - v(vss)
let bank1 = v(xip.b1) - v(vss)
let bank2 = v(xip.b2) - v(vss)
let cascode_p = v(xip.xcore.sp) - {tail["xp"]}
let cascode_n = v(xip.xcore.sn) - {tail["xn"]}
let sink_p = {tail["tpb"]} - v(vss)
let sink_n = {tail["tnb"]} - v(vss)
wrdata {name}.txt {' '.join(VECTORS)}
"""
    start_event = "an enable edge" if supply_ramp is None else "power-up"
    text = fixture.deck(f"yerva whole circuit from {start_event}", body, control, vdd)
    log = fixture.run(env["dir"], name, text)
    check = fixture.printed(log, "check")
    time, vectors = measure.read_wrdata(env["dir"] / f"{name}.txt", VECTORS)
    end = record_end(time, vectors["v(done)"], vdd, last_enable, hard_stop)
    return Record(time, vectors, check, end)


def record_end(time, done, vdd, last_enable, hard_stop, step=10e-12):
    """End of a record that should stop HOLD after DONE rises, or at hard_stop without DONE.

    Raises when the record stops anywhere else, so a stop condition that fired on the wrong
    event never passes for a settled calibration. DONE must be low at the last enable edge: a DONE
    left high by an earlier calibration would fire the stop at once.
    """
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    if time.size < 2 or time.shape != done.shape:
        raise fixture.SimulationError("record is empty or its DONE vector is of another length")
    edge = np.searchsorted(time, last_enable)
    if edge >= time.size or done[edge] > vdd / 2:
        raise fixture.SimulationError(
            f"DONE is not low at the enable edge at {last_enable:.6g} s, so its rise there is not this calibration's")
    after = np.flatnonzero((time >= last_enable) & (done > vdd / 2))
    expected = hard_stop if after.size == 0 else min(time[after[0]] + HOLD, hard_stop)
    end = float(time[-1])
    if not expected - step <= end <= expected + 2 * step:
        raise fixture.SimulationError(
            f"record ends at {end:.6g} s, where {expected:.6g} s was expected from DONE")
    return end


# LOGIC LEVELS

def level(value, vdd, name):
    """0 or 1 from a pin voltage, which must lie within a fifth of the supply of a rail."""
    value = float(value)
    if not math.isfinite(value):
        raise fixture.SimulationError(f"{name} is not a number")
    if 0.2 * vdd < value < 0.8 * vdd:
        raise fixture.SimulationError(f"{name} is between levels at {value:.3f} V")
    return int(value > vdd / 2)


def word(time, vectors, names, vdd, at):
    """Binary value of the pins in names, least significant first, at time at."""
    if not time[0] <= at <= time[-1]:
        raise fixture.SimulationError(f"{at:.6g} s is outside the record")
    value = 0
    for k, name in enumerate(names):
        value |= level(np.interp(at, time, vectors[name]), vdd, f"{name} at {at:.6g} s") << k
    return value


def logic_state(record, vdd, at):
    """CODE, DONE and FAIL at time at."""
    code = word(record.time, record.vectors, CODE_PINS, vdd, at)
    done = word(record.time, record.vectors, ["v(done)"], vdd, at)
    fail = word(record.time, record.vectors, ["v(fail)"], vdd, at)
    return code, done, fail


def bank_driven(record, vdd, at):
    """Bank code on the bank's switch gates inside the IP at time at."""
    return word(record.time, record.vectors, BANK_BITS, vdd, at)


def require_bank(record, vdd, bank):
    """Raises unless the IP drives bank code bank at the record's end."""
    driven = bank_driven(record, vdd, record.end)
    if driven != bank:
        raise fixture.SimulationError(f"the IP drives bank code {driven}, not {bank}")


# CALIBRATED OSCILLATION

def calibration(record, vdd, enable, stop=None):
    """Figures of the calibration started at enable, over the WINDOW before stop (the record's end
    by default)."""
    stop = record.end if stop is None else stop
    inside = record.time <= stop * (1 + 1e-9)
    time = record.time[inside]
    measure.require_span(time, stop, 1e-12)
    tankp = record.vectors["v(tankp)"][inside]
    tankn = record.vectors["v(tankn)"][inside]
    differential = tankp - tankn
    common = (tankp + tankn) / 2
    start = stop - WINDOW

    code, done, fail = logic_state(record, vdd, min(stop, time[-1]))
    amplitude = measure.amplitude(time, differential, start, stop)
    carrier = measure.frequency(time, differential, start, stop)
    settle = measure.settle_time(time, differential, enable, TARGET, TOLERANCE, period=1 / carrier)
    spur, spur_frequency = measure.largest_spur_dbc(time, differential, start, stop)

    mean_idd = measure.mean(time, record.vectors["idd"][inside], start, stop)
    window = time >= start
    common_ac = common[window] - np.mean(common[window])
    cm_amplitude = float(np.max(common_ac) - np.min(common_ac)) / 2
    return Calibration(code, done, fail, amplitude, carrier, settle, spur, spur_frequency,
                       mean_idd, cm_amplitude)


def calibration_figures(result):
    """The figures of a calibration that the whole-circuit benches print, as name and text."""
    # 99 us stands for an amplitude that never settles in the band, so a row on it fails there.
    settle = result.settle * 1e6 if math.isfinite(result.settle) else 99
    return {
        "cal_code": f"{result.code}",
        "done": f"{result.done}",
        "fail": f"{result.fail}",
        "calibrated": f"{int(result.done == 1 and result.fail == 0)}",
        "amplitude_mv": f"{result.amplitude * 1e3:.2f}",
        "settle_us": f"{settle:.4f}",
        "freq_ghz": f"{result.carrier / 1e9:.5f}",
    }


def print_calibration(result):
    for name, text in calibration_figures(result).items():
        print(f"{name} = {text}")


# STATIC DECKS AT THE CALIBRATED CODE

def same_draw(check, expected, what):
    # A different mismatch draw moves VG by millivolts. The decks differ only in what drives the
    # logic side, which moves the operating point by microvolts at 125 C, hence 50 uV.
    if not math.isclose(check, expected, rel_tol=0, abs_tol=CHECK_TOLERANCE):
        raise fixture.SimulationError(
            f"{what} drew other mismatch: check {check:.9f} V against {expected:.9f} V")


def gm_margin(env, code, bank, carrier, check):
    """gm margin and net margin from .ac at the carrier, code and bank."""
    margin, net, check_ac = loop.margin_at(env, env["vdd"], code, bank, carrier)
    same_draw(check_ac, check, "the .ac deck")
    return margin, net


def saturation(env, code, bank, check):
    """vdsat of the tail's cascodes and base sinks from .op at code and bank, tail on."""
    vdd = env["vdd"]
    body = fixture.bench(vdd, logic="static", bank=bank, tail_on=False, code=0)
    node = check_node(env)
    control = ["option numdgt=12", f"save {node}", "op", f"let check = {node}", 'echo "check = $&check"',
               loop.control_levels(code, bank, True, vdd), "op"]
    for group, sides in TAIL.items():
        for side, (_, instance) in sides.items():
            device = "m." + fixture.core_node(env["netlist"], "xtail", instance) + ".msky130_fd_pr__nfet_01v8"
            control += [f"let {group}_{side} = @{device}[vdsat]",
                        f'echo "{group}_{side}_vdsat = $&{group}_{side}"']
    text = fixture.deck("yerva tail saturation voltages at a static code", body,
                        "\n".join(control), vdd)
    log = fixture.run(env["dir"], "saturation", text)
    same_draw(fixture.printed(log, "check"), check, "the saturation deck")
    return {group: {side: fixture.printed(log, f"{group}_{side}_vdsat") for side in sides}
            for group, sides in TAIL.items()}


# TAIL HEADROOM

def lowest(time, values, start, stop):
    """Lowest sample of values between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if time.size < 2 or not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("window holds fewer than two points")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("values in the window are not finite")
    return float(np.min(values[inside]))


def tail_lowest(record, start, stop):
    """Lowest cascode drain-source and base-sink drain voltages of each side."""
    return {group: {side: lowest(record.time, record.vectors[vector], start, stop)
                    for side, (vector, _) in sides.items()}
            for group, sides in TAIL.items()}


def headroom(lowest_by_side, saturation_by_side):
    """Worst side's lowest voltage less its saturation voltage."""
    if not lowest_by_side or set(lowest_by_side) != set(saturation_by_side):
        raise ValueError("lowest and saturation voltages must name the same sides")
    worst = None
    for side in sorted(lowest_by_side):
        low = float(lowest_by_side[side])
        vdsat = float(saturation_by_side[side])
        if not (math.isfinite(low) and math.isfinite(vdsat)):
            raise ValueError(f"side {side}: a voltage is not finite")
        if not vdsat > 0:
            raise ValueError(f"side {side}: saturation voltage {vdsat:.4g} V is not positive")
        if worst is None or low - vdsat < worst.margin:
            worst = Headroom(low - vdsat, side, low, vdsat)
    return worst


# BANK CHOICE

def nearest_code(carriers, centre):
    """Bank code whose carrier is nearest centre."""
    carriers = [float(carrier) for carrier in carriers]
    if not carriers or not all(math.isfinite(carrier) and carrier > 0 for carrier in carriers):
        raise ValueError("carriers must be positive numbers, one a bank code")
    offsets = [abs(carrier - centre) for carrier in carriers]
    return offsets.index(min(offsets))


def towards_band(carriers, code, carrier, band):
    """Neighbour of code whose prescan carrier lies on the band's side, or None.

    None when carrier is in band or when code has no neighbour on that side. The direction is
    read from the prescan, not assumed from the bank's weighting.
    """
    low, high = band
    if not (math.isfinite(carrier) and carrier > 0):
        raise ValueError(f"carrier {carrier!r} is not a positive number")
    if low <= carrier <= high:
        return None
    sign = -1 if carrier > high else 1
    moves = [neighbour for neighbour in (code - 1, code + 1)
             if 0 <= neighbour < len(carriers)
             and sign * (carriers[neighbour] - carriers[code]) > 0]
    if not moves:
        return None
    return min(moves, key=lambda neighbour: abs(carriers[neighbour] - (low + high) / 2))
