# ==============================================================================
# test_sweeps.py   saturation marks and checkpoints of the HD2 sweeps
# ==============================================================================

import pytest

from gurna.sweeps import (AMPLITUDES, FULL, SweepError, bench_parameters, checkpoints, least_margin,
                          past_mark, saturation_mark, scaled_levels)


# ------------------------------------------------------------------------------
# Saturation mark
# ------------------------------------------------------------------------------

def test_mark_interpolated():
    # 40 mV at 60 mVpp falling to -20 mV at 90 mVpp crosses zero at 80 mVpp
    assert saturation_mark([60, 75, 90], [0.04, 0.02, -0.02]) == pytest.approx(82.5)
    assert saturation_mark([60, 90], [0.04, -0.02]) == pytest.approx(80)


def test_mark_none_and_first():
    assert saturation_mark([60, 75, 90], [0.04, 0.03, 0.01]) is None
    assert saturation_mark([60, 75, 90], [-0.01, -0.02, -0.03]) == 60


def test_mark_bad_input():
    with pytest.raises(SweepError, match="rise"):
        saturation_mark([90, 60], [0.01, -0.01])
    with pytest.raises(SweepError, match="two amplitudes"):
        saturation_mark([60], [0.01])


@pytest.mark.parametrize("order", [(0.03, 0.01), (0.01, 0.03)])
def test_least_margin(order):
    figures = {"peak_margin_mk_low": order[0], "peak_margin_mf_low": order[1],
               "peak_margin_m1_low": 0.05, "peak_margin_m2_low": 0.06}
    assert least_margin(figures, "low") == pytest.approx(0.01)


def test_least_margin_missing():
    with pytest.raises(SweepError, match="peak_margin_m2_high"):
        least_margin({"peak_margin_mk_high": 0.1, "peak_margin_mf_high": 0.1, "peak_margin_m1_high": 0.1},
                     "high")


def test_scaled_levels(tmp_path):
    (tmp_path / "benches").mkdir()
    bench = tmp_path / "benches" / "levels.sp"
    bench.write_text("* t\nlet drive = 0.05 / mag(v(in))\nlet drive = 0.03 / mag(v(in))\n")
    text = scaled_levels(1.5, tmp_path)
    assert "0.075 / mag" in text and "0.045 / mag" in text
    bench.write_text("* t\nlet drive = 0.05 / mag(v(in))\n")
    with pytest.raises(SweepError, match="high"):
        scaled_levels(1.5, tmp_path)


# ------------------------------------------------------------------------------
# Checkpoints
# ------------------------------------------------------------------------------

def test_past_mark():
    assert past_mark("high", 70.0) == 75
    assert past_mark("low", 160.0) == 175
    assert past_mark("high", None) == AMPLITUDES["high"][-1]


def test_checkpoints_typical():
    chosen = checkpoints("tt", {"high": 70.0, "low": None})
    high = [point for point in chosen if point[0] == "high"]
    assert ("high", 75, 5e6) in high
    assert len(high) == 5 and len(chosen) == 10
    assert all(amplitude == FULL[side] for side, amplitude, frequency in chosen if frequency != 5e6)


def test_checkpoints_other_corner():
    chosen = checkpoints("slow_hot", {"high": 70.0, "low": 130.0})
    assert chosen == [("high", 75, 5e6), ("high", 60, 10e6), ("low", 150, 5e6), ("low", 100, 10e6)]


def test_bench_parameters_missing(tmp_path):
    with pytest.raises(SweepError, match="did not run"):
        bench_parameters("tt", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("gain_error_high_db = 0.04\n")
    with pytest.raises(SweepError, match="gm_high"):
        bench_parameters("tt", tmp_path)
