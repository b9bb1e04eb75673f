#!/usr/bin/env python3
# Mahos datasheet tables and plots

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib


class DatasheetError(Exception):
    pass


# Parameter name and decimals of each row. Rows whose bench prints the figure
# once for each range, high range first, are split into two lines.
ROWS = {
    "core_p_high": ("Output power, high range, mahos_core alone", 2),
    "carrier_typical": ("Whole circuit, bursts passed", 0),
    "carrier": ("Whole circuit, bursts passed", 0),
    "p_high": ("Output power, high range", 2),
    "p_low": ("Output power, low range", 2),
    "startup": ("Start-up to 90% amplitude", 2),
    "yield_low_voltage": ("Low-range start to 39.8 mV", 2),
    "frequency": ("Carrier frequency", 4),
    "supply_current": ("Supply current, high range", 3),
    "model_power": ("Model output power error, worse range", 2),
    "efficiency": ("DC-to-RF efficiency, high range", 2),
    "startup_1v40": ("Start-up to 90% amplitude", 2),
    "logic_bench": ("Logic bench, failed checks", 0),
    "logic_reset": ("Reset test, unknown outputs", 0),
    "flow_violations": ("Routed logic, violations", 0),
    "slack_slow": ("Routed logic, worst slack at the slow corner", 3),
    "slack_fast": ("Routed logic, worst slack at the fast corner", 3),
    "model_p_high": ("Model output power, high range", 2),
    "model_p_low": ("Model output power, low range", 2),
    "model_current": ("Model supply current, high range", 3),
    "loopgain_low": ("Small-signal loop gain, low range", 3),
    "freq_pull": ("Frequency pull, supply inductance doubled", 3),
    "supply_carrier": ("Carrier current in the supply inductance", 3),
    "ready_lead": ("ready rise after half amplitude", 2),
    "detector_signal": ("Detector margin, weakest carrier", 2),
    "detector_missed": ("Missed decisions, weakest carrier", 0),
    "detector_quiet": ("Detector margin, no carrier", 2),
    "detector_false": ("False decisions, no carrier", 0),
    "detector_offset": ("Detector offset, 3 sigma", 2),
    "p_high_iref_low": ("Output power, high range", 2),
    "p_low_iref_low": ("Output power, low range", 2),
    "carrier_iref_low": ("Whole circuit, bursts passed", 0),
    "p_low_iref_high": ("Output power, low range", 2),
    "supply_current_iref_high": ("Supply current, high range", 3),
}
PER_RANGE = {"startup", "frequency", "startup_1v40"}

# Netlist behind each bench's figures. signoff's own netlist column reads
# "schematic" for the transistor benches too, because the kit's logic cells
# are schematics, so the source is taken from the bench instead.
SOURCES = {
    "carrier": "extracted",
    "power": "extracted",
    "startup": "extracted",
    "yield": "extracted",
    "core": "extracted",
    "loopgain": "schematic",
    "detector": "schematic",
    "detector_quiet": "schematic",
    "model": "model",
    "logic": "RTL and routed netlist",
    "flow": "routed layout",
    "quiet": "extracted",
}

STATUS = re.compile(r"^(?:(met|missed)(?: on the [a-z ]+)?|(not measured))( \(stretch\))?$")
BEGIN = re.compile(r"^<!-- generated (\w+):.*-->$")


def read_text(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing file {path}")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: unparsable value '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value '{text}' is not finite")
    return value


# Configuration

