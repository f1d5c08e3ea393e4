"""Testbench text around the whole IP, shared by the vco, nyquist and tune benches."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

CLOCK_PERIOD = 25e-9
RESET_RELEASE = 20e-9
ENABLE_TIME = 100e-9
IMBALANCE = 1e-3                 # differential tank offset held at the enable edge
COIL_DC_OHMS = 2 * 3.519         # both series halves of benches/models/coil.spice
COMMON_CAPACITANCE = 1.7e-12     # each tank node to VSS in the common mode
KICK_EDGE = 10e-12
KICK_WIDTH = 10e-12
NOISE_STEP = 100e-12             # each step is a breakpoint, so never finer
NOISE_DELAY = 37e-12             # keeps the noise breakpoints off the clock edges
CHECK = ("xbank", "vbk")         # mismatch-only DC level, defined while the IP is disabled


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None


def reference_levels(vdd):
    """REFP and REFN from the bench, tracking the supply."""
    refn = vdd - 0.15
    return refn + 0.105, refn


def core_subcircuit(netlist):
    """The logical lines of yerva_core's definition in a bench netlist, from .subckt to .ends."""
    lines = None
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if lines is None:
            if words[:2] == [".subckt", "yerva_core"]:
                lines = [line]
        elif line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise SimulationError(f"{netlist}: no complete yerva_core subcircuit")


def core_flat(netlist):
    """True where yerva_core is its flat extraction, False where it is the schematic.

    A net or device inside a leaf of the core is then X_name, else X.name, as signoff names them.
    """
    leaves = [line for line in core_subcircuit(netlist)
              if line[:1].upper() == "X" and line.split()[-1].lower() == "yerva_colpitts"]
    return not leaves


def core_node(netlist, leaf, name):
    """Path of a net or device of a core leaf from the bench's top level."""
    return f"xip.xcore.{leaf}{'_' if core_flat(netlist) else '.'}{name}"


def _nodes(fields):
    """The nets of one element line: two for C and R, else every field before the model."""
    if fields[0][0].upper() in "CR":
        return fields[1:3]
    positional = [field for field in fields[1:] if "=" not in field]
    return positional[:-1]


