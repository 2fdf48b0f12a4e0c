"""Records too long for CI, from the model and the block figures of a sign-off run."""

import argparse
import csv
import glob
import os
import random
import re
import statistics
import sys

from . import column
from .column import CELLS, FULL_SCALE, ModelError
from .files import figures, load

TYPICAL = "tt_27C_1v80"
DRAWS = 1000
SEED = 20261225
CHECKED_SUMS = (0, 1, 8, 15, 16)


# INPUTS

def parameter_sets(run):
    """Model parameters of every corner and range that the conv bench wrote."""
    sets = {}
    for path in sorted(glob.glob(os.path.join(run, "conv", "*", "params_*.json"))):
        p = load(path)
        sets[(p.corner, p.fast)] = p
    if not sets:
        raise ModelError(f"no model parameters under {run}/conv")
    if (TYPICAL, True) not in sets:
        raise ModelError(f"no fast-range parameters at {TYPICAL}")
    return sets


def sample_figures(run, bench, name):
    """One figure of every mismatch sample of a bench, by range."""
    found = {True: [], False: []}
    for folder in sorted(glob.glob(os.path.join(run, bench, f"{TYPICAL}_fast_*_sample_*"))):
        match = re.search(r"_fast_([01])(?:\.0)?_sample_", folder)
        if not match:
            raise ModelError(f"cannot read the range of {folder}")
        log = "run.log" if os.path.isfile(os.path.join(folder, "run.log")) else "command.log"
        with open(os.path.join(folder, log)) as handle:
            found[match.group(1) == "1"].append(figures(handle.read(), [name])[name])
    return found


def sigma(values, what):
    if len(values) < 2:
        raise ModelError(f"fewer than two samples of {what}")
    return statistics.stdev(values)


# MISMATCH DRAWS

def scaled(p, ratio_pct, offset_mv):
    """p with the column-to-reference ratio moved by ratio_pct and the comparator by offset_mv."""
    changed = column.Parameters(**{**p.__dict__})
    changed.full = [value * (1 + ratio_pct / 100) for value in p.full]
    changed.keep = p.keep * (1 + ratio_pct / 100)
    changed.offset_mv = p.offset_mv + offset_mv
    return changed


def code_errors(sets, gain_sigma_pct, comparator_sigma_mv, draws=DRAWS, seed=SEED):
    """Worst code error at 0, 1, 8, 15 and 16 products over the draws, each corner and range.

    Each draw is one part: its ratio and comparator offsets are drawn once, its trim is found on the
    model at the typical corner in the fast range, and its ratio offset follows 1/T at the other
    corners (design review, C6). Noise is drawn for every conversion.
    """
    rng = random.Random(seed)
    typical = sets[(TYPICAL, True)]
    results = {key: [] for key in sets}
    for _ in range(draws):
        ratio_pct = rng.gauss(0.0, gain_sigma_pct)
        offset_mv = rng.gauss(0.0, comparator_sigma_mv)
        setting = column.model_trim(scaled(typical, ratio_pct, offset_mv))
        for key, p in sets.items():
            part = scaled(p, column.mismatch_at(ratio_pct, p.temp_c), offset_mv)
            worst = 0
            for k in CHECKED_SUMS:
                noise = rng.gauss(0.0, p.noise_count)
                worst = max(worst, abs(column.convert(part, k, setting, noise) - 2 * k))
            results[key].append(worst)
    return results


# TRANSFER

def transfer(sets):
    """Every sum at the model's trim of each corner, found in its fast range."""
    rows = []
    for (corner, fast), p in sorted(sets.items()):
        trimming = sets.get((corner, True))
        if trimming is None:
            raise ModelError(f"no fast-range parameters at {corner}")
        setting = column.model_trim(trimming)
        for k in range(CELLS + 1):
            x = column.level(p, k, setting)
            rows.append((corner, "fast" if fast else "low_power", k, column.code(x), x - (2 * k + 0.5), setting))
    return rows