def load_config(path):
    """Corners, rows and benches of a configuration and the files it includes."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows, benches = [], [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = load_config(included)
        corners += more["corners"]
        rows += [dict(row, own=False) for row in more["rows"]]
        benches += more["benches"]
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, own=bool(includes)) for row in data.get("spec", [])]
    benches += [bench["name"] for bench in data.get("bench", [])]
    name = data.get("name", os.path.splitext(os.path.basename(path))[0])
    return {"name": name, "corners": corners, "rows": rows, "benches": benches}


# signoff's records

def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for line, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {line}: {len(fields)} fields, expected 5")
        row, where, value, _, _ = fields
        values.setdefault(row, []).append((where, number(value, f"{path} line {line}")))
    return values


def read_statuses(folder):
    """Status and worst figure of each row in signoff's table, keyed by the row's text."""
    path = os.path.join(folder, "spec", "table.md")
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: unexpected header")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read the line '{line}'")
        about, limit, worst, unit, where, _, _, status = cells
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{path}: unknown status '{status}'")
        state = "not measured" if match.group(2) else ("met" if match.group(1) == "met" else "unmet")
        if about in statuses:
            raise DatasheetError(f"{path}: two rows read '{about}'")
        statuses[about] = {"state": state, "worst": worst, "unit": unit, "where": where, "limit": limit}
    return statuses


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_pending(path, name):
    """Rows of configuration NAME that the pending list names, as NAME:spec:ROW or as ROW alone."""
    listed = set()
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0].split(":")
        if len(key) == 1:
            listed.add(key[0])
        elif len(key) == 3 and key[1] == "spec" and re.fullmatch(key[0].replace("*", ".*"), name):
            listed.add(key[2])
    return listed


def read_figures(path):
    """Figures of a post.log as a list of (section, name, value)."""
    figures = []
    section = ""
    for line in read_text(path).splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures.append((section, match.group(1), number(match.group(2), f"{path} figure {match.group(1)}")))
        elif "=" in line:
            raise DatasheetError(f"{path}: cannot read the line '{line}'")
        elif re.match(r"^(high|low) range", line):
            section = line.split()[0]
    return figures


def figure(figures, name, section=None, path=""):
    found = [value for part, key, value in figures if key == name and section in (None, part)]
    if len(found) != 1:
        place = f" in the {section} range" if section else ""
        raise DatasheetError(f"{path}: expected one figure {name}{place}, found {len(found)}")
    return found[0]


def check_source(folder, bench, source):
    """Every run of a transistor bench must have simulated the netlist its source names."""
    if source not in ("extracted", "schematic"):
        return
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise DatasheetError(f"missing folder {runs}")
    for run in sorted(os.listdir(runs)):
        cells = read_text(os.path.join(runs, run, "cells.spice"))
        extracted = re.search(r"^\.subckt mahos_core\s", cells, re.MULTILINE | re.IGNORECASE) is not None
        if extracted != (source == "extracted"):
            raise DatasheetError(f"{runs}/{run}: bench {bench} is listed as {source}, "
                                 f"but its run {'holds' if extracted else 'lacks'} the extracted mahos_core")


# Electrical table

def corner_of(where, corners):
    name = re.match(r"^[a-z_]+", where)
    if not name or name.group(0) not in corners:
        raise DatasheetError(f"unknown corner in '{where}'")
    return name.group(0)


def conditions(row, corners, every):
    parts = []
    at = row.get("at", {})
    listed = row.get("corners", corners)
    parts.append("every corner" if listed == every else ", ".join(listed))
    if "vdd" in at:
        parts.append(f"{at['vdd']:g} V")
    if "temp" in at:
        temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        parts.append(" and ".join(f"{temp:g}" for temp in temps) + " C")
    if "iref" in at:
        parts.append("iref " + re.sub(r"u$", " uA", str(at["iref"])))
    if "samples" in row:
        if row.get("statistic") == "3sigma":
            parts.append(f"3 sigma of {row['samples']} samples")
        else:
            parts.append(f"{row['samples']} samples")
    return ", ".join(parts)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def split_ranges(name, values):
    """High-range and low-range values of a row printed once for each range."""
    grouped = {}
    for where, value in values:
        grouped.setdefault(where, []).append(value)
    high, low = [], []
    for where, pair in grouped.items():
        if len(pair) != 2:
            raise DatasheetError(f"row {name} has {len(pair)} values at {where}, expected one for each range")
        high.append((where, pair[0]))
        low.append((where, pair[1]))
    return [("high range", high), ("low range", low)]


def summary(name, values, corners, digits):
    typical = [value for where, value in values if corner_of(where, corners) == "typical"]
    if len(typical) > 1:
        raise DatasheetError(f"row {name} has {len(typical)} values at typical, expected one")
    numbers = [value for _, value in values]
    text = lambda value: f"{value:.{digits}f}"
    return (text(min(numbers)), text(typical[0]) if typical else "", text(max(numbers)))


def row_lines(row, values, statuses, pending, folder, corners, every):
    name = row["name"]
    if name not in ROWS:
        raise DatasheetError(f"row {name} has no parameter name in {sys.argv[0]}")
    label, digits = ROWS[name]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {name}: bench {bench} has no source in {sys.argv[0]}")
    about = row.get("about", "")
    if about not in statuses:
        raise DatasheetError(f"row {name} is not in {folder}/spec/table.md")
    status = statuses[about]

    # Split the row by range where its bench prints it once for each
    measured = values.get(name, [])
    state = status["state"]
    if (state == "not measured") != (not measured):
        raise DatasheetError(f"row {name} reads '{state}' in {folder}/spec/table.md "
                             f"but has {len(measured)} values in {folder}/spec/values.csv")
    if not measured and name not in pending:
        raise DatasheetError(f"row {name} has no value in {folder}/spec/values.csv and is not in the pending list")
    where = conditions(row, corners, every)
    if name in PER_RANGE:
        groups = split_ranges(name, measured) if measured else [("high range", []), ("low range", [])]
        parts = [(f"{part}, {where}", group) for part, group in groups]
    else:
        parts = [(where, measured)]
    lines = [(condition, summary(name, group, corners, digits) if group else ("", "", ""))
             for condition, group in parts]

    # Check the netlist behind the figures
    source = ""
    if measured:
        source = SOURCES[bench]
        check_source(folder, bench, source)

    # Name the status
    if row.get("stretch"):
        state += ", stretch row"
    if name in pending:
        state += ", in signoff/pending"
    return [f"| {label} | {condition} | {low} | {typical} | {high} | {limit_text(row)} | "
            f"{row.get('unit', '')} | {source} | {state} |"
            for condition, (low, typical, high) in lines]


def electrical(configurations, pending_path, run_text):
    header = ["| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |",
              "|---|---|---|---|---|---|---|---|---|"]
    specification, own, unmet, unmeasured = list(header), list(header), [], []
    every = configurations[-1][1]["corners"]
    for folder, config in configurations:
        values = read_values(folder)
        statuses = read_statuses(folder)
        pending = read_pending(pending_path, config["name"])
        names = {row["name"] for row in config["rows"]}
        for name in values:
            if name not in names:
                raise DatasheetError(f"{folder}/spec/values.csv holds row {name}, which the configuration lacks")
        abouts = {row.get("about", "") for row in config["rows"]}
        for about in statuses:
            if about not in abouts:
                raise DatasheetError(f"{folder}/spec/table.md holds the row '{about}', which the configuration lacks")
        for row in config["rows"]:
            lines = row_lines(row, values, statuses, pending, folder, config["corners"], every)
            (own if row["own"] else specification).extend(lines)
            status = statuses[row["about"]]
            if status["state"] == "unmet":
                unit = f" {status['unit']}" if status["unit"] else ""
                kind = "stretch row" if row.get("stretch") else "row"
                listed = ", listed in `signoff/pending`" if row["name"] in pending else ""
                unmet.append(f"- The {kind} `{row['name']}` is unmet: {status['worst']}{unit} at "
                             f"{status['where']}, against {status['limit']}{listed}.")
            elif status["state"] == "not measured":
                unmeasured.append(f"`{row['name']}`")
    text = [f"Figures are from the {run_text}.", "", "Rows of the specification:", ""] + specification
    text += ["", "The project's own rows:", ""] + own
    if unmet:
        text += ["", "Unmet rows:", ""] + unmet
    if unmeasured:
        text += ["", "Not measured in this run: " + ", ".join(unmeasured) + "."]
    return text


# Start-up envelope

def startup_runs(folder, corners):
    """Start-up run folders in corner order, then by falling supply, as (folder, corner, vdd)."""
    root = os.path.join(folder, "spec", "startup")
    if not os.path.isdir(root):
        raise DatasheetError(f"missing folder {root}")
    runs = []
    for run in os.listdir(root):
        match = re.match(r"^([a-z_]+)_vdd_([0-9.]+)$", run)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{root}: cannot read the run folder name '{run}'")
        runs.append((os.path.join(root, run), match.group(1), number(match.group(2), f"{root}/{run}")))
    if not runs:
        raise DatasheetError(f"{root} holds no run")
    return sorted(runs, key=lambda run: (corners.index(run[1]), -run[2]))


def startup_table(folder, corners, run_text):
    text = [f"Figures are from the startup bench in the {run_text}.", "",
            "| Corner | Supply, V | Range | Final amplitude at rfout, mV | t90, ns | Overshoot, dB | Settles within 1 dB, ns |",
            "|---|---|---|---|---|---|---|"]
    for run, corner, vdd in startup_runs(folder, corners):
        path = os.path.join(run, "post.log")
        figures = read_figures(path)
        for part in ("high", "low"):
            cells = [figure(figures, name, part, path) for name in ("final_mv", "t90_ns", "overshoot_db", "settle_ns")]
            text.append(f"| {corner} | {vdd:.2f} | {part} | " + " | ".join(f"{cell:.2f}" for cell in cells) + " |")
    return text


# ready timing and layout checks

def ready_text(folder, corners, run_text):
    rises, falls = [], []
    for corner in corners:
        path = os.path.join(folder, "spec", "carrier", corner, "post.log")
        figures = read_figures(path)
        for burst in (1, 2, 3):
            rises.append(figure(figures, f"burst{burst}_ready_rise_ns", path=path))
            falls.append(figure(figures, f"burst{burst}_ready_fall_ns", path=path))
    return [f"In the carrier bench of the {run_text}, `ready` rose {min(rises):.1f} to {max(rises):.1f} ns "
            f"after `en` and fell {min(falls):.2f} to {max(falls):.2f} ns after `en` fell, over "
            f"{len(rises)} bursts at {len(corners)} corners."]


def layout_text(folder, run_text):
    checks = read_report(folder).get("checks", {})
    words = []
    for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
        if check not in checks or "status" not in checks[check]:
            raise DatasheetError(f"{folder}/report.json has no {check} check")
        words.append(f"{label} {checks[check]['status']}")
    return [f"Checks of mahos_core in the {run_text}: " + ", ".join(words) + "."]


# Document blocks

def fill_blocks(path, blocks, origin):
    """Text of the document at PATH with every generated block replaced."""
    lines = read_text(path).splitlines()
    output, index, seen = [], 0, set()
    while index < len(lines):
        line = lines[index]
        match = BEGIN.match(line)
        if not match:
            output.append(line)
            index += 1
            continue
        name = match.group(1)
        if name not in blocks or name in seen:
            raise DatasheetError(f"{path}: unexpected generated block '{name}'")
        end = f"<!-- end of generated {name} -->"
        try:
            stop = lines.index(end, index + 1)
        except ValueError:
            raise DatasheetError(f"{path}: block '{name}' has no line '{end}'") from None
        seen.add(name)
        output += [f"<!-- generated {name}: written by doc/datasheet.py from {origin}, edit the script instead -->"]
        output += blocks[name] + [end]
        index = stop + 1
    missing = sorted(set(blocks) - seen)
    if missing:
        raise DatasheetError(f"{path}: no generated block {', '.join(missing)}")
    return "\n".join(output) + "\n"


# Records and plots

def read_record(path, columns):
    """Columns of an ngspice wrdata table with a header row."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no data")
    names = lines[0].split()
    for column in columns:
        if column not in names:
            raise DatasheetError(f"{path} has no column {column}")
    result = {column: [] for column in columns}
    places = [names.index(column) for column in columns]
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path} line {line}: {len(fields)} fields, expected {len(names)}")
        for column, place in zip(columns, places):
            result[column].append(number(fields[place], f"{path} line {line}"))
    return result


