#!/usr/bin/env python3
"""Draws the datasheet's plots and writes its characteristics table from a sign-off run folder."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import readout  # noqa: E402

RUN_PLOTS = ["bitline", "clamp_loop", "supply"]
MODEL_PLOTS = ["transfer", "trim"]
RANGES = {1: "fast", 0: "low power"}
CORNER_COLOURS = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
# Figures that the model prints, against the transistors or on its own trim
MODEL_FIGURES = {"conv.code_diff", "conv.inl_count"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


# RUN FOLDERS

def run_folder_name(name):
    """Corner, range and sample of a folder such as tt_27C_1v80_fast_1 or ss_n40C_1v62_fast_0_sample_3."""
    match = re.fullmatch(r"(.+)_fast_(0|1)(?:\.0)?(?:_sample_(\d+))?", name)
    if not match:
        return None
    corner, fast, sample = match.groups()
    return corner, int(fast), None if sample is None else int(sample)


def bench_runs(run, bench):
    """{(corner, fast): folder} of one bench, nominal devices only."""
    folder = os.path.join(run, bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no folder {folder}")
    runs = {}
    for name in sorted(os.listdir(folder)):
        parsed = run_folder_name(name)
        if parsed and parsed[2] is None:
            runs[parsed[0], parsed[1]] = os.path.join(folder, name)
    if not runs:
        raise DatasheetError(f"{folder} holds no corner runs")
    return runs


def read_figures(path, name, required=True):
    """Every value printed as `name = number` in a log, in order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no log {path}")
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.fullmatch(line.rstrip("\n"))
            if not match:
                continue
            text = match.group(1)
            if not re.fullmatch(NUMBER, text):
                raise DatasheetError(f"{path}:{number}: {name} is not a number: {text!r}")
            values.append(float(text))
    if required and not values:
        raise DatasheetError(f"{path}: no line {name} = number")
    return values


def read_codes(path):
    """{expected: code} from the code_<expected> = <code> lines of the conv bench's log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no log {path}")
    codes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.fullmatch(r"code_(\d+) = (.*)", line.strip())
            if not match:
                continue
            if not re.fullmatch(r"\d+", match.group(2)):
                raise DatasheetError(f"{path}:{number}: code is not a whole number: {match.group(2)!r}")
            codes[int(match.group(1))] = int(match.group(2))
    return codes


def command_log(folder):
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"{folder} holds neither run.log nor command.log")


def corner_vdd(corner):
    match = re.search(r"_(\d)v(\d\d)$", corner)
    if not match:
        raise DatasheetError(f"no supply in the corner name {corner}")
    return float(f"{match.group(1)}.{match.group(2)}")


# CONFIGURATION

def load_config(path):
    """Corners and rows of a sign-off configuration and the files it includes."""
    corners, rows = [], []
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include")
    if include:
        included = load_config(os.path.join(ROOT, include))
        corners += included["corners"]
        rows += included["rows"]
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return {"corners": corners, "rows": rows}


def typical_corner(corners):
    for corner in corners:
        if corner.startswith("tt_"):
            return corner
    raise DatasheetError("no typical corner in the configuration")


# VALUES TABLE

def load_values(path):
    """Rows of values.csv as (row, corner, fast, note, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no values table {path}")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, value, unit, netlist = fields
            match = re.fullmatch(r"(\S+)(?: fast=(0|1)(?:\.0)?)?(?:, (.+))?", where)
            if not match or not re.fullmatch(NUMBER, value):
                raise DatasheetError(f"{path}:{number}: cannot read {fields}")
            corner, fast, note = match.groups()
            number_value = float(value)
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number}: value {value}")
            entries.append((row, corner, None if fast is None else int(fast), note, number_value, unit,
                            netlist))
    return entries


def corner_value(values, row):
    """The value a row is judged by at one corner: its worst against the limit."""
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    centre = (low + high) / 2 if low is not None else 0.0
    return max(values, key=lambda value: abs(value - centre))


def extracted_cells(run, bench):
    """Cells simulated from their extraction in a bench, read from the netlist header of its runs."""
    folder = os.path.join(run, bench)
    if not os.path.isdir(folder):
        return set()
    cells = set()
    for name in os.listdir(folder):
        path = os.path.join(folder, name, "cells.spice")
        if os.path.isfile(path):
            with open(path) as handle:
                for line in handle:
                    match = re.match(r"\* (\w+), extracted", line)
                    if match:
                        cells.add(match.group(1))
    return cells