# DRIFT

def drift(run, untrimmed_pct):
    """Gain change from -40 to 125 C at fixed trim: the nominal part from the drift bench's transistor
    runs at each corner, and the mismatch part of each sample's untrimmed ratio error, which the trim
    holds fixed while gm/I moves it as 1/T (design review, C6)."""
    nominal = []
    for folder in sorted(glob.glob(os.path.join(run, "drift", "*"))):
        with open(os.path.join(folder, "run.log")) as handle:
            nominal.append(figures(handle.read(), ["gain_pct"])["gain_pct"])
    if not nominal:
        raise ModelError(f"no drift bench runs under {run}/drift")
    if len(untrimmed_pct) < 2:
        raise ModelError("fewer than two untrimmed samples")
    centre = statistics.mean(untrimmed_pct)
    mismatch = [error - centre for error in untrimmed_pct]
    residual = [column.mismatch_at(error, 125.0) - column.mismatch_at(error, -40.0) for error in mismatch]
    worst = max((abs(n + r), n + r) for n in nominal for r in residual)[1]
    return min(nominal), max(nominal), min(residual), max(residual), worst


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/cim_column/spec",
                        help="spec folder of a signoff run of signoff/cim_column.toml")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)
    try:
        sets = parameter_sets(arguments.run)
        gains = sample_figures(arguments.run, "gain", "err_pct")
        comparators = sample_figures(arguments.run, "strongarm", "offset_mv")
        gain_sigma = sigma(gains[True] + gains[False], "gain.err_pct")
        comparator_sigma = sigma(comparators[True] + comparators[False], "strongarm.offset_mv")
        errors = code_errors(sets, gain_sigma, comparator_sigma, arguments.draws)
        rows = transfer(sets)
        low, high, least, most, together = drift(arguments.run, gains[True])
    except (ModelError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    with open(os.path.join(arguments.out, "transfer.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "products", "code", "inl_count"])
        for corner, name, k, code, error, _ in rows:
            writer.writerow([corner, name, k, code, f"{error:.4f}"])

    lines = [f"Model records from {arguments.run}, {arguments.draws} draws a corner and range, seed {SEED}.",
             f"Ratio sigma {gain_sigma:.3f} % (gain bench samples), comparator sigma {comparator_sigma:.3f} mV "
             "(strongarm bench samples), noise per corner from the conv bench (.noise estimate).", "",
             "| Corner | Range | Parts with every code within 1 | Worst code error | Parts exact |",
             "|---|---|---|---|---|"]
    for (corner, fast), worst in sorted(errors.items()):
        within = sum(1 for value in worst if value <= 1)
        exact = sum(1 for value in worst if value == 0)
        lines.append(f"| {corner} | {'fast' if fast else 'low power'} | {within} of {len(worst)} | "
                     f"{max(worst)} | {exact} |")
    lines += ["", "| Corner | Range | Trim | INL over 17 sums (count) | Codes not 2k |", "|---|---|---|---|---|"]
    for corner, name in sorted({(row[0], row[1]) for row in rows}):
        mine = [row for row in rows if row[0] == corner and row[1] == name]
        wrong = [row[2] for row in mine if row[3] != 2 * row[2]]
        worst = max(abs(row[4]) for row in mine)
        lines.append(f"| {corner} | {name.replace('_', ' ')} | {mine[0][5]} | {worst:.3f} | "
                     f"{', '.join(map(str, wrong)) or 'none'} |")
    lines += ["", f"Gain drift from -40 to 125 C at fixed trim: {low:+.2f} to {high:+.2f} % on the nominal devices "
              f"(drift bench, every corner and range), {least:+.2f} to {most:+.2f} % more from the mismatch "
              f"of the {len(gains[True])} samples (fast range), {together:+.2f} % at worst together."]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(arguments.out, "records.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
