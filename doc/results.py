#!/usr/bin/env python3
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "yerva.toml"
DEFAULT_RUN = ROOT / "build" / "signoff" / "yerva" / "spec"
PENDING = ROOT / "signoff" / "pending"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PRINTED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")

# Benches that hold no cell, and rows whose figure comes from the model
BENCH_SOURCES = {"logic": "RTL in Icarus", "reset": "RTL and gates in Icarus", "flow": "gates routed by OpenROAD"}
MODEL_ROWS = {"model_agreement": "model against the whole circuit", "phase_noise": "model, an estimate from .noise"}

# Rows of the datasheet's main table, in the order that a user reads them. BENCH.NAME is a
# figure that the bench prints and no row judges.
MAIN = [
    ("calibrated amplitude", "amplitude"),
    ("EN to within 15% of 400 mV", "startup_time"),
    ("start-up margin at the calibrated code", "startup_margin"),
    ("right-half-plane pairs at full scale", "fullscale_single_pair"),
    ("largest non-harmonic tone", "purity"),
    ("carrier at bank code 4", "main_band_typical"),
    ("carrier at bank code 4, any corner", "main_single_mode"),
    ("calibrated carrier nearest 2441.5 MHz, offset", "tuning_coverage"),
    ("bank code that tune picked", "tune.first_bank"),
    ("calibrated DAC code at bank code 4", "vco.cal_code"),
    ("supply current, EN high", "supply_current"),
    ("supply current, EN low", "disabled_current"),
    ("OUTP and OUTN with EN low", "disabled_outputs"),
    ("comparator trip, tank-referred", "detector_trip"),
    ("model amplitude against the transistors'", "model_agreement"),
    ("phase noise at 1 MHz, Leeson estimate", "phase_noise"),
    ("logic bench failures", "logic_bench"),
    ("unknown outputs after reset", "logic_reset"),
    ("slack at the slow Liberty corner", "flow_slack_slow"),
    ("slack at the fast Liberty corner", "flow_slack_fast"),
    ("routing and DRC violations", "flow_violations"),
]


class RunError(RuntimeError):
    pass


# CONFIGURATION

def read_config(path):
    """Corners, rows (each marked locked or own), benches and drawn cells of a configuration."""
    config = {"name": path.stem, "corners": [], "rows": [], "benches": {}, "drawn": []}

    def load(file, locked):
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{file}: {error}") from error
        if "include" in data:
            load(ROOT / data["include"], True)
        config["name"] = data.get("name", config["name"])
        config["corners"] += data.get("corner", [])
        config["rows"] += [dict(row, locked=locked) for row in data.get("spec", [])]
        config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
        config["drawn"] += [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]

    load(path, False)
    if not config["corners"] or not config["rows"]:
        raise RunError(f"{path} gives no corner or no row")
    return config


def row_corners(row, corners):
    """Corners at which signoff judges a row: its own, the typical one for a row with samples, or all."""
    if "corners" in row:
        return row["corners"]
    if row.get("samples"):
        return [next(corner["name"] for corner in corners if corner.get("process") == "tt")]
    return [corner["name"] for corner in corners]


def corner_of(text, names):
    """The corner that a 'where' or a run folder's name starts with."""
    found = [name for name in names if re.match(rf"{re.escape(name)}(?:$|[\s_,])", text)]
    return max(found, key=len) if found else None


# RUN FILES

