# ==============================================================================
# test_sweeps.py   saturation marks and checkpoints of the HD2 sweeps
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from gurna.sweeps import (AMPLITUDES, FREQUENCIES, FULL, SweepError, bench_parameters, checkpoints,
                          document, least_margin, past_mark, saturation_mark, scaled_levels, verdict)

CASES = Path(__file__).resolve().parent / "cases"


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


def test_bench_parameters(tmp_path):
    # a model bench log at tt carries every parameter but the second-order ones
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(CASES / "model_command_tt.log", folder / "command.log")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    parameters, header, cells = bench_parameters("tt", tmp_path)
    assert parameters["gm_high"] == pytest.approx(7.44366e-4)
    assert parameters["ghold"] == pytest.approx(236.707)
    assert header == folder / "header.spice" and cells == folder / "cells.spice"
    text = (CASES / "model_command_tt.log").read_text()
    (folder / "command.log").write_text(text.replace("ghold", "gh0ld"))
    with pytest.raises(SweepError, match="ghold"):
        bench_parameters("tt", tmp_path)
    (folder / "command.log").write_text(text)
    (folder / "cells.spice").unlink()
    with pytest.raises(SweepError, match="cells.spice"):
        bench_parameters("tt", tmp_path)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_verdict():
    assert verdict(2.99, False) == "within 3 dB"
    assert verdict(3.01, False) == "missed"
    assert verdict(12.0, True) == "past the mark"
    assert verdict(0.1, True) == "past the mark"


def result(k2_high, difference):
    grid = {(side, amplitude, frequency): -60.0 for side in FULL for amplitude in AMPLITUDES[side]
            for frequency in FREQUENCIES}
    terms = {"k2_high": k2_high, "k2_low": 0.035, "k2m_high": 0.30, "k2m_low": 0.17,
             "fm_high": 9.5e6, "fm_low": 4.9e6, "k2d_high": 0.0, "k2d_low": -0.2558,
             "cin2_high": 4.86e-13, "cin2_low": 3.26e-13}
    return {"terms": terms, "fit": {"fit_error_high_db": 3.6, "fit_error_low_db": 2.4},
            "margins": {side: [0.04, 0.02, 0.0, -0.02, -0.04] for side in FULL},
            "marks": {"high": 90.0, "low": 150.0}, "model": grid,
            "model_raw": {**grid, ("low", 175, 5e6): -47.0},
            "channel": {("high", 60, 5e6): -60.0 + difference, ("low", 175, 5e6): -50.0}}


def test_document():
    results = {"tt": result(-0.1228, 2.2), "fast_hot": result(0.0512, -7.0)}
    text = document(results, "abc1234", ["tt", "fast_hot"], "python3 -m gurna.sweeps --schematic",
                    schematic=True, minutes=41.6)
    assert ".. Generated by python3 -m gurna.sweeps --schematic at commit abc1234. Do not edit." in text
    prose = " ".join(text.split())
    assert "schematics of the core" in prose and "the schematic channel" in prose
    assert "This run took 42 minutes of wall time." in prose
    method = text.split("1. Method")[1].split("2. Saturation marks")[0]
    assert max(len(line) for line in method.splitlines()) <= 80
    assert "     - -0.1228\n" in text and "     - 0.0512\n" in text and "     - 9.5\n" in text
    assert "     - 486\n" in text and "     - -0.2558\n" in text
    rows = text.split("5. Transistor checkpoints")[1].split("   * - ")[2:]
    assert [row.strip().splitlines()[-1].strip() for row in rows] == [
        "- within 3 dB", "- past the mark", "- missed", "- past the mark"]
    assert "     - 7.0\n" in text.split("5. Transistor checkpoints")[1]