def netlist_label(labels, extracted):
    if labels == {"extracted"} or labels == {"schematic"} and extracted:
        if extracted:
            return ", ".join(sorted(extracted)) + " extracted, rest schematic"
        return "extracted"
    if labels == {"configured"}:
        return "RTL"
    return ", ".join(sorted(labels))


def characteristics(config, entries, run):
    """Lines of the characteristics table: one per row and range."""
    corners = config["corners"]
    typical = typical_corner(corners)
    lines = []
    for row in config["rows"]:
        fast_values = row.get("at", {}).get("fast")
        if fast_values is None:
            ranges = [None]
        else:
            ranges = sorted(fast_values if isinstance(fast_values, list) else [fast_values], reverse=True)
        bench = row["figure"].split(".")[0]
        for fast in ranges:
            found = [entry for entry in entries if entry[0] == row["name"] and entry[2] == fast]
            line = {"row": row, "range": "" if fast is None else RANGES[fast], "corners": 0,
                    "min": None, "typ": None, "max": None, "netlist": "", "note": ""}
            lines.append(line)
            if not found:
                continue
            units = {entry[5] for entry in found}
            if units != {row.get("unit", "")}:
                raise DatasheetError(f"{row['name']}: unit {units} in values.csv, {row.get('unit')} in the row")
            by_corner = {}
            for entry in found:
                if entry[1] not in corners:
                    raise DatasheetError(f"{row['name']}: corner {entry[1]} is not configured")
                by_corner.setdefault(entry[1], []).append(entry[4])
            line["corners"] = len(by_corner)
            line["netlist"] = netlist_label({entry[6] for entry in found}, extracted_cells(run, bench))
            if bench == "flow":
                line["netlist"] = "routed block"
            elif bench == "trim" or row["figure"] in MODEL_FIGURES:
                line["netlist"] = "model, " + line["netlist"]

            if row.get("statistic") == "3sigma":
                if list(by_corner) != [typical] or len(by_corner[typical]) != 2:
                    raise DatasheetError(f"{row['name']}: expected mean - 3 sigma and mean + 3 sigma at {typical}")
                low, high = sorted(by_corner[typical])
                line.update(min=low, typ=(low + high) / 2, max=high)
                line["note"] = f"mean ± 3 sigma of {row['samples']} samples"
                continue

            worst = {corner: corner_value(values, row) for corner, values in by_corner.items()}
            line["min"] = min(worst.values())
            line["max"] = max(worst.values())
            line["typ"] = worst.get(typical)
            if len(worst) == 1:
                line["note"] = f"{next(iter(worst))} only"
    return lines


def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {number(row['min'])}")
    if row.get("max") is not None:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts)


def table_markdown(lines, source):
    text = [f"Generated by scripts/datasheet.py from {source}. Do not edit by hand.", "",
            "| Characteristic | Figure | Range | Min | Typ | Max | Unit | Limit | Netlist | Notes |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = line["row"]
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        if line["corners"] == 0:
            values = ["", "not measured", ""]
        else:
            values = [number(line["min"]), "not measured" if line["typ"] is None else number(line["typ"]),
                      number(line["max"])]
        text.append(f"| {about} | {row['figure']} | {line['range']} | " + " | ".join(values) +
                    f" | {row.get('unit', '')} | {limit_text(row)} | {line['netlist']} | {line['note']} |")
    return "\n".join(text) + "\n"


# RUN AND COMMIT

def describe_run(run):
    """The command that made a run folder, from the folder's name."""
    parent = os.path.basename(os.path.dirname(os.path.abspath(run)))
    match = re.fullmatch(r"(\w+)\.sim\.(\w+)", parent)
    if match:
        return f"`signoff sim signoff/{match.group(1)}.toml {match.group(2)}`"
    return f"`signoff run signoff/{parent}.toml`"


def git(*arguments):
    return subprocess.run(["git", "-C", ROOT, *arguments], capture_output=True, check=False)


def check_commit(run, commit):
    """Short hash of the commit whose files a run simulated, checked against the run's report.json."""
    report = os.path.join(os.path.dirname(os.path.abspath(run)), "report.json")
    if commit is None and not os.path.isfile(report):
        raise DatasheetError(f"no {report} to check the run against: name its commit with --commit")
    resolved = git("rev-parse", "--short", commit or "HEAD")
    if resolved.returncode:
        raise DatasheetError(f"unknown commit {commit}")
    short = resolved.stdout.decode().strip()
    if not os.path.isfile(report):
        return short

    with open(report) as handle:
        inputs = json.load(handle).get("inputs", {})
    differing = []
    for path, digest in inputs.items():
        if path.startswith("build/"):
            continue
        shown = git("show", f"{short}:{path}")
        if shown.returncode or hashlib.sha256(shown.stdout).hexdigest() != digest:
            differing.append(path)
    if differing:
        raise DatasheetError(f"the run did not simulate the files of {short}: {', '.join(differing)} differ")
    return short


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path, footer):
    from PIL import Image

    figure.text(0.01, 0.01, footer, fontsize=5.5, color="dimgray")
    figure.canvas.draw()
    image = Image.frombytes("RGBA", figure.canvas.get_width_height(), bytes(figure.canvas.buffer_rgba()))
    plt.close(figure)

    # A palette of 64 colours keeps each plot near 20 kB, a third of a full-colour PNG.
    image.convert("RGB").quantize(64).save(path, optimize=True)


