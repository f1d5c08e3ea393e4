"""Loop measurements of the tank: the IP's admittance against the coil's, from .ac."""

from collections import namedtuple

import numpy as np

from yerva import fixture, measure

VECTORS = ["tpr", "tpi", "tnr", "tni", "cpr", "cpi", "cnr", "cni", "ipr", "ipi", "inr", "ini",
           "apr", "api", "anr", "ani"]
HELD_VECTORS = ["ip", "in"]
DIFFERENTIAL = np.array([1.0, -1.0]) / np.sqrt(2.0)
COMMON = np.array([1.0, 1.0]) / np.sqrt(2.0)

HOLD_KICK = 10e-3        # 30 ps pulse on the held TANKP, small signal for the drains
HOLD_START = 50e-12
HOLD_STOP = 10e-9
EARLY = (0.5e-9, 1.5e-9)  # after the kick, once its own spike has passed
LATE = 2e-9               # at the end of the record
REFINE_POINTS = 200      # inside each refined interval
REFINE_STEP = np.pi / 4  # phase step of det(I - T) that earns an interval more points

Tank = namedtuple("Tank", "freq admittance_ip admittance_core impedance_coil")


class Undecided(ValueError):
    """The sweep does not follow det(I - T) closely enough for a count."""


# DECK

def _element(path, name):
    """ngspice's name of an element inside the instance path, or at the top level for no path."""
    return f"{name[0]}.{path}.{name}" if path else name


def control_levels(code, bank, tail_on, vdd, sources="xip.xcal"):
    """alter lines that set the static level sources, in the instance at path sources ("" for the top)."""
    levels = fixture.logic_bits(tail_on, code, bank)
    return "\n".join(f"alter {_element(sources, 'v' + name.lower())} dc = {value * vdd}"
                     for name, value in levels.items())


def _injections(sweep, tag, core="xip.xcore"):
    """Two .ac runs, one driving each side of the break, written to files.

    Voltages are taken from the IP's own ground. Then the opened IP has its tank pins held to its
    ground, where the pair has no gain, and the opened coil hangs between the same ground and the
    decoupled supply. The IP's current is also read at the core's own pins, through the sense
    sources of yerva_core_sense at the instance path core.
    """
    senp = _element(core, "vsenp") + "#branch"
    senn = _element(core, "vsenn") + "#branch"
    lines = []
    for side, (ap, an) in (("p", (1, 0)), ("n", (0, 1))):
        lines += [
            f"alter vap acmag = {ap}",
            f"alter van acmag = {an}",
            f"ac {sweep}",
            "let tpr = real(v(tankp) - v(vss))", "let tpi = imag(v(tankp) - v(vss))",
            "let tnr = real(v(tankn) - v(vss))", "let tni = imag(v(tankn) - v(vss))",
            "let cpr = real(v(coilp) - v(vss))", "let cpi = imag(v(coilp) - v(vss))",
            "let cnr = real(v(coiln) - v(vss))", "let cni = imag(v(coiln) - v(vss))",
            "let ipr = real(vap#branch)", "let ipi = imag(vap#branch)",
            "let inr = real(van#branch)", "let ini = imag(van#branch)",
            f"let apr = real({senp})", f"let api = imag({senp})",
            f"let anr = real({senn})", f"let ani = imag({senn})",
            f"wrdata {tag}_{side}.txt {' '.join(VECTORS)}",
            "destroy all",
        ]
    return "\n".join(lines)


def _pin_hold():
    return f"""
* PIN HOLD
* RHP and RHN are 1 Tohm in .ac and 0.1 ohm for the held kick, when VHP and VHN carry the
* pins' own bias from the operating point.
RHP tankp hkp 1e12
VKP hkp hhp DC 0 PULSE(0 {HOLD_KICK:g} {HOLD_START:g} 10p 10p 20p 1)
VHP hhp vss DC 0
RHN tankn hkn 1e12
VKN hkn hhn DC 0
VHN hhn vss DC 0
"""


def _held_kick(tag):
    """Transient of the IP with its tank pins held, kicked through the TANKP hold.

    It follows an op at the same code, whose pin voltages the hold takes over. The coil stays on
    the held pins through VAP and VAN, as it is at a pole of the IP's measured admittance.
    """
    return "\n".join([
        "let holdp = v(tankp) - v(vss)",
        "let holdn = v(tankn) - v(vss)",
        "alter vhp dc = holdp",
        "alter vhn dc = holdn",
        "alter rhp = 0.1",
        "alter rhn = 0.1",
        f"tran 5p {HOLD_STOP:g} 0 5p",
        "let ip = vap#branch - vkp#branch",
        "let in = van#branch - vkn#branch",
        f"wrdata {tag}.txt {' '.join(HELD_VECTORS)}",
        "destroy all",
        "alter rhp = 1e12",
        "alter rhn = 1e12",
    ])


