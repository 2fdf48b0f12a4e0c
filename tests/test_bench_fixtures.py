import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_fixtures  # noqa: E402

TCLK = 20e-9
TEDGE = 0.2e-9


def times(tclk_on):
    values = {"tclk_on": tclk_on, "tclk": TCLK, "tedge": TEDGE, "vdd": 1.8}
    return [eval(time.strip("{}"), {}, values) for time, _ in bench_fixtures.clock_corners()]


def test_clock_corners_have_known_times_and_levels():
    corners = bench_fixtures.clock_corners()
    assert len(corners) == 4 * bench_fixtures.CLOCKS
    assert [level for _, level in corners[4:8]] == ["0", "{vdd}", "{vdd}", "0"]
    listed = times(0.0)
    assert listed[4:8] == pytest.approx([20e-9, 20.2e-9, 30e-9, 30.2e-9], abs=1e-15)
    assert times(360e-9)[0] == pytest.approx(360e-9)


def test_clock_corner_times_rise_strictly():
    listed = times(0.0)
    assert all(later > earlier for earlier, later in zip(listed, listed[1:]))


def test_committed_includes_match_their_generator():
    for name, lines in bench_fixtures.FILES.items():
        with open(bench_fixtures.BENCHES / name) as handle:
            assert handle.read() == bench_fixtures.NOTE + "\n".join(lines) + "\n", name