def ordered(corners, runs):
    return [corner for corner in corners if any(key[0] == corner for key in runs)]


def bitline_curves(run):
    curves = {}
    for key, folder in bench_runs(run, "bitline").items():
        values = read_figures(os.path.join(folder, "run.log"), "dvbl_mv")
        if len(values) != 16:
            raise DatasheetError(f"{folder}/run.log: {len(values)} dvbl_mv lines, expected 16")
        curves[key] = values
    return curves


def plot_bitline(plt, run, corners, path, footer):
    curves = bitline_curves(run)
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    cells = list(range(1, 17))
    for axis, fast in zip(axes, (1, 0)):
        for index, corner in enumerate(ordered(corners, curves)):
            if (corner, fast) in curves:
                axis.plot(cells, curves[corner, fast], marker=".", color=CORNER_COLOURS[index], label=corner)
        axis.set_title(f"{RANGES[fast]} range")
        axis.set_xlabel("active cells")
        axis.set_xticks([1, 4, 8, 12, 16])
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("|V_BL - V_BL(8 cells)| (mV)")
    axes[0].legend()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, footer)


def load_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, which must be exactly names."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != names:
            raise DatasheetError(f"{path}: columns {header}, expected {names}")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names) or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise DatasheetError(f"{path}:{number}: cannot read {line.strip()!r}")
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if len(columns[names[0]]) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return columns


def loop_curves(run):
    curves = {}
    for (corner, fast), folder in bench_runs(run, "clamp_loop").items():
        for cells in (1, 16):
            path = os.path.join(folder, f"loop_gain_{cells}.dat")
            curves[corner, fast, cells] = load_columns(path, ["frequency", "gain_db", "phase"])
    return curves


def plot_clamp_loop(plt, run, corners, path, footer):
    curves = loop_curves(run)
    ranges = [fast for fast in (1, 0) if any(key[1] == fast for key in curves)]
    figure, axes = plt.subplots(2, len(ranges), figsize=(6, 4), sharex=True, squeeze=False)
    present = ordered(corners, curves)
    for column, fast in enumerate(ranges):
        for index, corner in enumerate(present):
            for cells, style in ((1, "-"), (16, "--")):
                if (corner, fast, cells) not in curves:
                    continue
                data = curves[corner, fast, cells]
                label = f"{corner}, {cells} cell{'s' if cells > 1 else ''}" if column == 0 else None
                axes[0][column].semilogx(data["frequency"], data["gain_db"], style,
                                         color=CORNER_COLOURS[index], label=label)
                axes[1][column].semilogx(data["frequency"], data["phase"], style, color=CORNER_COLOURS[index])
        axes[0][column].set_title(f"{RANGES[fast]} range")
        axes[0][column].axhline(0, color="gray", linewidth=0.6)
        axes[1][column].axhline(-180, color="gray", linewidth=0.6)
        axes[1][column].set_xlabel("frequency (Hz)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[0][0].legend(ncol=2 if len(present) > 2 else 1)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, footer)


def supply_figures(run):
    currents = {}
    for key, folder in bench_runs(run, "conv").items():
        log = command_log(folder)
        values = read_figures(log, "idd_ua")
        if len(values) != 1:
            raise DatasheetError(f"{log}: {len(values)} idd_ua lines, expected 1")
        currents[key] = values[0]
    return currents


def clock_currents(folder, corner, period):
    """Supply current (A) averaged over each clock of the full-scale conversion in conv.dat."""
    columns = readout.load(os.path.join(folder, "conv.dat"), ["v(clk)", "v(start)", "v(done)", "i(vsup)"]
                           + [f"v(code{bit})" for bit in range(6)])
    found = readout.conversions(columns, corner_vdd(corner))
    edge, done, _ = max(found, key=lambda conversion: conversion[2])
    current = [-value for value in columns["i(vsup)"]]
    averages = []
    for clock in range(round((done - edge) / period)):
        start = edge + clock * period
        averages.append(readout.mean(columns["time"], current, start, start + period))
    return averages


def plot_supply(plt, run, corners, typical, path, footer):
    currents = supply_figures(run)
    runs = bench_runs(run, "conv")
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), gridspec_kw={"width_ratios": [1, 1.3]})
    present = ordered(corners, currents)
    for offset, fast in ((-0.2, 1), (0.2, 0)):
        positions = [index + offset for index, corner in enumerate(present) if (corner, fast) in currents]
        heights = [currents[corner, fast] for corner in present if (corner, fast) in currents]
        axes[0].bar(positions, heights, width=0.4, label=f"{RANGES[fast]}",
                    color="tab:blue" if fast else "tab:orange")
    axes[0].set_xticks(range(len(present)))
    axes[0].set_xticklabels(present, rotation=45, ha="right")
    axes[0].set_ylabel("mean supply current, full scale (uA)")
    axes[0].legend()
    axes[0].grid(alpha=0.3, axis="y")

    for fast in (1, 0):
        if (typical, fast) not in runs:
            raise DatasheetError(f"no conv run at {typical} in the {RANGES[fast]} range")
        averages = clock_currents(runs[typical, fast], typical, 20e-9 if fast else 80e-9)
        axes[1].stairs([value * 1e6 for value in averages], range(len(averages) + 1),
                       color="tab:blue" if fast else "tab:orange", baseline=None, label=f"{RANGES[fast]}, {typical}")
    axes[1].set_xlabel("clocks from the sampling edge")
    axes[1].set_ylabel("supply current, mean over each clock (uA)")
    axes[1].legend()
    axes[1].grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, footer)