def _control(vdd, runs, core, sources, check=None):
    """Control lines of the runs, as static_deck describes them.

    core and sources are the instance paths of yerva_core_sense and of the level sources. A check
    node is printed at an op before the first run, in the state that the deck's sources start from.
    """
    held = any(tag for *_, tag in runs)
    save = ["save"] + ([f"v({check})"] if check else []) + [
        "v(tankp) v(tankn) v(coilp) v(coiln) v(vss) vap#branch van#branch",
        f"{_element(core, 'vsenp')}#branch {_element(core, 'vsenn')}#branch"]
    if held:
        save.append("vkp#branch vkn#branch")
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15", " ".join(save)]
    if check:
        control += ["op", f"let check = v({check})", 'echo "check = $&check"']
    for code, bank, sweeps, tag in runs:
        control += [control_levels(code, bank, True, vdd, sources), "op"]
        if tag:
            control += [_held_kick(tag), "op"]
        control += [_injections(sweep, name, core) for sweep, name in sweeps]
    return "\n".join(control)


def static_deck(env, vdd, runs):
    """Deck with the logic held static and the core's tank current sensed.

    runs is a list of (code, bank, sweeps, held), sweeps a list of (sweep, tag) and held the tag
    of the held kick at that code, or None. The deck first solves the state that the transient
    deck starts from (tail off, code 0, bank 0), and prints the mismatch check there.
    """
    vco = fixture.sense_copy(env["dir"], env["netlist"])
    check = fixture.core_node(env["netlist"], *fixture.CHECK)
    body = fixture.bench(vdd, logic="static", bank=4, tail_on=False, code=0, vco=vco)
    if any(held for *_, held in runs):
        body += _pin_hold()
    control = _control(vdd, runs, "xip.xcore", "xip.xcal", check)
    return fixture.deck("yerva loop at static codes", body, control, vdd)


def core_deck(env, vdd, runs):
    """Deck of the core and its coil alone, with the runs of static_deck.

    The core keeps what the top level puts on its supply and bias pins (package, decoupling, bias
    diode), and its control pins are held by sources through 200 ohm. No detector, comparator,
    buffer, driver or mixer load is in the deck, and nothing but the coil is on the tank.
    """
    bits = fixture.logic_bits(False, 0, 0)
    levels = "\n".join(f"V{name} s{name.lower()} 0 {{{value}*vdd}}\n"
                       f"R{name} s{name.lower()} {name.lower()} 200" for name, value in bits.items())
    bias = "\n".join(fixture.vco_lines(["XMREF", "XCREF"]))
    decoupling = "\n".join(fixture.vco_lines(["XDCM1", "XDCM2", "XDCG"]))
    sensed = "\n".join(fixture.sense_core(env["netlist"]))
    body = f"""
.include {fixture.ROOT}/benches/models/coil.spice
.include {fixture.ROOT}/benches/models/package.spice
{sensed}
{fixture.supply_and_coil("core")}
* BIAS REFERENCE OF THE TOP LEVEL
* IBIAS comes from a supply of its own, so that VSUP carries the core's current alone.
VIBS ibsup 0 {{vdd}}
IIB ibsup ibias 10u
{bias}

* SUPPLY DECOUPLING OF THE TOP LEVEL
{decoupling}

* CORE
XCORE tankp tankn ibias tailon d0 d1 d2 d3 b0 b1 b2 vdd vss yerva_core_sense

* CONTROL LEVELS
{levels}
"""
    if any(held for *_, held in runs):
        body += _pin_hold()
    control = _control(vdd, runs, "xcore", "")
    return fixture.deck("yerva core and coil alone at static codes", body, control, vdd)


# ADMITTANCES

def _read(folder, tag):
    data = {}
    for side in "pn":
        freq, vectors = measure.read_wrdata(folder / f"{tag}_{side}.txt", VECTORS)
        data[side] = {name[:2]: vectors[name[:2] + "r"] + 1j * vectors[name[:2] + "i"]
                      for name in VECTORS[::2]}
        data[side]["freq"] = freq
    if not np.array_equal(data["p"]["freq"], data["n"]["freq"]):
        raise fixture.SimulationError(f"{tag}: the two injections have other frequency grids")
    return data


