import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, column  # noqa: E402
from model.column import ModelError  # noqa: E402
from test_model import ideal  # noqa: E402
from test_readout import VDD, column_run, write_run  # noqa: E402

RIGHT = [2, 32, 0, 30, 16]


class FakeCorner:
    """A command run whose conv deck gives the codes asked for and whose ratio deck gives fixed currents."""

    def __init__(self, folder, fast, codes=RIGHT, ratio=None):
        self.folder = folder
        self.fast = fast
        self.vdd = VDD
        self.name = "tt_27C_1v80"
        self.temp_c = 27.0
        self.codes = codes
        self.ratio = ratio or {}
        self.decks = []

    def run(self, deck, label, fast=None, params=None, needed=()):
        self.decks.append((deck, fast, dict(params or {})))
        if deck == "conv.sp":
            first, slots = 4, []
            for code in self.codes:
                slots.append((first, code + 24, code))
                first += code + 28
            # Steps shorter than the clock's 0.2 ns edges, as the readout needs a point inside each edge.
            write_run(self.folder / "conv.dat", column_run(slots, clocks=first + 2, step=0.15e-9))
            return {"vint_max_v": 1.31, "vint_min_v": 0.681}
        if deck == "ratio_setting.sp":
            return dict(self.ratio)
        raise AssertionError(f"unexpected deck {deck}")


def values(lines, name):
    return [float(line.split(" = ")[1]) for line in lines if line.split(" = ")[0] == name]


@pytest.fixture
def ideal_blocks(monkeypatch):
    """Block decks replaced by an ideal column; records the range of each call."""
    calls = []

    def parameters(corner, fast, tag, with_noise=True):
        calls.append(fast)
        return ideal()

    monkeypatch.setattr(bench, "parameters", parameters)
    return calls


# CONVERSION BENCH

def test_transistor_codes_by_products(tmp_path):
    lines, codes = bench.transistor_conversions(FakeCorner(tmp_path, True))
    assert codes == {1: 2, 16: 32, 0: 0, 15: 30, 8: 16}
    assert values(lines, "code_err") == [0] * 5
    assert values(lines, "vint_min_v") == [0.681]
    assert values(lines, "tconv_us")[0] == pytest.approx((32 + 24) * 0.02, abs=0.002)


def test_conv_without_a_range_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.transistor_conversions(FakeCorner(tmp_path, None))


def test_model_against_transistors(tmp_path, ideal_blocks):
    lines = bench.conv_bench(FakeCorner(tmp_path, True))
    assert values(lines, "code_diff") == [0]
    assert values(lines, "model_code_k16") == [32]
    assert values(lines, "trim_found") == [1]
    assert (tmp_path / "params_fast.json").is_file()
    assert ideal_blocks == [True]


@pytest.mark.parametrize("codes", [[2, 31, 2, 30, 16], [2, 32, 1, 30, 14]])
def test_code_diff_is_the_worst_of_either_sum(tmp_path, ideal_blocks, codes):
    # 0, 8 and 16 products read 2, 16, 31 or 1, 14, 32: the worst is two counts either way
    lines = bench.conv_bench(FakeCorner(tmp_path, True, codes=codes))
    assert values(lines, "code_diff") == [2]


def test_low_power_run_trims_on_its_own_fast_blocks(tmp_path, ideal_blocks):
    bench.conv_bench(FakeCorner(tmp_path, False))
    assert ideal_blocks == [False, True]
    assert (tmp_path / "params_low_power.json").is_file()


def test_trim_without_a_setting_is_a_missed_inl_not_a_crash(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "parameters", lambda corner, fast, tag, with_noise=True: ideal(g=0.95))
    lines = bench.conv_bench(FakeCorner(tmp_path, True))
    assert values(lines, "trim_found") == [0]
    assert values(lines, "trim") == [15]
    assert values(lines, "inl_count")[0] > 0.5
    assert values(lines, "code_err") == [0] * 5


@pytest.mark.parametrize("g, end", [(0.95, 15), (1.2, 0)])
def test_trim_end_nearest_full_scale(g, end):
    setting, found = bench.trim_or_end(ideal(g=g))
    assert (setting, found) == (end, False)
    assert column.inl(ideal(g=g), setting) > 0.5


def test_missing_conv_data_fails(tmp_path, monkeypatch):
    corner = FakeCorner(tmp_path, True)
    monkeypatch.setattr(corner, "run", lambda *args, **kwargs: {"vint_max_v": 1.3, "vint_min_v": 0.7})
    with pytest.raises(bench.readout.ReadoutError):
        bench.transistor_conversions(corner)


def test_garbled_conv_data_fails(tmp_path, monkeypatch):
    corner = FakeCorner(tmp_path, True)
    original = corner.run

    def garble(*args, **kwargs):
        found = original(*args, **kwargs)
        path = tmp_path / "conv.dat"
        path.write_text(path.read_text().replace("e", "x", 40))
        return found

    monkeypatch.setattr(corner, "run", garble)
    with pytest.raises(bench.readout.ReadoutError):
        bench.transistor_conversions(corner)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["conv"]) == 1
    assert "run this under signoff" in capsys.readouterr().err


# TRIM BENCH

def test_trim_error_in_both_ranges(tmp_path, ideal_blocks):
    # the low-power ratio deck: keep-alive 1 of 17 at trim 7, and 17.32 units at the setting
    corner = FakeCorner(tmp_path, None, ratio={"column_k0": 1.0, "column_k16": 17.0, "full_setting": 17.32})
    lines = bench.trim_bench(corner)
    assert ideal_blocks == [True]
    setting = column.model_trim(ideal())
    assert values(lines, "trim") == [setting]
    assert values(lines, "err_pct_fast")[0] == pytest.approx(100 * (column.ratio(ideal(), setting) - 1), abs=1e-3)
    assert values(lines, "err_pct_low_power")[0] == pytest.approx(1.8824, abs=1e-3)
    assert corner.decks == [("ratio_setting.sp", False, {"setting": setting})]


def test_trim_with_no_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "parameters", lambda corner, fast, tag, with_noise=True: ideal(g=0.95))
    with pytest.raises(ModelError):
        bench.trim_bench(FakeCorner(tmp_path, None))
