"""Reads codes, conversion time and supply current from a whole-column transient."""

import argparse
import math
import os
import sys


NEEDED = ["time", "v(clk)", "v(start)", "v(done)"] + [f"v(code{bit})" for bit in range(6)]


class ReadoutError(Exception):
    pass


# WAVEFORM FILE

def load(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ReadoutError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ReadoutError(f"{path}: first line is not a wrdata header")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ReadoutError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ReadoutError(f"{path}:{number}: not a number") from None
            for name, value in zip(header, values):
                if math.isnan(value):
                    raise ReadoutError(f"{path}:{number}: nan in {name}")
                columns[name].append(value)
    for name in needed:
        if name not in columns:
            raise ReadoutError(f"{path}: no column {name}")
    if len(columns["time"]) < 2:
        raise ReadoutError(f"{path}: fewer than two time points")
    return columns


# EDGES AND SAMPLES

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ReadoutError(f"sample at {at} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (at - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean(time, values, start, stop):
    """Time average of values from start to stop (trapezoids, ends interpolated)."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"averaging window {start} .. {stop} s lies outside the waveform")
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def stepped_edges(time, values, vdd):
    """Start times of the steps that cross a whole edge, from under a tenth of vdd to over nine tenths or back."""
    low, high = 0.1 * vdd, 0.9 * vdd
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < low and after > high or before > high and after < low:
            found.append(time[index - 1])
    return found


# CONVERSIONS

def conversions(columns, vdd, bits=6):
    """One (sampling edge, done edge, code) per conversion, in time order."""
    time = columns["time"]
    half = vdd / 2
    # A time step that crosses a whole clock edge leaves every flip-flop's sample at that edge to a single
    # implicit step, and ngspice has been seen to take such steps where it set no breakpoint at the edge's end.
    stepped = stepped_edges(time, columns["v(clk)"], vdd)
    if stepped:
        raise ReadoutError(f"{len(stepped)} clock edges crossed in one time step, the first at {stepped[0]} s")
    clock_rises = crossings(time, columns["v(clk)"], half, True)
    start_rises = crossings(time, columns["v(start)"], half, True)
    done_rises = crossings(time, columns["v(done)"], half, True)
    done_falls = crossings(time, columns["v(done)"], half, False)

    edges = []
    for start in start_rises:
        later = [edge for edge in clock_rises if edge > start]
        if not later:
            raise ReadoutError(f"no clock edge samples the start pulse at {start} s")
        edges.append(later[0])

    results = []
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else time[-1]
        done = [rise for rise in done_rises if edge < rise <= following]
        if len(done) != 1:
            raise ReadoutError(f"{len(done)} done pulses follow the start sampled at {edge} s")
        fall = [t for t in done_falls if t > done[0]]
        if not fall:
            raise ReadoutError(f"done rising at {done[0]} s never falls")
        middle = (done[0] + fall[0]) / 2
        code = 0
        for bit in range(bits):
            if sample(time, columns[f"v(code{bit})"], middle) > half:
                code |= 1 << bit
        results.append((edge, done[0], code))
    return results


def report(columns, vdd, expected, supply):
    found = conversions(columns, vdd)
    if len(found) != len(expected):
        raise ReadoutError(f"{len(found)} conversions, expected {len(expected)}")
    lines = []
    for (edge, done, code), want in zip(found, expected):
        lines.append(f"code_err = {abs(code - want)}")
        lines.append(f"code_{want} = {code}")
    if supply is not None:
        full = max(range(len(expected)), key=lambda index: expected[index])
        edge, done, _ = found[full]
        lines.append(f"tconv_us = {(done - edge) * 1e6:.4f}")
        current = [-value for value in columns[supply]]
        lines.append(f"idd_ua = {mean(columns['time'], current, edge, done) * 1e6:.3f}")
    return lines


def worst_error(lines):
    errors = [int(line.split(" = ")[1]) for line in lines if line.startswith("code_err = ")]
    if not errors:
        raise ReadoutError("no code error to judge")
    return max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--expect", required=True, help="expected codes, comma separated, in time order")
    parser.add_argument("--supply", help="column of the supply source current, for tconv_us and idd_ua")
    parser.add_argument("--max-error", type=int,
                        help="exit 2 after the figures when a code is off by more than this many counts")
    arguments = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.data)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        expected = [int(code) for code in arguments.expect.split(",")]
        needed = list(NEEDED)
        if arguments.supply:
            needed.append(arguments.supply)
        columns = load(path, needed)
        lines = report(columns, vdd, expected, arguments.supply)
    except (ReadoutError, KeyError, ValueError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.max_error is not None:
        worst = worst_error(lines)
        if worst > arguments.max_error:
            print(f"readout: a code is {worst} counts off, more than {arguments.max_error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