def load_transfer(path):
    """{(corner, range): [(products, code, inl)]} from the model's transfer table."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no model transfer table {path}")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["corner", "range", "products", "code", "inl_count"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5 or fields[1] not in ("fast", "low_power"):
                raise DatasheetError(f"{path}:{number}: cannot read {fields}")
            try:
                products, code, inl = int(fields[2]), int(fields[3]), float(fields[4])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: cannot read {fields}") from None
            if not 0 <= products <= 16 or not math.isfinite(inl):
                raise DatasheetError(f"{path}:{number}: cannot read {fields}")
            table.setdefault((fields[0], 1 if fields[1] == "fast" else 0), []).append((products, code, inl))
    if not table:
        raise DatasheetError(f"{path}: no rows")
    return table


def transistor_codes(run):
    """{(corner, fast): [(products, code)]} from the conv bench, where it ran."""
    if not os.path.isdir(os.path.join(run, "conv")):
        return {}
    codes = {}
    for key, folder in bench_runs(run, "conv").items():
        found = read_codes(command_log(folder))
        codes[key] = sorted((expected // 2, code) for expected, code in found.items())
    return codes


def plot_transfer(plt, table, codes, corners, path, footer):
    figure, axes = plt.subplots(2, 2, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [1.6, 1]})
    names = corners + sorted({key[0] for key in table} - set(corners))
    for column, fast in enumerate((1, 0)):
        for index, corner in enumerate(names):
            colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
            if (corner, fast) in table:
                points = sorted(table[corner, fast])
                axes[0][column].plot([p[0] for p in points], [p[1] for p in points], marker=".",
                                     color=colour, label=corner if column == 0 else None)
                axes[1][column].plot([p[0] for p in points], [p[2] for p in points], marker=".", color=colour)
            if (corner, fast) in codes:
                axes[0][column].plot([p[0] for p in codes[corner, fast]], [p[1] for p in codes[corner, fast]],
                                     "o", markerfacecolor="none", color=colour, markersize=4)
        axes[0][column].plot([0, 16], [0, 32], ":", color="gray", linewidth=0.6)
        axes[0][column].set_title(f"{RANGES[fast]} range (circles: transistor codes)")
        axes[1][column].set_xlabel("active products")
        axes[1][column].set_xticks([0, 4, 8, 12, 16])
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("code")
    axes[1][0].set_ylabel("INL (count)")
    axes[0][0].legend()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, footer)


def trim_steps(run):
    """{(corner, fast): [ratio at trim 0 .. 15]} from the model part of the conv bench."""
    steps = {}
    for key, folder in bench_runs(run, "conv").items():
        log = command_log(folder)
        ratios = []
        for setting in range(16):
            values = read_figures(log, f"ratio_t{setting}")
            if len(values) != 1:
                raise DatasheetError(f"{log}: {len(values)} ratio_t{setting} lines, expected 1")
            ratios.append(values[0])
        steps[key] = ratios
    return steps


def plot_trim(plt, steps, corners, path, footer):
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(ordered(corners, steps)):
        for fast, style in ((1, "-"), (0, "--")):
            if (corner, fast) in steps:
                axis.plot(range(16), steps[corner, fast], style, marker=".", color=CORNER_COLOURS[index],
                          label=f"{corner}, {RANGES[fast]}")
    axis.set_xlabel("trim setting")
    axis.set_ylabel("column-to-reference ratio")
    axis.set_xticks(range(16))
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, footer)


# MAIN

def footer_text(source, commit, netlist):
    return f"{source.strip('`')} at {commit}, {netlist}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="run folder (default: build/signoff/cim_column/spec)")
    parser.add_argument("--config", help="sign-off configuration (default: signoff/cim_column.toml)")
    parser.add_argument("--commit", help="commit of the run, checked against its report.json where there is one")
    parser.add_argument("--plots", help="comma-separated plots, each of which must be drawn: "
                        + ", ".join(RUN_PLOTS + MODEL_PLOTS) + " (default: every run plot, model plots if present)")
    parser.add_argument("--transfer", help="model transfer table (default: build/model/transfer.csv)")
    parser.add_argument("--out", help="folder of datasheet_table.md, with the plots in its plots/ (default: doc)")
    parser.add_argument("--no-table", action="store_true")
    arguments = parser.parse_args(argv)

    # Given paths are relative to the caller's folder, defaults to the project's root.
    run = os.path.abspath(arguments.run or os.path.join(ROOT, "build/signoff/cim_column/spec"))
    config_path = os.path.abspath(arguments.config or os.path.join(ROOT, "signoff/cim_column.toml"))
    transfer = os.path.abspath(arguments.transfer or os.path.join(ROOT, "build/model/transfer.csv"))
    out = os.path.abspath(arguments.out or os.path.join(ROOT, "doc"))
    try:
        if not os.path.isdir(run):
            raise DatasheetError(f"no run folder {run}")
        wanted = RUN_PLOTS + MODEL_PLOTS if arguments.plots is None else arguments.plots.split(",")
        unknown = set(wanted) - set(RUN_PLOTS + MODEL_PLOTS)
        if unknown:
            raise DatasheetError(f"unknown plots {', '.join(sorted(unknown))}")
        required = set(RUN_PLOTS) & set(wanted) if arguments.plots is None else set(wanted)

        config = load_config(config_path)
        corners = config["corners"]
        commit = check_commit(run, arguments.commit)
        source = describe_run(run)
        shown = os.path.relpath(run, ROOT) if run.startswith(ROOT + os.sep) else run
        if shown.startswith("/") and "/build/" in shown:
            shown = shown[shown.index("/build/") + 1:]
        plots = os.path.join(out, "plots")
        os.makedirs(plots, exist_ok=True)

        if not arguments.no_table:
            lines = characteristics(config, load_values(os.path.join(run, "values.csv")), run)
            with open(os.path.join(out, "datasheet_table.md"), "w") as handle:
                handle.write(table_markdown(lines, f"{shown} ({source} at {commit})"))

        plt = pyplot()
        for name in wanted:
            path = os.path.join(plots, f"{name}.png")
            try:
                if name == "bitline":
                    netlist = netlist_label({"schematic"}, extracted_cells(run, "bitline"))
                    plot_bitline(plt, run, corners, path, footer_text(source, commit, netlist))
                elif name == "clamp_loop":
                    netlist = netlist_label({"schematic"}, extracted_cells(run, "clamp_loop"))
                    plot_clamp_loop(plt, run, corners, path, footer_text(source, commit, netlist))
                elif name == "supply":
                    netlist = netlist_label({"schematic"}, extracted_cells(run, "conv"))
                    plot_supply(plt, run, corners, typical_corner(corners), path,
                                footer_text(source, commit, netlist))
                elif name == "transfer":
                    table = load_transfer(transfer)
                    plot_transfer(plt, table, transistor_codes(run), corners, path,
                                  f"model ({os.path.relpath(transfer, ROOT)}), circles {source.strip('`')} at {commit}")
                elif name == "trim":
                    plot_trim(plt, trim_steps(run), corners, path, footer_text(source, commit, "model"))
            except DatasheetError as error:
                if name in required:
                    raise
                # A stale plot of an earlier run must not stand beside this run's table.
                if os.path.exists(path):
                    os.remove(path)
                print(f"datasheet: {name} not drawn: {error}")
                continue
            print(f"datasheet: wrote {path}")
    except (DatasheetError, readout.ReadoutError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
