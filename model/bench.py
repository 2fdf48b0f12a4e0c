"""Command benches: the conversion with the model beside it, and the trim."""

import argparse
import sys

from benches import readout

from . import column
from .column import CELLS, FULL_SCALE, TRIM_SETTINGS, TYPICAL_TRIM, ModelError, Parameters
from .files import save
from .spice import Corner

PRODUCTS = (0, 8, 16)


# BLOCK PARAMETERS

def sweep(corner, fast, label):
    """Column currents at 16 cells for every trim, keep-alive and cancel, and the ratio at 0.70 and 1.37 V."""
    needed = [f"full_t{setting}" for setting in range(TRIM_SETTINGS)]
    needed += [f"{name}_l{point}" for name in ("keep", "cancel", "full") for point in range(3)]
    found = corner.run("ratio_sweep.sp", label, fast=fast, needed=needed)
    level = [(found[f"full_l{point}"] - found[f"keep_l{point}"]) / CELLS for point in range(3)]
    return {
        "full": [found[f"full_t{setting}"] for setting in range(TRIM_SETTINGS)],
        "keep": found["keep_l2"],
        "cancel": found["cancel_l2"],
        "swing_low_pct": 100 * (level[0] / level[2] - 1),
        "swing_top_pct": 100 * (level[1] / level[2] - 1),
    }


def integrator(corner, fast, label):
    needed = [f"{name}_k{k}" for name in ("b", "qcol", "qcan", "count_v") for k in (16, 1)]
    found = corner.run("model_integrator.sp", label, fast=fast, needed=needed)
    kappa = (found["b_k16"] - found["b_k1"]) / (found["qcol_k16"] - found["qcol_k1"])
    edges = [found[f"b_k{k}"] - kappa * found[f"qcol_k{k}"] + found[f"qcan_k{k}"] for k in (16, 1)]
    return kappa, sum(edges) / len(edges), found["count_v_k16"]


def noise(corner, fast, label, count_v):
    corner.run("column_noise.sp", label, fast=fast, needed=["noise_points"])
    path = corner.folder / "column_noise.dat"
    frequency, density = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["frequency"] or len(header) != 2:
            raise ModelError(f"{path}: unexpected header {header}")
        for line in handle:
            values = [float(value) for value in line.split()]
            if len(values) != 2:
                raise ModelError(f"{path}: bad line {line.strip()}")
            frequency.append(values[0])
            density.append(abs(values[1]))
    period = 20e-9 if fast else 80e-9
    unit = 1e-6 if fast else 0.25e-6
    charge = column.window_charge_rms(frequency, density, column.INTEGRATE_CLOCKS * period)
    return charge / (column.REFERENCE_STACKS * unit * period)


def parameters(corner, fast, tag, with_noise=True):
    """Every block figure of the model at one corner and range."""
    ratios = sweep(corner, fast, f"ratio_{tag}")
    kappa, edges, count_v = integrator(corner, fast, f"integrator_{tag}")
    comparator = corner.run("strongarm.sp", f"strongarm_{tag}", fast=fast,
                            params={"decisions": 0, "lag_search": 1}, needed=["offset_mv", "lag_mv"])
    leakage = corner.run("leakage.sp", f"leakage_{tag}", fast=fast, needed=["leak_pa_0v70", "leak_pa_1v00"])
    noise_count = noise(corner, fast, f"noise_{tag}", count_v) if with_noise else 0.0
    return Parameters(
        corner=corner.name, fast=fast, temp_c=corner.temp_c, **ratios,
        kappa=kappa, edges=edges, count_v=count_v,
        offset_mv=comparator["offset_mv"], lag_mv=comparator["lag_mv"],
        leak_pa=(leakage["leak_pa_0v70"] + leakage["leak_pa_1v00"]) / 2,
        unit_ua=1.0 if fast else 0.25, noise_count=noise_count,
    ).check()


def tag(fast):
    return "fast" if fast else "low_power"


# CONVERSION BENCH
# The conv deck's five conversions are read as the conversion bench reads them. Its sums 0, 16 and 8
# are the model's agreement points, so the model is compared with these transistor codes directly.