def matrices(folder, tags):
    """The IP's and the core's admittance matrices and the coil's impedance matrix.

    tags names sweeps of one operating point, merged into one grid.
    """
    if isinstance(tags, str):
        tags = [tags]
    parts = [_read(folder, tag) for tag in tags]
    freq = np.concatenate([part["p"]["freq"] for part in parts])
    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    if np.any(np.diff(freq) <= freq[1:] * 1e-12):
        raise fixture.SimulationError(f"{tags[0]}: merged sweeps repeat a frequency")

    def stack(key_p, key_n):
        columns = [np.concatenate([part[side][key] for part in parts])[order]
                   for key in (key_p, key_n) for side in "pn"]
        return np.stack([np.stack(columns[:2], axis=-1), np.stack(columns[2:], axis=-1)], axis=-2)

    voltage_ip = stack("tp", "tn")
    voltage_coil = stack("cp", "cn")
    current_ip = stack("ip", "in")     # into the IP through the break
    current_core = stack("ap", "an")   # into XPAIR at its tank pins
    inverse = np.linalg.inv(voltage_ip)
    return Tank(freq, current_ip @ inverse, current_core @ inverse,
                voltage_coil @ np.linalg.inv(-current_ip))


def mode(matrix, vector):
    return np.einsum("i,...ij,j->...", vector, matrix, vector)


def margin(admittance_core, admittance_ip, impedance_coil):
    """Active conductance of the core over the tank's whole loss, differential.

    The loss is the coil's and that of everything else on the tank nodes (the IP less its core).
    """
    active = -mode(admittance_core, DIFFERENTIAL).real
    loads = mode(np.asarray(admittance_ip) - admittance_core, DIFFERENTIAL).real
    coil = mode(np.linalg.inv(impedance_coil), DIFFERENTIAL).real
    loss = coil + loads
    if np.any(loss <= 0):
        raise ValueError("the tank's loss conductance is not positive")
    return active / loss


def net_margin(admittance_ip, impedance_coil):
    """The IP's net negative conductance over the coil's loss alone, (G_a - G_l) / G_c."""
    coil = mode(np.linalg.inv(impedance_coil), DIFFERENTIAL).real
    return -mode(admittance_ip, DIFFERENTIAL).real / coil


def resonance(tank):
    """Differential resonance, where the tank's total susceptance first rises through zero.

    Returns the frequency and the margin there, each interpolated between the two grid points.
    """
    total = mode(tank.admittance_ip + np.linalg.inv(tank.impedance_coil), DIFFERENTIAL).imag
    rising = np.flatnonzero((total[:-1] < 0) & (total[1:] >= 0))
    if rising.size == 0:
        raise ValueError("the tank has no differential resonance in the sweep")
    below = int(rising[0])
    pair = slice(below, below + 2)
    fraction = -total[below] / (total[below + 1] - total[below])
    freq = tank.freq[pair]
    margins = margin(tank.admittance_core[pair], tank.admittance_ip[pair], tank.impedance_coil[pair])
    return (float(freq[0] + fraction * (freq[1] - freq[0])),
            float(margins[0] + fraction * (margins[1] - margins[0])))


# NYQUIST COUNT

def loop_gain(admittance_ip, impedance_coil):
    """T = -Y Z as a matrix, and its differential and common-mode parts."""
    loop = -admittance_ip @ impedance_coil
    return loop, mode(loop, DIFFERENTIAL), mode(loop, COMMON)


def determinant(loop):
    """det(I - T) of the 2 x 2 loop, or 1 - T of one mode."""
    loop = np.asarray(loop)
    if loop.ndim == 3:
        return np.linalg.det(np.eye(2) - loop)
    return 1.0 - loop


def encirclements(freq, determinant, residue=0.1, settled=0.15):
    """Clockwise encirclements of the origin by det(I - T) around the right half plane.

    T grows at high frequency (the IP is capacitive and the coil tends to its substrate
    resistance, or to the package inductance in the common mode), so the contour cannot be
    closed near the origin. The large arc is closed analytically instead: where det(I - T) ~ c s^k,
    the arc turns its phase by exactly -k pi. k is read from the slope of |det| over the top half
    decade and must be within settled of an integer, and the count must be within residue of an
    integer, or Undecided is raised.
    """
    freq = np.asarray(freq, dtype=float)
    determinant = np.asarray(determinant, dtype=complex)
    if freq.ndim != 1 or freq.shape != determinant.shape or freq.size < 10:
        raise ValueError("frequency and determinant must be equal one-dimensional sweeps")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise ValueError("frequency grid must be positive and increasing")
    if np.max(freq[1:] / freq[:-1]) > 10 ** 0.02 * (1 + 1e-9):
        raise Undecided("frequency grid is too coarse, with fewer than 50 points a decade")
    if np.any(determinant == 0):
        raise Undecided("det(I - T) is zero on the sweep")

    phase = np.unwrap(np.angle(determinant))
    if np.max(np.abs(np.diff(phase))) > np.pi / 2:
        raise Undecided("frequency grid is too coarse to follow the phase of det(I - T)")
    if abs(np.sin(phase[0])) > 0.05:
        raise Undecided("det(I - T) is not real at the bottom of the sweep")

    top = freq >= freq[-1] / 10 ** 0.5
    if np.count_nonzero(top) < 5:
        raise Undecided("too few points in the top half decade")
    slope = np.polyfit(np.log(freq[top]), np.log(np.abs(determinant[top])), 1)[0]
    order = round(slope)
    if abs(slope - order) > settled:
        raise Undecided(f"|det(I - T)| rises as f^{slope:.2f} at the top, not yet a whole power")

    turn = 2 * (phase[-1] - np.round(phase[0] / np.pi) * np.pi) - order * np.pi
    clockwise = -turn / (2 * np.pi)
    count = round(clockwise)
    if abs(clockwise - count) > residue:
        raise Undecided(f"winding count {clockwise:.3f} is not near an integer")
    return count


