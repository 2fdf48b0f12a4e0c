import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402
import settle  # noqa: E402

VDD = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp_run(taus, stop=20e-6, step=10e-9):
    """Supply ramps over 1 us; each node then approaches 0.5 V with its own time constant."""
    times = [index * step for index in range(int(stop / step) + 1)]
    columns = {"time": times, "v(vdd)": [VDD * min(1.0, t / 1e-6) for t in times]}
    for name, tau in taus.items():
        columns[name] = [0.5 * (1 - math.exp(-max(0.0, t - 1e-6) / tau)) for t in times]
    return columns


def expected_us(tau, stop=20e-6):
    """Settling to 2 mV of the value at the end of the run, measured from 0.9 us."""
    final_gap = 0.5 * math.exp(-(stop - 1e-6) / tau)
    return 0.1 + tau * 1e6 * math.log(0.5 / (2e-3 + final_gap))


def figures(lines):
    return dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines)


def test_single_exponential():
    # 0.5 V * exp(-t / tau) = 2 mV after tau * ln(250); supply at 90 % at 0.9 us
    run = ramp_run({"v(vb)": 1e-6})
    values = figures(settle.report(run, "v(vdd)", ["v(vb)"], 2e-3, 0.9 * VDD))
    assert values["settle_us"] == pytest.approx(expected_us(1e-6), abs=0.02)


def test_slowest_node_sets_the_figure_in_either_order():
    first = ramp_run({"v(vb)": 0.5e-6, "v(bl)": 2e-6})
    second = ramp_run({"v(bl)": 2e-6, "v(vb)": 0.5e-6})
    expected = expected_us(2e-6)
    assert figures(settle.report(first, "v(vdd)", ["v(vb)", "v(bl)"], 2e-3, 1.62))["settle_us"] == pytest.approx(expected, abs=0.02)
    assert figures(settle.report(second, "v(vdd)", ["v(bl)", "v(vb)"], 2e-3, 1.62))["settle_us"] == pytest.approx(expected, abs=0.02)


def test_node_that_never_settles_fails():
    run = ramp_run({"v(vb)": 1e-6})
    run["v(vb)"][-1] += 0.1
    with pytest.raises(readout.ReadoutError):
        settle.report(run, "v(vdd)", ["v(vb)"], 2e-3, 1.62)


def test_supply_that_never_ramps_fails():
    run = ramp_run({"v(vb)": 1e-6})
    run["v(vdd)"] = [0.0] * len(run["time"])
    with pytest.raises(readout.ReadoutError):
        settle.report(run, "v(vdd)", ["v(vb)"], 2e-3, 1.62)


def test_command_line_fails_on_garbled_input(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert settle.main(["garbled_wrdata.dat", "--supply", "v(done)", "--nodes", "v(done)"]) == 1
    assert settle.main(["no_such_file.dat", "--supply", "v(vdd)", "--nodes", "v(vb)"]) == 1
    assert "settle:" in capsys.readouterr().err
