"""Loop measurements of the tank: the IP's admittance against the coil's, from .ac."""

import numpy as np

from yerva import fixture, measure

VECTORS = ["tpr", "tpi", "tnr", "tni", "cpr", "cpi", "cnr", "cni", "ipr", "ipi", "inr", "ini"]
DIFFERENTIAL = np.array([1.0, -1.0]) / np.sqrt(2.0)
COMMON = np.array([1.0, 1.0]) / np.sqrt(2.0)


def control_levels(code, bank, tail_on, vdd):
    """alter lines that set the static logic's sources."""
    levels = {f"d{k}": (code >> k) & 1 for k in range(4)}
    levels.update({f"b{k}": (bank >> k) & 1 for k in range(3)})
    levels["tailon"] = 1 if tail_on else 0
    return "\n".join(f"alter v.xip.xcal.v{name} dc = {value * vdd}" for name, value in levels.items())


def _injections(sweep, tag):
    """Two .ac runs, one driving each side of the break, written to files.

    Voltages are taken from the IP's own ground. Then the opened IP has its tank pins held to its
    ground, where the pair has no gain, and the opened coil hangs between the same ground and the
    decoupled supply. Both are stable, as the Nyquist count needs, while the package still rings
    in the common-mode loop.
    """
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
            f"wrdata {tag}_{side}.txt {' '.join(VECTORS)}",
        ]
    return "\n".join(lines)


def static_deck(env, vdd, runs):
    """Deck with the logic held static. runs is a list of (code, bank, sweep, tag).

    It first solves the state that the transient deck starts from (tail off, code 0, bank 0),
    and prints the mismatch check there.
    """
    body = fixture.bench(vdd, logic="static", bank=4, tail_on=False, code=0)
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        "let check = v(xip.xpair.vg)",
        'echo "check = $&check"',
    ]
    for code, bank, sweep, tag in runs:
        control += [control_levels(code, bank, True, vdd), "op", _injections(sweep, tag)]
    return fixture.deck("yerva loop at static codes", body, "\n".join(control), vdd)


def matrices(folder, tag):
    """Admittance matrix of the IP and impedance matrix of the coil at each frequency."""
    data = {}
    for side in "pn":
        freq, vectors = measure.read_wrdata(folder / f"{tag}_{side}.txt", VECTORS)
        data[side] = {name[:2]: vectors[name[:2] + "r"] + 1j * vectors[name[:2] + "i"]
                      for name in VECTORS[::2]}
        data[side]["freq"] = freq
    if not np.array_equal(data["p"]["freq"], data["n"]["freq"]):
        raise fixture.SimulationError(f"{tag}: the two injections have other frequency grids")
    freq = data["p"]["freq"]

    def stack(key_p, key_n):
        return np.stack([np.stack([data["p"][key_p], data["n"][key_p]], axis=-1),
                         np.stack([data["p"][key_n], data["n"][key_n]], axis=-1)], axis=-2)

    voltage_ip = stack("tp", "tn")
    voltage_coil = stack("cp", "cn")
    current_ip = stack("ip", "in")     # into the IP through the break
    admittance_ip = current_ip @ np.linalg.inv(voltage_ip)
    impedance_coil = voltage_coil @ np.linalg.inv(-current_ip)
    return freq, admittance_ip, impedance_coil


def mode(matrix, vector):
    return np.einsum("i,...ij,j->...", vector, matrix, vector)


def margin(admittance_ip, impedance_coil):
    """Active conductance of the IP over the coil's loss, differential."""
    coil_admittance = np.linalg.inv(impedance_coil)
    return -mode(admittance_ip, DIFFERENTIAL).real / mode(coil_admittance, DIFFERENTIAL).real


def resonance(freq, admittance_ip, impedance_coil):
    """Index of the differential resonance, where the tank's total susceptance changes sign upward."""
    total = mode(admittance_ip + np.linalg.inv(impedance_coil), DIFFERENTIAL).imag
    rising = np.flatnonzero((total[:-1] < 0) & (total[1:] >= 0))
    if rising.size == 0:
        raise ValueError("the tank has no differential resonance in the sweep")
    return int(rising[0] + 1)


