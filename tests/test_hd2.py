# ==============================================================================
# test_hd2.py   second harmonic of synthetic tones
# ==============================================================================

import re

import numpy as np
import pytest

from gurna.hd2 import Hd2Error, hd2_dbc

F0 = 5e6


def tone(second_dbc=-40.0, third_dbc=-30.0, periods=12, points=100, fundamental=0.2, seed=3):
    rng = np.random.default_rng(seed)
    steps = (0.5 + rng.random(int(periods * points * 1.05))) / (F0 * points)
    t = np.cumsum(steps)
    omega = 2 * np.pi * F0
    second = 0.0 if second_dbc is None else fundamental * 10 ** (second_dbc / 20)
    third = 0.0 if third_dbc is None else fundamental * 10 ** (third_dbc / 20)
    v = (0.9 + fundamental * np.cos(omega * t + 0.4)
         + second * np.cos(2 * omega * t + 1.3)
         + third * np.cos(3 * omega * t - 0.8))
    return t, v


@pytest.mark.parametrize("expected", [-40.0, -60.0])
def test_known_hd2(expected):
    t, v = tone(second_dbc=expected)
    assert hd2_dbc(t, v, F0, periods=10) == pytest.approx(expected, abs=0.05)


def test_double_second_harmonic():
    t, v = tone(second_dbc=-50.0)
    _, doubled = tone(second_dbc=-50.0 + 20 * np.log10(2))
    step = hd2_dbc(t, doubled, F0, 10) - hd2_dbc(t, v, F0, 10)
    assert step == pytest.approx(6.02, abs=0.01)


def test_third_harmonic_alone():
    t, v = tone(second_dbc=None, third_dbc=-20.0)
    assert hd2_dbc(t, v, F0, 10) < -80


def test_short_record():
    t, v = tone(periods=8)
    with pytest.raises(Hd2Error, match="fewer than the 10 requested"):
        hd2_dbc(t, v, F0, 10)


def test_sparse_points():
    t, v = tone(points=15)
    with pytest.raises(Hd2Error, match="at least 20"):
        hd2_dbc(t, v, F0, 10)


def test_no_fundamental():
    t, _ = tone()
    with pytest.raises(Hd2Error, match="no fundamental"):
        hd2_dbc(t, np.full_like(t, 0.9), F0, 10)


def test_sampler_kicks():
    t, v = tone(second_dbc=-50.0, points=400)
    clock_phase = (t * 8 * F0) % 1.0
    kicks = 0.3 * np.where(clock_phase < 0.5, np.sin(2 * np.pi * clock_phase) ** 2, 0.0)
    with pytest.raises(Hd2Error, match="not a tone"):
        hd2_dbc(t, v + kicks, F0, 10)
    assert hd2_dbc(t, v + kicks, F0, 10, count=40) == pytest.approx(-50.0, abs=0.1)


def test_too_few_harmonics():
    t, v = tone()
    with pytest.raises(Hd2Error, match="cannot hold the second"):
        hd2_dbc(t, v, F0, 10, count=1)


def test_wrong_f0():
    t, v = tone()
    with pytest.raises(Hd2Error, match="not a tone"):
        hd2_dbc(t, v, 6.1e6, 10)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command(tmp_path, wrdata, command):
    for name, expected in (("high", -52.31), ("low", -44.0)):
        t, v = tone(second_dbc=expected)
        wrdata(tmp_path / f"hd2_{name}.txt", {"time": t, "v(outp)-v(outn)": v, "v(outp)": v / 2})

    result = command("gurna.hd2", "--f0", "5e6", "--periods", "10",
                     "high=hd2_high.txt", "low=hd2_low.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["high_dbc = -52.31", "low_dbc = -44.00"]

    folder = command("gurna.hd2", "--f0", "5e6", "--dir", tmp_path, "low=hd2_low.txt", "high=hd2_high.txt")
    assert folder.stdout.splitlines() == ["low_dbc = -44.00", "high_dbc = -52.31"]

    absolute = command("gurna.hd2", "--f0", "5e6", f"high={tmp_path / 'hd2_high.txt'}")
    assert re.fullmatch(r"high_dbc = -52\.31\n", absolute.stdout)


def test_command_failures(tmp_path, wrdata, command):
    t, v = tone()
    wrdata(tmp_path / "good.txt", {"time": t, "vdiff": v})
    (tmp_path / "garbled.txt").write_text(" time vdiff\n 0 1\n 1e-9 x\n")
    wrdata(tmp_path / "short.txt", {"time": t[:200], "vdiff": v[:200]})

    for pair in ("missing=absent.txt", "garbled=garbled.txt", "short=short.txt", "good"):
        result = command("gurna.hd2", "--f0", "5e6", "good=good.txt", pair, signoff_dir=tmp_path)
        assert result.returncode != 0, pair
        assert result.stdout == ""
        assert result.stderr.strip()
