"""Settling time of bias nodes after a supply ramp."""

import argparse
import os
import sys

from readout import ReadoutError, crossings, load


def settle_time(time, values, tolerance):
    """Last time at which values lie farther than tolerance from their final value."""
    final = values[-1]
    outside = [t for t, v in zip(time, values) if abs(v - final) > tolerance]
    if not outside:
        return time[0]
    if outside[-1] > time[0] + 0.9 * (time[-1] - time[0]):
        raise ReadoutError("the waveform is not settled over the last tenth of the run")
    return outside[-1]


def report(columns, supply, nodes, tolerance, level):
    """settle_us from the supply's crossing of level to the last node settled, and each node's own."""
    time = columns["time"]
    ramp = crossings(time, columns[supply], level, True)
    if not ramp:
        raise ReadoutError(f"{supply} never reaches {level} V")
    lines = []
    worst = None
    for node in nodes:
        settled = settle_time(time, columns[node], tolerance)
        delay = max(0.0, settled - ramp[0])
        label = node[2:-1] if node.startswith("v(") and node.endswith(")") else node
        lines.append(f"settle_{label.replace('.', '_')}_us = {delay * 1e6:.4f}")
        worst = delay if worst is None else max(worst, delay)
    lines.append(f"settle_us = {worst * 1e6:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--supply", required=True, help="column of the supply node")
    parser.add_argument("--nodes", required=True, help="columns that must settle, comma separated")
    parser.add_argument("--tolerance", type=float, default=2e-3, help="volts")
    arguments = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.data)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        nodes = arguments.nodes.split(",")
        columns = load(path, ["time", arguments.supply] + nodes)
        lines = report(columns, arguments.supply, nodes, arguments.tolerance, 0.9 * vdd)
    except (ReadoutError, KeyError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
