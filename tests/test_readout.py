import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
EDGE = 0.2e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(times, high_windows):
    """Levels at the given times for a signal high inside each (rise, fall) window, with EDGE ramps."""
    values = []
    for t in times:
        level = 0.0
        for rise, fall in high_windows:
            if rise <= t < rise + EDGE:
                level = VDD * (t - rise) / EDGE
            elif rise + EDGE <= t < fall:
                level = VDD
            elif fall <= t < fall + EDGE:
                level = VDD * (1 - (t - fall) / EDGE)
        values.append(level)
    return values


def column_run(conversions, clocks, step=0.1e-9, busy_current=50e-6, idle_current=5e-6):
    """A made-up transient: each conversion is (first clock index, clocks to done, code)."""
    stop = clocks * PERIOD
    times = [index * step for index in range(int(stop / step) + 1)]
    clock = square(times, [(n * PERIOD, n * PERIOD + PERIOD / 2) for n in range(clocks)])
    starts, dones, bits = [], [], {bit: [] for bit in range(6)}
    busy = []
    for first, length, code in conversions:
        edge = first * PERIOD
        starts.append((edge - PERIOD / 2, edge + PERIOD / 2))
        done = edge + length * PERIOD + 0.3e-9
        dones.append((done, done + PERIOD))
        for bit in range(6):
            if code >> bit & 1:
                bits[bit].append((done, done + 3 * PERIOD))
        busy.append((edge, done))
    supply = []
    for t in times:
        inside = any(a <= t <= b for a, b in busy)
        supply.append(-(busy_current if inside else idle_current))
    columns = {"time": times, "v(clk)": clock, "v(start)": square(times, starts),
               "v(done)": square(times, dones), "i(vsup)": supply}
    for bit in range(6):
        columns[f"v(code{bit})"] = square(times, bits[bit])
    return columns


def figures(lines):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines]


def test_codes_time_and_current():
    run = column_run([(4, 56, 32), (70, 24, 2)], clocks=110)
    lines = readout.report(run, VDD, [32, 2], "i(vsup)")
    values = figures(lines)
    assert values[0] == ("code_err", 0) and values[2] == ("code_err", 0)
    assert ("code_32", 32) in values and ("code_2", 2) in values
    tconv = dict(values)["tconv_us"]
    assert tconv == pytest.approx(56 * PERIOD * 1e6 + 0.3e-3, abs=2e-4)
    assert dict(values)["idd_ua"] == pytest.approx(50.0, rel=0.01)


def test_code_error_counts_each_conversion():
    run = column_run([(4, 30, 15), (50, 56, 31)], clocks=120)
    lines = readout.report(run, VDD, [16, 32], None)
    assert [value for name, value in figures(lines) if name == "code_err"] == [1, 1]


def test_full_scale_is_found_in_either_order():
    first = readout.report(column_run([(4, 56, 32), (70, 30, 8)], clocks=110), VDD, [32, 8], "i(vsup)")
    second = readout.report(column_run([(4, 30, 8), (40, 56, 32)], clocks=110), VDD, [8, 32], "i(vsup)")
    assert dict(figures(first))["tconv_us"] == pytest.approx(1.1203, abs=2e-4)
    assert dict(figures(second))["tconv_us"] == pytest.approx(1.1203, abs=2e-4)


def test_start_is_sampled_on_the_rising_clock_edge():
    run = column_run([(4, 10, 4)], clocks=20)
    edge, done, code = readout.conversions(run, VDD)[0]
    assert edge == pytest.approx(4 * PERIOD + EDGE / 2, abs=1e-12)
    assert code == 4


def test_supply_current_sign():
    run = column_run([(4, 20, 5)], clocks=30, busy_current=-20e-6)
    assert dict(figures(readout.report(run, VDD, [5], "i(vsup)")))["idd_ua"] == pytest.approx(-20.0, rel=0.01)