def pulses(time, signal):
    """Rising and falling edges of a logic signal at half its swing, as (rise, fall)."""
    level = 0.5 * (min(signal) + max(signal))
    edges, rise = [], None
    for i in range(1, len(time)):
        a, b = signal[i - 1], signal[i]
        if (a < level) != (b < level):
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            if b >= level:
                rise = t
            elif rise is not None:
                edges.append((rise, t))
                rise = None
    if rise is not None:
        edges.append((rise, time[-1]))
    return edges


def envelope(time, values, start, stop):
    """Half peak-to-peak of each cycle between rising crossings of the mean, as (time, amplitude)."""
    window = [i for i in range(len(time)) if start <= time[i] <= stop]
    if len(window) < 3:
        raise DatasheetError(f"no samples between {start} and {stop}")
    area = sum(0.5 * (values[i] + values[i - 1]) * (time[i] - time[i - 1]) for i in window[1:])
    level = area / (time[window[-1]] - time[window[0]])
    crossings = [i for i in window[1:] if values[i - 1] < level <= values[i]]
    cycles = []
    for first, last in zip(crossings, crossings[1:]):
        part = values[first:last]
        cycles.append((0.5 * (time[first] + time[last]), 0.5 * (max(part) - min(part))))
    if not cycles:
        raise DatasheetError(f"no whole cycle between {start} and {stop}")
    return cycles