SUMS = (1, 16, 0, 15, 8)
SUPPLY = "i(vsup)"


def transistor_conversions(corner):
    """Figures of the conv deck's readout and its codes by number of products."""
    if corner.fast is None:
        raise ModelError("the conv bench needs a range (fast = 0 or 1)")
    found = corner.run("conv.sp", "conv", fast=corner.fast, needed=["vint_max_v", "vint_min_v"])
    expected = [2 * k for k in SUMS]
    columns = readout.load(str(corner.folder / "conv.dat"), readout.NEEDED + [SUPPLY])
    lines = readout.report(columns, corner.vdd, expected, SUPPLY)
    codes = {k: code for k, (_, _, code) in zip(SUMS, readout.conversions(columns, corner.vdd))}
    lines += [f"vint_max_v = {found['vint_max_v']:.4f}", f"vint_min_v = {found['vint_min_v']:.4f}"]
    return lines, codes


def trim_or_end(p):
    """The model's trim, or the end of the sweep nearest full scale where no setting reads 32.

    At that end 2k g + b lies at least half a count from the middle of code 32's bin, so the INL
    printed for it is a miss, not a crash, and the transistor figures of the run still stand.
    """
    try:
        return column.model_trim(p), True
    except ModelError:
        top = TRIM_SETTINGS - 1
        return (top if column.level(p, CELLS, top) <= FULL_SCALE else 0), False


def model_lines(corner, transistor_codes):
    here = parameters(corner, corner.fast, tag(corner.fast))
    save(here, corner.folder / f"params_{tag(corner.fast)}.json")
    trimming = here if corner.fast else parameters(corner, True, "fast", with_noise=False)
    setting, found = trim_or_end(trimming)
    if not found:
        print(f"conv: no trim setting reads {FULL_SCALE} on the model; INL at setting {setting}", file=sys.stderr)

    lines = []
    worst = 0
    for k in PRODUCTS:
        modelled = column.convert(here, k, TYPICAL_TRIM)
        worst = max(worst, abs(modelled - transistor_codes[k]))
        lines.append(f"model_code_k{k} = {modelled}")
    lines += [
        f"code_diff = {worst}",
        f"inl_count = {column.inl(here, setting):.4f}",
        f"trim = {setting}",
        f"trim_found = {int(found)}",
        f"g_t7 = {column.gain(here, TYPICAL_TRIM):.5f}",
        f"b_t7 = {column.offset(here, TYPICAL_TRIM):.4f}",
        f"kappa = {here.kappa:.5f}",
        f"noise_estimate_count = {here.noise_count:.4f}",
    ]
    lines += [f"ratio_t{s} = {column.ratio(here, s):.5f}" for s in range(TRIM_SETTINGS)]
    return lines


# TRIM BENCH

def trim_bench(corner):
    """Trim found on the model's fast-range blocks, and the ratio error at that setting in both ranges.

    Every block that the trim's all-ones conversion reads is simulated in this mismatch sample.
    """
    fast = parameters(corner, True, "fast", with_noise=False)
    setting = column.model_trim(fast)
    found = corner.run("ratio_setting.sp", "ratio_low_power", fast=False, params={"setting": setting},
                       needed=["column_k0", "column_k16", "full_setting"])
    keep = found["column_k0"] * found["full_setting"] / found["column_k16"]
    low_power = (found["full_setting"] - keep) / CELLS - 1
    return [f"trim = {setting}",
            f"err_pct_fast = {100 * (column.ratio(fast, setting) - 1):.4f}",
            f"err_pct_low_power = {100 * low_power:.4f}",
            f"model_level_32 = {column.level(fast, CELLS, setting):.4f}"]


def conv_bench(corner):
    lines, codes = transistor_conversions(corner)
    try:
        return lines + model_lines(corner, codes)
    except ModelError:
        # The transistor figures are printed for the log, but a block deck that fails voids the run.
        print("\n".join(lines))
        raise


BENCHES = {"conv": conv_bench, "trim": trim_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        lines = BENCHES[arguments.bench](Corner())
    except (ModelError, readout.ReadoutError, OSError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