def natural_pairs(freq, determinant, opened_decay):
    """Pairs of right-half-plane zeros of det(I - T) from its values on the jw axis.

    The encirclements count zeros less poles, so they count the natural frequencies only when
    neither opened part has a right-half-plane pole. The opened coil is a passive RLC network
    (with the package and the decoupling on its centre tap), so it has none and is not simulated.
    The opened IP is shown stable by opened_decay, the late-to-early ratio of its pin current
    after a kick with its tank pins held, which must be below 1.
    """
    if not np.isfinite(opened_decay) or opened_decay >= 1:
        raise ValueError(f"the opened IP does not decay (ratio {opened_decay:.3g}), so it may have a "
                         "right-half-plane pole and the encirclements count nothing")
    count = encirclements(freq, determinant)
    if count < 0:
        raise ValueError(f"{-count} counterclockwise encirclements: an opened part is unstable")
    if count % 2:
        raise ValueError(f"{count} right-half-plane zeros is odd, so one of them is real")
    return count // 2


def coarse_intervals(freq, determinant, step=REFINE_STEP):
    """Grid intervals over which the phase of det(I - T) turns by more than step."""
    freq = np.asarray(freq, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(determinant, dtype=complex)))
    jumps = np.flatnonzero(np.abs(np.diff(phase)) > step)
    return [(float(freq[k]), float(freq[k + 1])) for k in jumps]


def interior(low, high, points=REFINE_POINTS):
    """First and last of points evenly spaced strictly inside (low, high)."""
    spacing = (high - low) / (points + 1)
    return low + spacing, high - spacing


def refined_sweep(low, high, points=REFINE_POINTS):
    """.ac sweep inside one grid interval, so that no point repeats a grid point."""
    first, last = interior(low, high, points)
    return f"lin {points} {first:.12g} {last:.12g}"


# HELD KICK

def decay(time, signal, start, early=EARLY, late=LATE):
    """Late-to-early ratio of the half peak-to-peak of a kick response.

    The early window is given from start, and the late window ends the record.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 10 or not np.all(np.isfinite(signal)):
        raise ValueError("kick response is missing or not finite")
    first_window = (time >= start + early[0]) & (time <= start + early[1])
    last_window = time >= time[-1] - late
    if (time[-1] - late < start + early[1] or np.count_nonzero(first_window) < 10
            or np.count_nonzero(last_window) < 10):
        raise ValueError("kick response is too short to compare an early and a late window")
    first = np.ptp(signal[first_window]) / 2
    last = np.ptp(signal[last_window]) / 2
    if not first > 0:
        raise ValueError("kick response shows nothing in its early window")
    return float(last / first)


def held_decay(folder, tag):
    """Decay of the held IP's pin current, the slower of its differential and common modes."""
    time, vectors = measure.read_wrdata(folder / f"{tag}.txt", HELD_VECTORS)
    measure.require_span(time, HOLD_STOP, 1e-12)
    differential = (vectors["ip"] - vectors["in"]) / 2
    common = (vectors["ip"] + vectors["in"]) / 2
    return max(decay(time, differential, HOLD_START), decay(time, common, HOLD_START))


# MARGIN AT ONE POINT

def margin_at(env, vdd, code, bank, carrier):
    """gm margin and net margin at one code and frequency, and the deck's mismatch check."""
    # wrdata needs two rows and ngspice gives one for lin 2, so the sweep has three points
    sweep = f"lin 3 {carrier:.6g} {carrier * 1.0001:.6g}"
    text = static_deck(env, vdd, [(code, bank, [(sweep, "margin")], None)])
    log = fixture.run(env["dir"], "margin", text)
    check = fixture.printed(log, "check")
    tank = matrices(env["dir"], "margin")
    value = margin(tank.admittance_core[0], tank.admittance_ip[0], tank.impedance_coil[0])
    net = net_margin(tank.admittance_ip[0], tank.impedance_coil[0])
    return float(value), float(net), check