def sense_core(netlist):
    """yerva_core_sense, the lines of yerva_core with the pair's tank current sensed by zero-volt
    sources VSENP and VSENN.

    Everything on the tank nodes but the bank (its instance, or every element that touches a net
    of it) goes on the sensed side. The extra parts there are the straps' capacitance, which adds
    no conductance. It adds no kit device, so the mismatch draws keep the order of the core's own.
    """
    body = core_subcircuit(netlist)
    sensed = [body[0].replace("yerva_core", "yerva_core_sense", 1),
              "VSENP TANKP TANKP_CORE 0", "VSENN TANKN TANKN_CORE 0"]
    for line in body[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            sensed.append(line)
            continue
        nodes = [node.lower() for node in _nodes(fields)]
        bank = fields[-1].lower() == "yerva_cap_bank" or any(node.startswith("xbank_") for node in nodes)
        if {"tankp", "tankn"} & set(nodes) and not bank:
            count = len(_nodes(fields))
            fields[1:count + 1] = [{"tankp": "TANKP_CORE", "tankn": "TANKN_CORE"}.get(node.lower(), node)
                                   for node in fields[1:count + 1]]
        sensed.append(" ".join(fields))
    if not any(line.lower().startswith(("xpair ", "xpair_")) for line in sensed if "TANKP_CORE" in line):
        raise SimulationError(f"{netlist}: no pair device on the sensed side of yerva_core")
    sensed.append(".ends yerva_core_sense")
    return sensed


def sense_copy(folder, netlist, source=ROOT / "cells" / "yerva_vco.spice"):
    """Copy of yerva_vco whose core is yerva_core_sense (see sense_core).

    The copy is written into the run folder and never replaces the cells. It adds no kit device,
    so the mismatch draws keep the order of the cell's own deck.
    """
    lines = source.read_text().splitlines()
    core = [k for k, line in enumerate(lines) if line.split()[:1] == ["XCORE"]]
    if len(core) != 1 or lines[core[0]].split()[-1] != "yerva_core":
        raise SimulationError(f"{source}: no single XCORE line of yerva_core")
    lines[core[0]] = lines[core[0]].replace("yerva_core", "yerva_core_sense")

    sensed = sense_core(netlist)
    copy = folder / "yerva_vco_sense.spice"
    copy.write_text("* Bench copy of cells/yerva_vco.spice with the core's tank current sensed\n"
                    + "\n".join(sensed) + "\n" + "\n".join(lines) + "\n")
    return copy


def vco_lines(names, source=ROOT / "cells" / "yerva_vco.spice"):
    """Element lines of the top level by instance name, in the given order, without end comments."""
    found = {}
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            if fields[0] in found:
                raise SimulationError(f"{source}: {fields[0]} appears twice")
            found[fields[0]] = line.split(";")[0].rstrip()
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no line for {', '.join(missing)}")
    return [found[name] for name in names]


def logic_bits(tail_on, code, bank):
    """Levels (0 or 1) of the core's control pins TAILON, D0..D3 and B0..B2."""
    bits = {f"D{k}": (code >> k) & 1 for k in range(4)}
    bits.update({f"B{k}": (bank >> k) & 1 for k in range(3)})
    bits["TAILON"] = 1 if tail_on else 0
    return bits


def static_logic(tail_on, code, bank):
    """Stand-in for yerva_cal_logic holding the drivers' inputs at fixed levels.

    It holds no kit device, so the kit's mismatch draws keep the order of the transient deck.
    """
    bits = logic_bits(tail_on, code, bank)
    bits["CLKEN"] = 0
    lines = [
        ".subckt yerva_cal_logic CLK RST_N EN BANK2 BANK1 BANK0 L_DECIDE L_TAILON L_D0 L_D1 L_D2 L_D3",
        "+ L_B0 L_B1 L_B2 L_CLKEN CODE3 CODE2 CODE1 CODE0 DONE FAIL VDD VSS",
    ]
    for name, value in bits.items():
        lines.append(f"V{name} S{name} 0 {{{value}*vdd}}")     # node 0, as the bridges are
        lines.append(f"R{name} S{name} L_{name} 200")
    for name in ("CODE3", "CODE2", "CODE1", "CODE0", "DONE", "FAIL"):
        lines.append(f"R{name} {name} VSS 1meg")
    lines.append(".ends yerva_cal_logic")
    return "\n".join(lines)


def edges(start, changes, edge=0.5e-9):
    """PWL text of a logic pin from level start (0 or 1) through (time, level) changes."""
    points = [(0.0, start)]
    level = start
    last = 0.0
    for time, new in changes:
        if new not in (0, 1):
            raise SimulationError(f"logic level {new!r} is not 0 or 1")
        if time < last + edge:
            raise SimulationError(f"pin change at {time:g} s is not after the last one")
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
        last = time
    if len(points) == 1:
        return "{vdd}" if start else "0"
    values = " ".join(f"{time:.9g} {'{vdd}' if value else 0}" for time, value in points)
    return f"PWL({values})"


def supply_and_coil(other, supply_ramp=None):
    """Supply through the package and the coil, broken from the tank nodes by VAP and VAN.

    other names what sits on tankp and tankn, for the comment. supply_ramp is the rise time of a
    supply that starts at 0 V, or None for a supply that is up from the start.
    """
    supply = "{vdd}" if supply_ramp is None else f"PWL(0 0 {supply_ramp:.9g} {{vdd}})"
    return f"""
* SUPPLY AND PACKAGE
VSUP vsup 0 {supply}
XPKG vsup 0 vdd vss yerva_package

* COIL
* VAP and VAN break the tank between coil and {other} for the loop measurements.
XL coilp coiln vdd vss yerva_coil
VAP coilp tankp DC 0 AC 0
VAN coiln tankn DC 0 AC 0
"""


def bench(vdd, *, logic, bank=4, noise_sigma=0.0, tail_on=False, code=0, latched_bank=0,
          vco=None, imbalance=IMBALANCE, common_kick=0.0, kick=False, enable=None, bank_steps=(),
          supply_ramp=None, reset_release=RESET_RELEASE):
    """The IP with its coil, package, mixer load and sources. logic is 'gates' or 'static'.

    vco replaces cells/yerva_vco.spice (the sense copy). common_kick is a common-mode step of the
    tank in volts, given as charge at the start of the transient. kick adds a differential current
    pulse at the start, which starts a static-logic run within nanoseconds. enable lists the EN edges as
    (time, level) in place of the single rise at ENABLE_TIME, and bank_steps lists (time, code)
    changes of the BANK pins from bank.

    supply_ramp powers the IP up: the supply rises from 0 V in that time, and EN and the BANK pins
    that are high are tied to it. reset_release is when RST_N rises.
    """
    refp, refn = reference_levels(vdd)
    parts = [
        f".include {ROOT}/benches/models/coil.spice",
        f".include {ROOT}/benches/models/package.spice",
        f".include {ROOT}/benches/models/mixer_lo.spice",
        f".include {vco or ROOT / 'cells' / 'yerva_vco.spice'}",
    ]
    if logic == "gates":
        logic_netlist = ROOT / "build" / "rtl" / "yerva_cal_logic.spice"
        if not logic_netlist.exists():
            raise SimulationError(f"{logic_netlist} is missing; run make rtl")
        parts.append(f".include {logic_netlist}")
    else:
        parts.append(static_logic(tail_on, code, latched_bank))

    parts.append(supply_and_coil("IP", supply_ramp) + f"""
* IP
XIP vdd vss tankp tankn outp outn ibias refp refn clk rst_n en bank2 bank1 bank0
+ code3 code2 code1 code0 done fail yerva_vco

* LOAD
XMIX outp outn mixbias vss yerva_mixer_lo
VMIX mixsrc 0 0.9
RMIX mixsrc mixbias 1k

* REFERENCES
* IBIAS comes from a supply of its own, so that VSUP carries the VDD pin's current alone.
VIBS ibsup 0 {{vdd}}
IIB ibsup ibias 10u
VRP vsup refp_s {vdd - refp:.4f}
RRP refp_s refp 1k
VRN vsup refn_s {vdd - refn:.4f}
RRN refn_s refn 1k
""")

    if logic == "gates":
        half = CLOCK_PERIOD / 2
        if supply_ramp is not None:
            enable_lines = "* EN tied to the supply\nREN vsup en 1k"
        elif enable is None:
            enable_lines = f"VEN en_s 0 PWL(0 0 {ENABLE_TIME:g} 0 {ENABLE_TIME + 0.5e-9:g} {{vdd}})\nREN en_s en 1k"
        else:
            enable_lines = f"VEN en_s 0 {edges(0, enable)}\nREN en_s en 1k"
        parts.append(f"""* CLOCK AND CONTROL
VCLK clk_s 0 PULSE(0 {{vdd}} {half:g} 200p 200p {half - 200e-12:g} {CLOCK_PERIOD:g})
RCLK clk_s clk 50
VRST rst_s 0 PWL(0 0 {reset_release:.9g} 0 {reset_release + 0.5e-9:.9g} {{vdd}})
RRST rst_s rst_n 1k
{enable_lines}
""")
    else:
        parts.append("""* CLOCK AND CONTROL
VCLK clk_s 0 0
RCLK clk_s clk 50
VRST rst_s 0 0
RRST rst_s rst_n 1k
VEN en_s 0 0
REN en_s en 1k
""")
    if (bank_steps or enable is not None or supply_ramp is not None) and logic != "gates":
        raise SimulationError("EN and BANK sequences and a power-up need the gate-level logic")
    if supply_ramp is not None and (bank_steps or enable is not None):
        raise SimulationError("a power-up ties EN and BANK to the supply, so it takes no EN or BANK sequence")
    for k in range(3):
        if supply_ramp is not None:
            parts.append(f"RBK{k} {'vsup' if (bank >> k) & 1 else '0'} bank{k} 1k")
            continue
        if bank_steps:
            level = edges((bank >> k) & 1, [(time, (step >> k) & 1) for time, step in bank_steps])
        else:
            level = "{vdd}" if (bank >> k) & 1 else "0"
        parts.append(f"VBK{k} bank{k}_s 0 {level}\nRBK{k} bank{k}_s bank{k} 1k")

    parts.append("\n* START-UP CONDITIONS")
    if imbalance:
        parts.append(f"""* A DC current through the coil's series loss holds the tank 1 mV off balance at the enable edge.
IIMB tankp tankn DC {imbalance / COIL_DC_OHMS:.6g}
""")
    if common_kick:
        # Charge for the kick on each side's common-mode capacitance, about 1.7 pF from the mode
        # near 2.7 GHz on a 2 nH half. It arrives in 30 ps, well inside a quarter period, so the
        # coil and package start with no current.
        charge = common_kick * COMMON_CAPACITANCE
        current = charge / (KICK_WIDTH + KICK_EDGE)
        pulse = f"PULSE(0 {current:.6g} 0 {KICK_EDGE:g} {KICK_EDGE:g} {KICK_WIDTH:g} 1)"
        parts.append(f"""* Equal charge onto both tank nodes at the start.
IKP vss tankp DC 0 {pulse}
IKN vss tankn DC 0 {pulse}
""")
    if kick:
        parts.append("""* A 1 mA, 2 ns differential pulse, so the tank starts without waiting on the noise.
IKD tankp tankn PULSE(0 1m 0.2n 0.1n 0.1n 2n 1)
""")
    if noise_sigma > 0:
        parts.append(f"""* Seeded tank noise at the level of the coil's own noise, one source a side, so both the
* differential and the common mode are excited. A noise breakpoint that falls on another source's
* edge stalls the time step, hence the odd delay. Current sources carry it directly, because a
* B source scaled from a TRRANDOM voltage stalled the step at the tail's turn-on.
INP tankp vss DC 0 TRRANDOM(2 {NOISE_STEP:g} {NOISE_DELAY:g} {noise_sigma:.4g} 0)
INN tankn vss DC 0 TRRANDOM(2 {NOISE_STEP:g} {NOISE_DELAY:g} {noise_sigma:.4g} 0)
""")
    return "\n".join(parts)


def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def deck(title, body, control, vdd, netlist=None):
    env = corner()
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {netlist or env['netlist']}",
        f".param vdd={vdd}",
        body,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def block_deck(env, path):
    """A block bench's plain deck with the corner's header, netlist and supply put in after its title."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path} has no title line")
    return "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}",
                      f".param vdd={env['vdd']}", *lines[1:], ""])


def run(folder, name, text, timeout=1800):
    """Runs one deck with ngspice in folder; raises on any failure."""
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} timed out after {timeout} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small", "simulation(s) aborted"):
        if bad in text:
            raise SimulationError(f"{name}: '{bad}' in {log}")
    return text


def printed(text, name):
    """The last value that a deck printed as 'name = number'."""
    value = None
    for line in text.splitlines():
        head, _, tail = line.partition("=")
        if head.strip() == name and tail.strip():
            try:
                value = float(tail.split()[0])
            except ValueError:
                raise SimulationError(f"unreadable value for {name}: {line!r}") from None
    if value is None:
        raise SimulationError(f"{name} was not printed")
    return value


def coil_noise_sigma(folder, step=NOISE_STEP):
    """Noise current of the coil's loss at the carrier, as a per-step sigma."""
    text = f"""* coil noise
.include {ROOT}/benches/models/coil.spice
VDD vdd 0 0
XL p n vdd 0 yerva_coil
IIN p n DC 0 AC 1
RDC n 0 1g
.control
noise v(p,n) IIN lin 1 2.44g 2.44g
setplot noise1
let density = inoise_spectrum
echo "inoise = $&density"
.endc
.end
"""
    density = printed(run(folder, "coil_noise", text), "inoise")
    if not density > 0:
        raise SimulationError("coil noise density is not positive")
    return density * (1.0 / (2.0 * step)) ** 0.5
