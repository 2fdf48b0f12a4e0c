"""Types out the bench includes that drive the column's sixteen rows."""

import pathlib

ROWS = 16
CLOCKS = 320   # more than the longest deck's 278 clocks (pattern, fast range)
BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
NOTE = "* Typed out by scripts/bench_fixtures.py; edit that script, not this file.\n"


def latch(prefix, weight):
    """Latch node settings of every cell, four cells a line."""
    # The core is simulated from its extraction, which is flat: xcell0/q is the net xcell0_q.
    high, low = ("{vdd}", "0") if weight else ("0", "{vdd}")
    lines = []
    for first in range(0, ROWS, 4):
        cells = range(first, first + 4)
        lines.append(" ".join(f"v({prefix}xcell{row}_q)={high} v({prefix}xcell{row}_qb)={low}" for row in cells))
    return lines


def wordlines():
    return [f"rwl{row} wl_source wl{row} 1k" for row in range(ROWS)]


def clock_corners():
    """Corners of the clock's piecewise-linear list, four a clock, each a time and a level."""
    corners = []
    for k in range(CLOCKS):
        start = f"tclk_on + {k} * tclk"
        corners += [(f"{{{start}}}", "0"), (f"{{{start} + tedge}}", "{vdd}"),
                    (f"{{{start} + tclk / 2}}", "{vdd}"), (f"{{{start} + tclk / 2 + tedge}}", "0")]
    return corners


def clock_pin():
    lines = [
        "* CLOCK PIN",
        f"* {CLOCKS} clocks of 0.2 ns edges, the first rising at tclk_on, which each deck sets, behind 200 Ohm. The",
        "* list names every corner: ngspice 45's periodic sources go wrong at their period boundaries, where",
        "* the time over the period rounds down. The pulse source then set no breakpoint at the end of its",
        "* rising edge, and the next step crossed the whole edge; a repeating list gave a spurious clock",
        "* pulse at its boundary (doc/design_notes.md, Clock edges crossed in one step). After the last",
        "* corner the clock stays low.",
    ]
    corners = [f"{time} {level}" for time, level in clock_corners()]
    lines.append("vclk clk_source 0 pwl(" + corners[0])
    for first in range(1, len(corners), 4):
        lines.append("+ " + " ".join(corners[first:first + 4]))
    lines[-1] += ")"
    lines.append("rclk clk_source clk 200")
    return lines


FILES = {
    "clock_pin.sp": clock_pin(),
    "latch_ones.sp": ["* LATCH STATES", "* All weights 1, held by the operating point that starts each short transient"]
    + [".ic " + line for line in latch("xcore.", 1)],
    "column_ones.sp": ["* LATCH STATES", "* All weights 1 from the start, so no write is simulated."]
    + [".ic " + line for line in latch("xdut.xcore.", 1)],
    "latch_zeros.sp": ["* LATCH STATES", "* Every weight starts at 0, so the write is what sets the pattern."]
    + [".ic " + line for line in latch("xdut.xcore.", 0)],
    "activations.sp": ["* ACTIVATIONS", "* The first nact activations are high, each behind 1 kOhm."]
    + [f"vact{row} act{row}_source 0 {{(nact > {row}) ? vdd : 0}}\nract{row} act{row}_source act{row} 1k" for row in range(ROWS)],
    "write_idle.sp": ["* WRITE PORT IDLE", "vwl wl_source 0 0"] + wordlines()
    + ["vwbl wbl_source 0 {vdd}", "rwbl wbl_source wbl 1k", "rwblb wbl_source wblb 1k"],
    "write_ones.sp": [
        "* WRITE OF ONES",
        "* Held on through the operating point, because an AC analysis can take no latch state from .ic.",
        "* The nodesets keep the solver away from a false solution in which all 16 cells fight the shared",
        "* 1 kOhm write lines and pull them down together.",
        "vwl wl_source 0 {vdd}",
    ] + wordlines()
    + ["vwbl wbl_source 0 {vdd}", "vwblb wblb_source 0 0", "rwbl wbl_source wbl 1k", "rwblb wblb_source wblb 1k"]
    + [".nodeset " + line for line in latch("xcore.", 1)],
}


def main():
    for name, lines in FILES.items():
        (BENCHES / name).write_text(NOTE + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