def loop_gain(admittance_ip, impedance_coil):
    """T = -Y Z as a matrix, and its differential and common-mode parts."""
    loop = -admittance_ip @ impedance_coil
    return loop, mode(loop, DIFFERENTIAL), mode(loop, COMMON)


def natural_pairs(freq, determinant, residue=0.1, settled=0.15):
    """Pairs of right-half-plane zeros of det(I - T) from its values on the jw axis.

    The opened parts are stable, so the zeros of det(I - T) in the right half plane are counted
    by its clockwise encirclements of the origin around the Nyquist contour. T grows at high
    frequency (the IP is capacitive and the coil tends to its substrate resistance, or to the
    package inductance in the common mode), so the contour cannot be closed near the origin.
    The large arc is closed analytically instead: where det(I - T) ~ c s^k, the arc turns its
    phase by exactly -k pi. k is read from the slope of |det| over the top half decade and must
    be within settled of an integer, and the count must be within residue of an integer, or the
    sweep does not reach the asymptote and ValueError is raised.
    """
    freq = np.asarray(freq, dtype=float)
    determinant = np.asarray(determinant, dtype=complex)
    if freq.ndim != 1 or freq.shape != determinant.shape or freq.size < 10:
        raise ValueError("frequency and determinant must be equal one-dimensional sweeps")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise ValueError("frequency grid must be positive and increasing")
    if np.max(freq[1:] / freq[:-1]) > 10 ** 0.02 * (1 + 1e-9):
        raise ValueError("frequency grid is too coarse, with fewer than 50 points a decade")
    if np.any(determinant == 0):
        raise ValueError("det(I - T) is zero on the sweep")

    phase = np.unwrap(np.angle(determinant))
    if np.max(np.abs(np.diff(phase))) > np.pi / 2:
        raise ValueError("frequency grid is too coarse to follow the phase of det(I - T)")
    if abs(np.sin(phase[0])) > 0.05:
        raise ValueError("det(I - T) is not real at the bottom of the sweep")

    top = freq >= freq[-1] / 10 ** 0.5
    if np.count_nonzero(top) < 5:
        raise ValueError("too few points in the top half decade")
    slope = np.polyfit(np.log(freq[top]), np.log(np.abs(determinant[top])), 1)[0]
    order = round(slope)
    if abs(slope - order) > settled:
        raise ValueError(f"|det(I - T)| rises as f^{slope:.2f} at the top, not yet a whole power")

    turn = 2 * (phase[-1] - np.round(phase[0] / np.pi) * np.pi) - order * np.pi
    clockwise = -turn / (2 * np.pi)
    count = round(clockwise)
    if abs(clockwise - count) > residue:
        raise ValueError(f"winding count {clockwise:.3f} is not near an integer")
    if count < 0:
        raise ValueError(f"{-count} counterclockwise encirclements: an opened part is unstable")
    if count % 2:
        raise ValueError(f"{count} right-half-plane zeros is odd, so one of them is real")
    return count // 2


def determinant(loop):
    """det(I - T) of the 2 x 2 loop, or 1 - T of one mode."""
    loop = np.asarray(loop)
    if loop.ndim == 3:
        return np.linalg.det(np.eye(2) - loop)
    return 1.0 - loop


def margin_at(env, vdd, code, bank, carrier):
    """gm margin at one code and frequency, and the mismatch check printed by the deck."""
    # wrdata needs two rows and ngspice gives one for lin 2, so the sweep has three points
    sweep = f"lin 3 {carrier:.6g} {carrier * 1.0001:.6g}"
    text = static_deck(env, vdd, [(code, bank, sweep, "margin")])
    log = fixture.run(env["dir"], "margin", text)
    check = fixture.printed(log, "check")
    _, admittance_ip, impedance_coil = matrices(env["dir"], "margin")
    return float(margin(admittance_ip, impedance_coil)[0]), check
