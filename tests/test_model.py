import dataclasses
import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import column, files  # noqa: E402
from model.column import ModelError, Parameters  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal(g=1.0, b=0.5, **changes):
    """A column whose conversion gain is g and offset b, with every other part neutral."""
    # 16 cells of g at trim 7 plus one keep-alive unit; the cancel takes that unit's charge back
    # exactly (12.5 clocks of 16/12.5), so b is the phase edges alone.
    full = [16 * g + 1.0] * column.TRIM_SETTINGS
    values = dict(corner="tt_27C_1v80", fast=True, temp_c=27.0, full=full, keep=1.0, cancel=16 / 12.5,
                  swing_low_pct=0.0, swing_top_pct=0.0, kappa=1.0, edges=b, count_v=0.02,
                  offset_mv=0.0, lag_mv=0.0, leak_pa=0.0, unit_ua=1.0, noise_count=0.0)
    values.update(changes)
    return Parameters(**values).check()


# CONVERSION

def test_unit_gain_and_half_count_offset_read_twice_the_products():
    p = ideal()
    assert column.gain(p, 7) == pytest.approx(1.0)
    assert column.offset(p, 7) == pytest.approx(0.5)
    assert [column.convert(p, k, 7) for k in range(17)] == [2 * k for k in range(17)]


def test_code_counts_strobes_above_zero():
    assert column.code(0.5) == 0
    assert column.code(1.01) == 1
    assert column.code(32.4) == 32
    assert column.code(40.0) == 35
    assert column.code(31.9, noise=0.2) == 32
    assert column.code(-3.0) == 0


@pytest.mark.parametrize("g, expected", [(1.02, 33), (0.98, 31)])
def test_gain_in_both_signs(g, expected):
    p = ideal(g=g)
    assert column.gain(p, 7) == pytest.approx(g)
    assert column.convert(p, 16, 7) == expected
    assert column.convert(p, 1, 7) == 2


@pytest.mark.parametrize("b, zero, one", [(-0.3, 0, 1), (1.2, 1, 3)])
def test_offset_in_both_signs(b, zero, one):
    p = ideal(b=b)
    assert column.offset(p, 7) == pytest.approx(b)
    assert column.convert(p, 0, 7) == zero
    assert column.convert(p, 1, 7) == one


def test_comparator_lag_adds_and_offset_takes_away():
    lag = ideal(b=0.9, lag_mv=4.0)
    assert column.offset(lag, 7) == pytest.approx(1.1)
    assert column.convert(lag, 0, 7) == 1
    offset = ideal(b=0.9, offset_mv=4.0)
    assert column.offset(offset, 7) == pytest.approx(0.7)
    assert column.convert(offset, 0, 7) == 0


def test_keep_alive_against_cancel():
    p = ideal(cancel=1.0, b=0.0)
    assert column.keep_offset(p, 7) == pytest.approx(2.0 - 12.5 / 8)


def test_leakage_into_vint_raises_the_offset():
    p = ideal(b=0.0, leak_pa=1000.0, unit_ua=0.25)
    # 1 nA for 16 + 32 clocks against a count of 8 units a clock
    assert column.offset(p, 7, 16) == pytest.approx(1e-9 * 48 / 2e-6)


def test_swing_averages_the_ramp():
    p = ideal(swing_low_pct=-1.0, swing_top_pct=0.0)
    assert column.swing(p, 0.70) == pytest.approx(0.99)
    assert 0.99 < column.swing(p, 1.0) < 1.0


def test_trim_reads_each_setting_through_its_legs():
    # the keep-alive goes through the same legs, so it is 1/17 of the full current at every setting
    full = [17 * (0.95 + 0.01 * setting) for setting in range(16)]
    p = ideal(full=full, keep=full[7] / 17, b=0.5)
    assert column.ratio(p, 7) == pytest.approx(1.02)
    assert column.ratio(p, 2) == pytest.approx(0.97)
    assert column.keep_alive(p, 2) == pytest.approx(0.97)


def test_out_of_range_inputs_fail():
    p = ideal()
    with pytest.raises(ModelError):
        column.convert(p, 17, 7)
    with pytest.raises(ModelError):
        column.convert(p, 3, 16)


# TRIM

def test_trim_keeps_the_lowest_setting_that_reads_full_scale():
    readings = [30, 31, 31, 32, 32, 33] + [33] * 10
    assert column.trim_search(lambda setting: readings[setting]) == 3


def test_trim_on_the_model():
    full = [17 * (0.95 + 0.01 * setting) for setting in range(16)]
    p = ideal(full=full, keep=full[7] / 17, cancel=16 * 1.02 / 12.5, b=0.5)
    # 32 g + 0.5 + 2 (g - 1.02) reads 31.78 at setting 3 (g = 0.98) and 32.12 at setting 4
    assert column.level(p, 16, 3) == pytest.approx(31.78)
    assert column.level(p, 16, 4) == pytest.approx(32.12)
    assert column.model_trim(p) == 4


def test_trim_with_no_setting_at_full_scale_fails():
    with pytest.raises(ModelError):
        column.trim_search(lambda setting: 31)


# LINEARITY

def test_inl_is_the_distance_from_the_middle_of_each_bin():
    assert column.inl(ideal(), 7) == pytest.approx(0.0)
    assert column.inl(ideal(b=0.2), 7) == pytest.approx(0.3)
    assert column.inl(ideal(g=1.01), 7) == pytest.approx(0.32)
    assert column.inl(ideal(g=0.99), 7) == pytest.approx(0.32)