def plot_corners(pyplot, path, corners, series, ylabel, title, bottom=None):
    """Values at each corner, with each series' limits dashed in its colour, or in grey where shared."""
    figure_, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    positions = list(range(len(corners)))
    levels = [level for *_, limits in series for level in limits if math.isfinite(level)]
    drawn = set()
    for label, marker, values, limits in series:
        line, = axes.plot(positions, values, marker=marker, linestyle="-", label=label)
        for level in limits:
            if math.isfinite(level) and level not in drawn:
                colour = "0.4" if levels.count(level) > 1 else line.get_color()
                axes.axhline(level, color=colour, linestyle="--", linewidth=0.8)
                drawn.add(level)
    axes.set_xticks(positions, corners)
    if bottom is not None:
        axes.set_ylim(bottom=bottom)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


def corner_values(values, name, corners, part=None):
    """One value of a row at each corner, or None where there is none."""
    if name not in values:
        return None
    measured = values[name]
    if part is not None:
        measured = dict(split_ranges(name, measured))[part]
    result = []
    for corner in corners:
        found = [value for where, value in measured if corner_of(where, corners) == corner]
        if len(found) != 1:
            raise DatasheetError(f"row {name} has {len(found)} values at {corner}, expected one")
        result.append(found[0])
    return result


