"""Terminal voltages of every transistor of the IP, from a flat transient record."""

import re

import numpy as np

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PASSIVES = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po")   # and res_high_po_0p69 etc.
STAND_INS = ("yerva_cal_logic",)      # the bench's static logic, which holds no device
GROUND = ("0", "gnd")
PAIRS = (("g", "s"), ("d", "s"), ("g", "d"))


def subcircuits(*texts):
    """Subcircuit name -> (ports, element lines), from SPICE texts with continuation lines."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
            if line.startswith("*") or not line.strip():
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = (words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f".ends without .subckt: {line!r}")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
    return found


def _expand(library, cell, prefix, nets, devices):
    ports, elements = library[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{cell}: {len(nets)} nets for {len(ports)} ports")
    mapping = dict(zip(ports, nets))

    def net(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    for words in elements:
        name = words[0].lower()
        if not name.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop().lower()
        if model in TRANSISTORS:
            if len(nodes) != 4:
                raise ValueError(f"{prefix}.{name}: a transistor needs four nodes")
            devices.append({"name": f"{prefix}.{name}", "cell": cell, "pmos": "pfet" in model,
                            **dict(zip("dgsb", (net(node) for node in nodes)))})
        elif model in library:
            _expand(library, model, f"{prefix}.{name}", [net(node) for node in nodes], devices)
        elif not (model.startswith(PASSIVES) or model in STAND_INS):
            raise ValueError(f"{prefix}.{name}: unknown subcircuit {model}")


def devices(netlist, top_cell, instance):
    """Every transistor under instance (of the top cell), with its cell and its four nets.

    netlist holds the leaf cells and top_cell the level above them. The top cell's ports carry the
    bench's nets of the same names.
    """
    library = subcircuits(netlist.read_text(), top_cell.read_text())
    top = top_cell.read_text().split()[1].lower()
    if top not in library:
        raise ValueError(f"{top_cell}: no subcircuit {top}")
    found = []
    _expand(library, top, instance, library[top][0], found)
    if not found:
        raise ValueError("no transistor found")
    return found


def nodes(found):
    """The record's vector names that the devices need, ground excluded."""
    return sorted({device[terminal] for device in found for terminal in "dgsb"} - {"0"})


def worst(found, vectors):
    """Per cell, the largest terminal-to-terminal voltage, and which device and pair carry it."""
    def wave(node):
        return 0.0 if node == "0" else np.asarray(vectors[node])

    result = {}
    for device in found:
        for first, second in PAIRS:
            volts = float(np.max(np.abs(wave(device[first]) - wave(device[second]))))
            best = result.get(device["cell"])
            if best is None or volts > best[0]:
                result[device["cell"]] = (volts, device["name"], f"V{first}{second}")
    return result