def read_values(spec, names):
    path = spec / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing; signoff run and signoff sim write it")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise RunError(f"{path}: the header {reader.fieldnames} lacks {sorted(needed)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise RunError(f"{path}:{number}: the line has {len(line)} fields against the header's {len(needed)}")
            try:
                value = float(line["value"])
            except ValueError:
                raise RunError(f"{path}:{number}: the value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: the value is not finite")
            corner = corner_of(line["where"], names)
            if corner is None:
                raise RunError(f"{path}:{number}: {line['where']!r} names no corner of the configuration")
            where, _, note = line["where"].partition(",")       # note: a statistic's, such as sigma/mean of 30 samples
            # the point that an 'at' sets inside the corner, such as temp=125 vdd=1.62, and the sample
            sample = re.search(r"\s*sample \d+$", where)
            point = where[len(corner):sample.start() if sample else len(where)].strip()
            values.setdefault(line["row"], []).append({"corner": corner, "value": value, "unit": line["unit"],
                                                       "note": note.strip(), "point": point,
                                                       "sampled": sample is not None})
    return values


def read_table(spec):
    """table.md rows keyed by their description."""
    path = spec / "table.md"
    if not path.is_file():
        raise RunError(f"{path} is missing; signoff run and signoff sim write it")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_COLUMNS:
        raise RunError(f"{path}: the first line is not the header {' | '.join(TABLE_COLUMNS)}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS) or not cells[-1]:
            raise RunError(f"{path}: a line is not a row of {len(TABLE_COLUMNS)} cells: {line}")
        table[cells[0].replace("\\|", "|")] = dict(zip(TABLE_COLUMNS, cells))
    return table


def read_report(spec, name):
    """report.json beside the spec folder, which signoff run writes and signoff sim does not."""
    path = spec.parent / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
        items = {item["name"]: item for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path} is not a signoff report with a spec check: {error!r}") from error
    if report.get("name") != name:
        raise RunError(f"{path} is a report of {report.get('name')!r}, not of {name!r}")
    return {"verdict": verdict, "not_run": report.get("not_run") or [], "items": items}


def printed(path):
    """Every 'name = number' line of a bench's log."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.fullmatch(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def netlist_cells(folder):
    """Cells of a run's cells.spice, and those of them that came from an extraction."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing; signoff writes it with every run")
    text = path.read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted by", text)
    return cells, set(extracted)


class Run:
    """One spec folder of signoff run or signoff sim."""

    def __init__(self, spec, config):
        self.spec = spec
        names = [corner["name"] for corner in config["corners"]]
        self.values = read_values(spec, names)
        self.table = read_table(spec)
        self.report = read_report(spec, config["name"])
        self.folders = {}
        for bench in config["benches"]:
            points = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
            if points:
                self.folders[bench] = points
        if not self.folders:
            raise RunError(f"{spec} holds no run folder of any bench of the configuration")
        self.corners = sorted({corner_of(path.name, names) for points in self.folders.values()
                               for path in points} - {None}, key=names.index)

    def made_by(self, config_path):
        name = relative(config_path)
        if self.report:
            text = f"``signoff run {name}``, whose verdict was {self.report['verdict']}"
            if self.report["not_run"]:
                text += f" with {', '.join(self.report['not_run'])} not run"
            return text
        return f"a ``signoff sim {name}`` run of {', '.join(self.folders)} at {', '.join(self.corners)}"


# SOURCES

def bench_source(bench, run, config):
    """What the bench simulated, read from the netlists of its runs."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    held, extracted = None, None
    for folder in run.folders[bench]:
        cells, drawn = netlist_cells(folder)
        if held is not None and (cells, drawn) != (held, extracted):
            raise RunError(f"{folder}/cells.spice holds other netlists than the bench's other runs")
        held, extracted = cells, drawn
    if not held:
        raise RunError(f"{run.folders[bench][0]}/cells.spice holds no cell")
    if not extracted:
        return "schematic"
    if extracted == set(config["drawn"]):
        words = "extracted core"
    else:
        words = "extracted " + ", ".join(cell for cell in held if cell in extracted)
    return words + (", other blocks schematic" if set(held) - extracted else "")


def row_source(row, run, config):
    bench = row["figure"].split(".")[0]
    if bench not in run.folders:
        return f"``{row['figure']}``"
    source = bench_source(bench, run, config)
    if row["name"] in MODEL_ROWS:
        source = MODEL_ROWS[row["name"]] + (f" ({source})" if row["name"] == "model_agreement" else "")
    return f"``{row['figure']}``, {source}"


# FORMATTING

def number(value):
    return f"{value:.5g}"


def relative(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def span(entries, unit=""):
    values = [entry["value"] for entry in entries]
    text = number(values[0]) if min(values) == max(values) else f"{number(min(values))} to {number(max(values))}"
    return f"{text} {unit}".rstrip()


def corner_cell(entries, corner, judged, run, unit, full):
    if corner not in judged:
        # signoff sim --corner runs a row at corners that sign-off does not judge it at
        return f"{span(entries, unit)}, not judged here" if entries else ""
    if corner not in run.corners:
        return "not run"
    if not entries:
        return "no value"
    notes = sorted({entry["note"] for entry in entries} - {""})
    if notes:
        return f"{span(entries, unit)} ({'; '.join(notes)})"
    points = [point for point in dict.fromkeys(entry["point"] for entry in entries) if point]   # run order
    if points:
        what = "samples" if any(entry["sampled"] for entry in entries) else "values"
        return f"{span(entries, unit)} ({len(entries)} {what} at {' and '.join(points)})"
    return span(entries, unit) + f" ({len(entries)} samples)" * (len(entries) > 1 and full)


def limit_text(row, table_row):
    unit = f" {row.get('unit', '')}".rstrip()
    if table_row:
        return table_row["Limit"] + unit
    parts = [f"at {word} {number(row[key])}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(parts) + unit


def status_text(table_row):
    if not table_row:
        return "not in this run"
    # Signoff calls a bench that holds any schematic cell schematic; the Source column says what it held.
    return table_row["Status"].replace(" on the schematic", "")


def escaped(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|")


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *body]:
        lines.append(f"   * - {record[0]}".rstrip())
        lines += [f"     - {text}".rstrip() for text in record[1:]]
    return lines + [""]


# MERGED RUNS

class Results:
    """Rows of the configuration with their values, from one or more runs that share no row."""

    def __init__(self, runs, config):
        self.runs, self.config = runs, config
        self.corners = [corner["name"] for corner in config["corners"]]
        self.rows = {}
        known = {row["name"]: row.get("about", row["name"]) for row in config["rows"]}
        for run in runs:
            for name in run.values:
                if name not in known:
                    raise RunError(f"{run.spec}/values.csv has row {name}, which the configuration does not define; "
                                   "the run is of another configuration")
                if known[name] not in run.table:
                    raise RunError(f"{run.spec}/values.csv has row {name}, which its table.md lacks")
        for row in config["rows"]:
            about = row.get("about", row["name"])
            holding = [run for run in runs if about in run.table]
            if len(holding) > 1:
                raise RunError(f"row {row['name']} is in {holding[0].spec} and in {holding[1].spec}")
            run = holding[0] if holding else None
            entries = run.values.get(row["name"], []) if run else []
            if run and entries and row["figure"].split(".")[0] not in run.folders:
                raise RunError(f"{run.spec} has values of row {row['name']} but no run folder of its bench")
            self.rows[row["name"]] = {"row": row, "run": run, "entries": entries,
                                      "table": run.table[about] if run else None}

    def record(self, name, label=None, units=False):
        found = self.rows[name]
        row, run, entries = found["row"], found["run"], found["entries"]
        judged = row_corners(row, self.config["corners"])
        unit = row.get("unit", "") if units else ""
        if run is None:
            cells = ["" if corner not in judged else "not run" for corner in self.corners]
            source = f"``{row['figure']}``"
        else:
            cells = [corner_cell([entry for entry in entries if entry["corner"] == corner], corner, judged, run,
                                 unit, not units) for corner in self.corners]
            source = row_source(row, run, self.config)
        title = (label or row["name"]) + " (stretch)" * bool(row.get("stretch"))
        return [escaped(title), escaped(limit_text(row, found["table"])), *map(escaped, cells),
                source, escaped(status_text(found["table"]))]

    def missed(self):
        """Rows measured and not met, or not measured, with signoff's own words where there is a report."""
        notes = []
        for name, found in self.rows.items():
            status = status_text(found["table"])
            if found["table"] is None or status.startswith(("met", "measured")):
                continue
            item = found["run"].report["items"].get(name) if found["run"].report else None
            text = f"- ``{name}``, {status}"
            if item:
                text += f": {escaped(item['text'])}"
                # The reason is the pending list's as it stands, which may have been written after the run.
                reason = pending_reasons().get(f"{CONFIG.stem}:spec:{name}", item.get("pending"))
                if reason:
                    text += f" Pending: {escaped(reason)}"
            elif found["entries"]:
                worst = found["table"]
                text += f": worst {worst['Worst']} {worst['Unit']} at {worst['Where']} against {worst['Limit']}".replace("  ", " ")
            notes.append(text)
        return notes

    def described(self, config_path):
        text = "; ".join(f"{run.made_by(config_path)}, in ``{relative(run.spec)}``" for run in self.runs)
        if not any(run.report for run in self.runs):
            text += (" (signoff sim is not a sign-off" if len(self.runs) == 1 else " (none of these is a sign-off") \
                + ", so no verdict is given)"
        return text


def pending_reasons(path=PENDING):
    """Reason of every row of the pending list, by its key."""
    if not path.is_file():
        return {}
    reasons = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key:
            reasons[key] = reason.strip()
    return reasons


# GENERATED FILES

def header(results, config_path, command):
    return [f".. Generated by doc/results.py from {', '.join(relative(run.spec) for run in results.runs)}",
            f"   with: {command}", "   Do not edit; run it again on a newer run.", ""]


def full_table(results, config_path, command):
    corners = results.corners
    lines = header(results, config_path, command) + [
        "Results", "=======", "",
        f"This file is generated by ``doc/results.py`` (``make results``) from {results.described(config_path)}. "
        "It gives every row of the specification's limits and of the design's own rows at every corner. "
        "A range is over the mismatch samples at that corner. An empty cell is a corner at which the row is "
        "not judged. Not run marks a corner that the run did not simulate, and no value a corner that it "
        "simulated without giving the figure.",
        "",
        "The Source column gives the bench's figure and what the bench simulated, read from the netlists of "
        "its runs: the extracted core means the pair, the tail DAC and the bank from their extracted netlists.",
        "",
    ]
    heading = ["Row", "Limit", *corners, "Source", "Status"]
    for title, locked in (("Specification rows", True), ("Own rows", False)):
        body = [results.record(row["name"]) for row in results.config["rows"] if row["locked"] == locked]
        lines += [title, "-" * len(title), ""] + list_table(heading, body)
    notes = results.missed()
    if notes:
        title = "Rows not met or not measured"
        lines += [title, "-" * len(title), ""] + notes + [""]
    return "\n".join(lines)


def bench_figures(results, bench, names):
    """{corner: {name: [values]}} of printed figures over every run of a bench, or None if no run has it."""
    runs = [run for run in results.runs if bench in run.folders]
    if not runs:
        return None
    found = {}
    for folder in runs[0].folders[bench]:
        corner = corner_of(folder.name, results.corners)
        values = printed(folder / "command.log")
        missing = [name for name in names if name not in values]
        if corner is None or missing:
            raise RunError(f"{folder}/command.log has no {', '.join(missing)}" if missing else
                           f"{folder} names no corner")
        for name in names:
            found.setdefault(corner, {}).setdefault(name, []).append(values[name])
    return found


def printed_record(results, label, figure):
    bench, name = figure.split(".")
    found = bench_figures(results, bench, [name])
    if found is None:
        return [escaped(label), "", *["not run"] * len(results.corners), f"``{figure}``", "not in this run"]
    cells = [span([{"value": value} for value in found[corner][name]]) if corner in found else "not run"
             for corner in results.corners]
    run = next(run for run in results.runs if bench in run.folders)
    return [escaped(label), "", *cells, f"``{figure}``, {bench_source(bench, run, results.config)}",
            "printed, judged by no row"]


def main_figures(results, config_path, command):
    body = []
    for label, name in MAIN:
        if "." in name:
            body.append(printed_record(results, label, name))
        elif name in results.rows:
            body.append(results.record(name, label, units=True))
        else:
            body.append([escaped(label), "", *[""] * len(results.corners), "",
                         f"no row {name} in ``{relative(config_path)}``"])
    lines = header(results, config_path, command) + [
        f"This table is generated by ``doc/results.py`` (``make results``) from {results.described(config_path)}. "
        "A range is over the mismatch samples at that corner, and an empty cell is a corner at which the row "
        "is not judged.",
        "",
    ]
    lines += list_table(["Figure", "Limit", *results.corners, "Source", "Status"], body)
    notes = results.missed()
    lines += ["Rows not met or not measured in this run:", "", *notes, ""] if notes else \
        ["Every row in this run is met or measured.", ""]
    return "\n".join(lines)


def stress_table(results, config_path, command):
    runs = [run for run in results.runs if "stress" in run.folders]
    lines = header(results, config_path, command)
    if not runs:
        return "\n".join(lines + ["The ``stress`` bench is not in the run that this file was generated from.", ""])
    body = []
    for folder in runs[0].folders["stress"]:
        log = folder / "command.log"
        values = printed(log)
        devices = dict(re.findall(r"(?m)^(\w+): (\S+ \S+)$", log.read_text()))
        worst = {match: value for name, value in values.items()
                 if (match := re.fullmatch(r"stress_(\w+)_v", name)) and name != "stress_max_v"}
        if not worst or "stress_to_supply" not in values:
            raise RunError(f"{log} has no stress_CELL_v or stress_to_supply")
        for found, volts in sorted(worst.items(), key=lambda pair: -pair[1]):
            cell = found.group(1)
            device, _, pair = devices.get(cell, "").partition(" ")
            body.append([folder.name, cell, f"{volts:.3f} V", f"``{device}``, {pair}" if device else "not printed"])
        body.append([folder.name, "all, over the corner's supply", number(values["stress_to_supply"]), ""])
    source = bench_source("stress", runs[0], results.config)
    lines += [f"This table is generated by ``doc/results.py`` (``make results``) from the ``stress`` bench "
              f"({source}) of {runs[0].made_by(config_path)}, in ``{relative(runs[0].spec)}``. The last line "
              "is the row ``device_stress``.", ""]
    lines += list_table(["Run", "Block", "Worst voltage", "Device and terminal pair"], body)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Types the datasheet's results from the spec folders of signoff runs.")
    parser.add_argument("spec", type=pathlib.Path, nargs="*", default=[DEFAULT_RUN],
                        help="spec folders of runs that share no row (default build/signoff/yerva/spec)")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    specs = [path.resolve() for path in arguments.spec]
    command = "python3 doc/results.py " + " ".join(relative(path) for path in specs)
    try:
        config = read_config(arguments.config.resolve())
        for folder in [*specs, arguments.output]:
            if not folder.is_dir():
                raise RunError(f"{folder} is not a folder")
        results = Results([Run(spec, config) for spec in specs], config)
        texts = {"results.rst": full_table(results, arguments.config, command),
                 "main_figures.inc": main_figures(results, arguments.config, command),
                 "stress.inc": stress_table(results, arguments.config, command)}
    except RunError as error:
        sys.exit(f"results: {error}")
    for name, text in texts.items():
        (arguments.output / name).write_text(text)
        print(f"wrote {arguments.output / name}")


if __name__ == "__main__":
    main()