def limits_of(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return (row.get("min", -math.inf), row.get("max", math.inf))
    raise DatasheetError(f"the configuration has no row {name}")


def load_pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise DatasheetError(f"matplotlib is missing from {sys.executable} (Debian package python3-matplotlib)") from None
    return pyplot


def plots(pyplot, folder, config, output):
    corners = config["corners"]
    values = read_values(folder)
    written = []

    # Draw output power in each range
    series = []
    for name, label, marker in (("p_high", "high range", "o"), ("p_low", "low range", "s"),
                                ("model_p_high", "model, high range", "x"), ("model_p_low", "model, low range", "+")):
        data = corner_values(values, name, corners)
        if data is None and not name.startswith("model"):
            raise DatasheetError(f"{folder}/spec/values.csv has no row {name}")
        if data is not None:
            series.append((label, marker, data, limits_of(config, name)))
    path = os.path.join(output, "datasheet_power.png")
    plot_corners(pyplot, path, corners, series, "Output power into 50 ohm, dBm",
                 "Output power over the corners (dashed: limits)")
    written.append(path)

    # Draw frequency in each range
    limits = limits_of(config, "frequency")
    series = [(part, marker, corner_values(values, "frequency", corners, part), limits)
              for part, marker in (("high range", "o"), ("low range", "s"))]
    path = os.path.join(output, "datasheet_frequency.png")
    plot_corners(pyplot, path, corners, series, "Frequency, GHz", "Carrier frequency over the corners (dashed: limits)")
    written.append(path)

    # Draw supply current from the power bench at every corner
    currents = []
    for corner in corners:
        log = os.path.join(folder, "spec", "power", corner, "post.log")
        currents.append(figure(read_figures(log), "idd_high_ma", path=log))
    limits = limits_of(config, "supply_current")
    series = [("power bench", "o", currents, limits)]
    if "model" in config["benches"]:
        model = []
        for corner in corners:
            log = os.path.join(folder, "spec", "model", corner, "command.log")
            model.append(figure(read_figures(log), "idd_high_ma", path=log))
        series.append(("model", "x", model, limits))
    path = os.path.join(output, "datasheet_current.png")
    plot_corners(pyplot, path, corners, series, "Supply current, high range, mA",
                 "Supply current over the corners (dashed: limit at typical)", bottom=0)
    written.append(path)

    # Draw the start-up envelope at typical and 1.62 V
    run = os.path.join(folder, "spec", "startup", "typical_vdd_1.62")
    record = read_record(os.path.join(run, "startup.txt"), ["time", "v(rfout)", "v(en_pad)"])
    log = os.path.join(run, "post.log")
    figures = read_figures(log)
    edges = pulses(record["time"], record["v(en_pad)"])
    if len(edges) != 2:
        raise DatasheetError(f"{run}/startup.txt: expected two enable pulses, found {len(edges)}")
    figure_, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for (rise, fall), part, colour in zip(edges, ("high", "low"), ("tab:blue", "tab:orange")):
        cycles = envelope(record["time"], record["v(rfout)"], rise, fall)
        axes.plot([1e9 * (t - rise) for t, _ in cycles], [1e3 * a for _, a in cycles],
                  color=colour, label=f"{part} range")
        axes.axhline(figure(figures, "final_mv", part, log), color=colour, linestyle="--", linewidth=0.8)
        axes.axvline(figure(figures, "settle_ns", part, log), color=colour, linestyle=":", linewidth=0.8)
    axes.set_xlim(0, 60)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Time from en, ns")
    axes.set_ylabel("Amplitude at rfout, mV peak")
    axes.set_title("Start-up at typical, 1.62 V (dashed: final, dotted: settled within 1 dB)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    path = os.path.join(output, "datasheet_startup.png")
    figure_.savefig(path)
    pyplot.close(figure_)
    written.append(path)
    return written


# Command line

def main(arguments):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from signoff run folders")
    parser.add_argument("run", help="run folder of the whole configuration (build/signoff/mahos)")
    parser.add_argument("core", help="run folder of the drawn core's configuration (build/signoff/mahos_core)")
    parser.add_argument("--date", default=os.environ.get("MAHOS_RUN_DATE"), help="date of the CI run, YYYY-MM-DD")
    parser.add_argument("--commit", default=os.environ.get("MAHOS_RUN_COMMIT"), help="commit of the CI run")
    parser.add_argument("--config", default="signoff/mahos.toml")
    parser.add_argument("--core-config", default="signoff/mahos_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc", help="folder of the PNG plots")
    parser.add_argument("--table-only", action="store_true", help="write the tables and draw no plot")
    options = parser.parse_args(arguments)

    # Check the run's name
    if not options.date or not re.match(r"^\d{4}-\d{2}-\d{2}$", options.date):
        raise DatasheetError("give the CI run's date as --date YYYY-MM-DD or MAHOS_RUN_DATE")
    if not options.commit or not re.match(r"^[0-9a-f]{7,40}$", options.commit):
        raise DatasheetError("give the CI run's commit as --commit HASH or MAHOS_RUN_COMMIT")
    run_text = f"CI run of {options.date} on commit {options.commit}"

    # Read both configurations
    print(f"datasheet: reading {options.config} and {options.core_config}")
    config = load_config(options.config)
    core = load_config(options.core_config)

    # Build the tables
    print(f"datasheet: reading {options.run} and {options.core}")
    blocks = {
        "electrical": electrical([(options.core, core), (options.run, config)], options.pending, run_text),
        "startup": startup_table(options.run, config["corners"], run_text),
        "ready": ready_text(options.run, config["corners"], run_text),
        "layout": layout_text(options.core, run_text),
    }
    document = fill_blocks(options.doc, blocks, f"{options.run} and {options.core} of the {run_text}")

    # Draw the plots before the document is written, so a failure leaves it as it was
    if options.table_only:
        print("datasheet: no plots (--table-only)")
    else:
        for path in plots(load_pyplot(), options.run, config, options.plots):
            print(f"datasheet: drew {path} ({os.path.getsize(path)} bytes)")
    with open(options.doc, "w", encoding="utf-8") as handle:
        handle.write(document)
    print(f"datasheet: wrote {', '.join(blocks)} into {options.doc}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