# NOISE

def test_white_noise_over_a_window():
    window = 320e-9
    density = 1e-12
    frequency = [1e3 * 1.001 ** n for n in range(22000)]
    charge = column.window_charge_rms(frequency, [density] * len(frequency), window)
    # one-sided: the boxcar's squared response integrates to T / 2
    assert charge == pytest.approx(density * math.sqrt(window / 2), rel=0.02)


def test_noise_spectrum_with_a_bad_point_fails():
    with pytest.raises(ModelError):
        column.window_charge_rms([1e3, -1.0], [1e-12, 1e-12], 1e-6)
    with pytest.raises(ModelError):
        column.window_charge_rms([1e3], [1e-12], 1e-6)


# TEMPERATURE

def test_mismatch_residual_goes_as_one_over_temperature():
    assert column.mismatch_at(1.0, 27.0) == pytest.approx(1.0)
    assert column.mismatch_at(1.0, -40.0) == pytest.approx(300.15 / 233.15)
    assert column.mismatch_at(-1.0, 125.0) == pytest.approx(-300.15 / 398.15)


# FILES

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.json"
    files.save(ideal(), path)
    assert files.load(path) == ideal()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        files.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ModelError):
        files.load(os.path.join(CASES, "model_params_garbled.json"))


@pytest.mark.parametrize("change", [
    {"kappa": "0.98"},
    {"full": [1.0] * 15},
    {"fast": 1},
    {"keep": -1.0},
    {"extra": 1.0},
])
def test_bad_parameters_fail(change):
    data = dataclasses.asdict(ideal())
    data.update(change)
    with pytest.raises(ModelError):
        files.from_dict(data)


def test_missing_parameter_fails():
    data = dataclasses.asdict(ideal())
    del data["edges"]
    with pytest.raises(ModelError):
        files.from_dict(json.loads(json.dumps(data)))


def test_figures_of_a_run():
    text = "keep = 1.002\nnoise\nfull_t7 = 17.1\nError: &keep: no such variable."
    with pytest.raises(ModelError):
        files.figures(text, ["keep"])
    assert files.figures("keep = 1.002\ncancel = 0.99\n", ["keep", "cancel"]) == {"keep": 1.002, "cancel": 0.99}
    with pytest.raises(ModelError):
        files.figures("keep = 1.002\n", ["keep", "cancel"])
    with pytest.raises(ModelError):
        files.figures("keep = 1.0\nkeep = 1.1\n", ["keep"])
    with pytest.raises(ModelError):
        files.figures("keep = nan\n", ["keep"])
    with pytest.raises(ModelError):
        files.figures("keep = 1.0x\n", ["keep"])


def test_measure_lines_with_their_time():
    text = "vint_max_v          =  1.327344e+00 at=  4.641602e-06\nvint_min_v = 6.59e-01 at= 7.36e-06\n"
    assert files.figures(text, ["vint_max_v", "vint_min_v"]) == {"vint_max_v": 1.327344, "vint_min_v": 0.659}
    with pytest.raises(ModelError):
        files.figures("vint_max_v = high at= 4e-06\n", ["vint_max_v"])


# RECORDS

def test_records_of_an_ideal_column_are_exact():
    from model import records
    sets = {("tt_27C_1v80", True): ideal(), ("ss_n40C_1v62", True): ideal(temp_c=-40.0)}
    errors = records.code_errors(sets, 0.0, 0.0, draws=20)
    assert all(value == 0 for worst in errors.values() for value in worst)
    rows = records.transfer(sets)
    assert [row[3] for row in rows if row[0] == "tt_27C_1v80"] == [2 * k for k in range(17)]
    assert max(abs(row[4]) for row in rows) == pytest.approx(0.0)


def test_records_see_a_low_gain_part():
    from model import records
    sets = {("tt_27C_1v80", True): ideal(g=0.97)}
    # no trim setting of this column reaches full scale, so the draw cannot be trimmed
    with pytest.raises(ModelError):
        records.code_errors(sets, 0.0, 0.0, draws=1)


def test_records_without_samples_fail(tmp_path):
    from model import records
    with pytest.raises(ModelError):
        records.sigma(records.sample_figures(str(tmp_path), "gain", "err_pct")[True], "gain.err_pct")
    with pytest.raises(ModelError):
        records.parameter_sets(str(tmp_path))


def test_drift_adds_the_mismatch_that_the_trim_holds(tmp_path):
    from model import records
    folder = tmp_path / "drift" / "tt_27C_1v80_fast_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_pct = 0.2\n")
    low, high, least, most, together = records.drift(str(tmp_path), [4.0, -2.0])
    # mismatch of +3 and -3 % about the mean, scaled by 300.15/398.15 - 300.15/233.15 = -0.53351
    assert (low, high) == (0.2, 0.2)
    assert least == pytest.approx(-1.60054, abs=1e-4)
    assert most == pytest.approx(1.60054, abs=1e-4)
    assert together == pytest.approx(1.80054, abs=1e-4)
    with pytest.raises(ModelError):
        records.drift(str(tmp_path / "absent"), [4.0, -2.0])
    (folder / "run.log").write_text("gain_pct = bad\n")
    with pytest.raises(ModelError):
        records.drift(str(tmp_path), [4.0, -2.0])
