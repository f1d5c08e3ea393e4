#!/usr/bin/env python3

import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MOSFET_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
VALUE = re.compile(r"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[afpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PARAMETER = re.compile(r"\w+=\S+$")


class ParseError(ValueError):
    pass


def logical_lines(text):
    """Numbered lines with their '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].lstrip().startswith("*"):
                raise ParseError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def spice_number(text, where):
    match = VALUE.match(text)
    if not match:
        raise ParseError(f"{where}: '{text}' is not a number")
    suffix = match.group(4).lower() if match.group(4) else None
    return float(match.group(1)) * SCALE[suffix]


def parse_mosfet(fields, where):
    name, drain, gate, source, bulk, model = fields[:6]
    device = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
              "model": model}
    for field in fields[6:]:
        parameter, _, value = field.partition("=")
        parameter = parameter.lower()
        if parameter not in MOSFET_PARAMETERS or parameter in device:
            raise ParseError(f"{where}: unexpected MOSFET parameter '{field}'")
        device[parameter] = spice_number(value, where)
    missing = [parameter for parameter in MOSFET_PARAMETERS if parameter not in device]
    if missing:
        raise ParseError(f"{where}: MOSFET without {', '.join(missing)}")
    return device


def check_element(fields, where):
    """An element kept as it is must still read as nets, then a value or a model with parameters."""
    head = fields[0][0].upper()
    if head in "CR":
        if len(fields) != 4 or not VALUE.match(fields[3]):
            raise ParseError(f"{where}: cannot read '{' '.join(fields)}' as a two-terminal element")
        return
    named = [k for k, field in enumerate(fields) if "=" in field]
    model = named[0] - 1 if named else len(fields) - 1
    if head not in "DX" or model < 2 or not all(PARAMETER.match(field) for field in fields[model + 1:]):
        raise ParseError(f"{where}: cannot read '{' '.join(fields)}'")


def group_key(device):
    return (device["model"], device["l"], device["gate"].lower(), device["bulk"].lower(),
            frozenset((device["drain"].lower(), device["source"].lower())))


def finger_key(device):
    return (*group_key(device), device["w"])


def subcircuits(text, where):
    """Each .subckt of a schematic as (ports, [(line number, fields)]), by lower-case name."""
    found = {}
    inside = None
    for line_number, line in logical_lines(text):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if inside is not None or len(fields) < 2:
                raise ParseError(f"{where} line {line_number}: unexpected .subckt")
            inside = fields[1].lower()
            found[inside] = (fields[2:], [])
        elif head == ".ends":
            if inside is None:
                raise ParseError(f"{where} line {line_number}: .ends outside a subcircuit")
            inside = None
        elif inside is not None:
            found[inside][1].append((line_number, fields))
    if inside is not None:
        raise ParseError(f"{where}: subcircuit {inside} has no .ends")
    return found


def flat_mosfets(text, others=()):
    """Every MOSFET of the schematic's first subcircuit, with those of its own subcircuits taken
    from text or others, as name, drain, gate, source, bulk, model and length.

    A device or net inside instance X1 is named as the flat extraction names it, X1_name.
    """
    library = {}
    for number, other in enumerate([text, *others]):
        library.update({name: found for name, found in subcircuits(other, f"schematic {number + 1}").items()
                        if name not in library})
    top = next(iter(subcircuits(text, "schematic 1")), None)
    if top is None:
        lines = [(number, line.split(";")[0].split()) for number, line in logical_lines(text)]
        return list(_mosfets(lines, {}, "", library, ()))
    ports, lines = library[top]
    return list(_mosfets(lines, {port.lower(): port for port in ports}, "", library, (top,)))


def _mosfets(lines, nets, prefix, library, parents):
    def net(name):
        return nets.get(name.lower(), prefix + name)

    for line_number, fields in lines:
        if not fields or fields[0].startswith(("*", ".")) or fields[0][0].upper() != "X":
            continue
        where = f"schematic line {line_number}"
        if len(fields) >= 6 and MOSFET.match(fields[5]):
            lengths = [field for field in fields[6:] if field.lower().startswith("l=")]
            if len(lengths) != 1:
                raise ParseError(f"{where}: MOSFET without one length")
            yield {"name": prefix + fields[0], "drain": net(fields[1]), "gate": net(fields[2]),
                   "source": net(fields[3]), "bulk": net(fields[4]), "model": fields[5],
                   "l": spice_number(lengths[0][2:], where)}
            continue
        pins = [field for field in fields[1:] if "=" not in field]
        child = pins[-1].lower()
        if child in parents:
            raise ParseError(f"{where}: {child} instantiates itself")
        if child in library:
            ports, body = library[child]
            if len(ports) != len(pins) - 1:
                raise ParseError(f"{where}: {child} has {len(ports)} ports, not {len(pins) - 1}")
            inner = {port.lower(): net(outer) for port, outer in zip(ports, pins[:-1])}
            yield from _mosfets(body, inner, f"{prefix}{fields[0]}_", library, (*parents, child))


def schematic_names(text, *others):
    """Instance name and drain net of each MOSFET of a schematic by its group key, where that key
    is unique. others hold the subcircuits that the schematic instantiates."""
    names = {}
    for device in flat_mosfets(text, others):
        names.setdefault(group_key(device), []).append((device["name"], device["drain"]))
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(text, names=None):
    """The netlist with parallel fingers as one instance each and every other line as it was.

    Fingers are parallel when model, width, length, gate and bulk agree and drain and source are
    the same pair of nets in either order. A flipped finger adds its source junction to the drain's.
    A merged device takes the schematic's instance name and terminal order where one device there
    has its key, so benches can probe it as in the schematic. Magic's choice of drain is arbitrary.

    The merged device is one finger repeated with m, carrying the fingers' mean junctions, and
    never one device with nf. The kit's models give every instance its own body resistors
    (rbodymod = 1) and take the instance's width in the corner Vth factors, so a device with nf
    would put all the fingers' junctions behind one finger's body resistance and shift the corner
    threshold. mult gives the kit's mismatch draw the area of all the fingers, because the m
    copies share that one draw.
    """
    names = names or {}
    out = []
    groups = {}
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            out.append(line)
            continue
        if fields[0].startswith("."):
            if fields[0].lower() not in (".subckt", ".ends", ".end"):
                raise ParseError(f"{where}: unexpected directive '{fields[0]}'")
            out.append(line)
            continue
        if fields[0][0].upper() == "X" and len(fields) >= 6 and MOSFET.match(fields[5]):
            device = parse_mosfet(fields, where)
            key = finger_key(device)
            group = groups.get(key)
            if group is None:
                group = dict(device, m=0, ad=0.0, pd=0.0, ps=0.0)
                group["as"] = 0.0
                name, drain = names.get(group_key(device), (device["name"], device["drain"]))
                if drain.lower() != device["drain"].lower():
                    group["drain"], group["source"] = device["source"], device["drain"]
                group["name"] = name
                groups[key] = group
                out.append(group)
            flipped = device["drain"].lower() != group["drain"].lower()
            group["m"] += 1
            group["ad"] += device["as" if flipped else "ad"]
            group["as"] += device["ad" if flipped else "as"]
            group["pd"] += device["ps" if flipped else "pd"]
            group["ps"] += device["pd" if flipped else "ps"]
            continue
        if any(MOSFET.match(field) for field in fields[1:]):
            raise ParseError(f"{where}: MOSFET without four nets: '{line.strip()}'")
        check_element(fields, where)
        out.append(line)
    instances = [group["name"].lower() for group in groups.values()]
    if len(set(instances)) != len(instances):
        raise ParseError("two merged devices would share an instance name")
    for group in groups.values():
        for junction in ("ad", "as", "pd", "ps"):
            group[junction] /= group["m"]
    return "\n".join(entry if isinstance(entry, str) else instance(entry) for entry in out) + "\n"


def instance(group):
    nets = " ".join(group[pin] for pin in ("drain", "gate", "source", "bulk"))
    values = " ".join(f"{name}={group[name]:.10g}" for name in ("w", "l", "ad", "as", "pd", "ps"))
    if group["m"] == 1:
        return f"{group['name']} {nets} {group['model']} {values}"
    return f"{group['name']} {nets} {group['model']} {values} m={group['m']} mult={group['m']}"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice [SUBCIRCUITS.spice ...]]")
    source, target = sys.argv[1:3]
    try:
        names = {}
        if len(sys.argv) > 3:
            texts = []
            for path in sys.argv[3:]:
                with open(path) as schematic:
                    texts.append(schematic.read())
            names = schematic_names(*texts)
        with open(source) as netlist:
            merged = merge(netlist.read(), names)
    except (OSError, ParseError) as error:
        sys.exit(f"{source}: {error}")
    with open(target, "w") as netlist:
        netlist.write(merged)


if __name__ == "__main__":
    main()