def test_missing_done_fails():
    run = column_run([(4, 20, 5)], clocks=30)
    run["v(done)"] = [0.0] * len(run["time"])
    with pytest.raises(readout.ReadoutError):
        readout.report(run, VDD, [5], None)


def test_wrong_number_of_conversions_fails():
    run = column_run([(4, 20, 5)], clocks=30)
    with pytest.raises(readout.ReadoutError):
        readout.report(run, VDD, [5, 6], None)


def test_missing_file_fails():
    with pytest.raises(readout.ReadoutError):
        readout.load(os.path.join(CASES, "no_such_file.dat"), ["time"])


def test_garbled_file_fails():
    with pytest.raises(readout.ReadoutError):
        readout.load(os.path.join(CASES, "garbled_wrdata.dat"), ["time", "v(done)"])


def test_missing_column_fails():
    with pytest.raises(readout.ReadoutError):
        readout.load(os.path.join(CASES, "short_wrdata.dat"), ["time", "v(done)", "v(code0)"])


def test_command_line_fails_on_garbled_input(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert readout.main(["garbled_wrdata.dat", "--expect", "2"]) == 1
    assert "readout:" in capsys.readouterr().err


def write_run(path, run):
    names = ["time", "v(clk)", "v(start)", "v(done)"] + [f"v(code{bit})" for bit in range(6)] + ["i(vsup)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(run["time"])):
            handle.write(" ".join(f"{run[name][index]:.6e}" for name in names) + "\n")


def test_command_line_passes_a_code_one_count_off(monkeypatch, tmp_path, capsys):
    write_run(tmp_path / "run.dat", column_run([(4, 30, 15), (50, 24, 2)], clocks=90))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readout.main(["run.dat", "--expect", "16,2", "--max-error", "1"]) == 0
    assert "code_16 = 15" in capsys.readouterr().out


def test_command_line_fails_a_code_two_counts_off_in_either_order(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path / "low.dat", column_run([(4, 30, 14), (50, 24, 2)], clocks=90))
    assert readout.main(["low.dat", "--expect", "16,2", "--max-error", "1"]) == 2
    write_run(tmp_path / "high.dat", column_run([(4, 24, 2), (40, 30, 18)], clocks=90))
    assert readout.main(["high.dat", "--expect", "2,16", "--max-error", "1"]) == 2
    assert "2 counts off" in capsys.readouterr().err


def test_worst_error_needs_a_code_error():
    with pytest.raises(readout.ReadoutError):
        readout.worst_error(["tconv_us = 1.1"])


def stepped_over(run, edge_time, ahead=0.0):
    """The run with its time points inside one clock edge removed, so that one step crosses it."""
    keep = [index for index, t in enumerate(run["time"]) if not edge_time - ahead < t < edge_time + EDGE]
    return {name: [values[index] for index in keep] for name, values in run.items()}


def test_a_clock_edge_crossed_in_one_step_fails_rising_or_falling():
    run = column_run([(4, 10, 4)], clocks=20)
    assert readout.stepped_edges(run["time"], run["v(clk)"], VDD) == []
    rising = stepped_over(run, 7 * PERIOD)
    falling = stepped_over(run, 9 * PERIOD + PERIOD / 2)
    assert readout.stepped_edges(rising["time"], rising["v(clk)"], VDD) == [pytest.approx(7 * PERIOD)]
    assert readout.stepped_edges(falling["time"], falling["v(clk)"], VDD) == [pytest.approx(9.5 * PERIOD)]
    for bad in (rising, falling):
        with pytest.raises(readout.ReadoutError, match="1 clock edges crossed in one time step"):
            readout.conversions(bad, VDD)


def test_steps_shorter_than_the_edge_pass():
    # 0.15 ns steps on 0.2 ns edges: no step spans the 0.16 ns from a tenth to nine tenths of vdd.
    run = column_run([(4, 10, 4)], clocks=20, step=0.15e-9)
    assert readout.stepped_edges(run["time"], run["v(clk)"], VDD) == []
    assert readout.conversions(run, VDD)[0][2] == 4
