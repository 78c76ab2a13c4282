# ==============================================================================
# test_echo.py   sampled echo gain of a synthetic sampler
# ==============================================================================

import matplotlib.image as image
import numpy as np
import pytest

from gurna.echo import EchoError, gain_db, sample

F0       = 5e6
CLOCK    = 25e-9
EDGE     = 1e-9
FALL     = 13e-9
RISE     = 0.5e-9
SWITCH   = 3.3e-6

HIGH     = ((1.2e-6, 3.1e-6), (0.2e-6, 0.9e-6))
LOW      = ((4.2e-6, 6.1e-6), (3.4e-6, 3.9e-6))
WINDOWS  = ["--burst", "high=1.2e-6,3.1e-6", "--quiet", "high=0.2e-6,0.9e-6",
            "--burst", "low=4.2e-6,6.1e-6", "--quiet", "low=3.4e-6,3.9e-6"]


def record(first=(18.0, 1.0), second=(10.0, 1.0), delay=3e-9, seed=5):
    """Ideal sampler whose gain in dB and sign change at SWITCH."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(0.5e-9 * (0.5 + rng.random(14000)))

    # 40 MHz clock with 1 ns edges, crossing half its height at RISE and FALL
    phase = t % CLOCK
    clk = 1.8 * np.clip(np.minimum(phase, FALL + EDGE / 2 - phase) / EDGE, 0, 1)

    def pin(x):
        amplitude = np.where(x < SWITCH, 0.03, 0.05)
        on = ((x > 1.0e-6) & (x < 3.2e-6)) | ((x > 4.0e-6) & (x < 6.2e-6))
        return np.where(on, amplitude * np.sin(2 * np.pi * F0 * x), 0.0)

    def gain(x):
        return np.where(x < SWITCH, first[1] * 10 ** (first[0] / 20), second[1] * 10 ** (second[0] / 20))

    # track, then hold the value at the falling edge
    holding = (phase >= FALL) | (phase < RISE)
    moment = np.where(holding, np.floor((t - FALL) / CLOCK) * CLOCK + FALL, t)
    offset = np.where(moment < SWITCH, -0.03, 0.02)
    vheld = offset + gain(moment) * pin(moment - delay)
    return {"time": t, "vin": 0.9 + pin(t), "vheld": vheld, "clk": clk}


def gains(data, **options):
    sampled = sample(data["time"], data["vin"], data["vheld"], data["clk"], **options)
    return gain_db(*sampled, *HIGH), gain_db(*sampled, *LOW)


def test_sample_in_hold():
    t = np.arange(0, 1e-6, 0.1e-9)
    phase = t % CLOCK
    clk = 1.8 * np.clip(np.minimum(phase, FALL + EDGE / 2 - phase) / EDGE, 0, 1)
    holding = (phase >= FALL) | (phase < RISE)
    moment = np.floor((t - FALL) / CLOCK) * CLOCK + FALL

    # ramp input, held value only in hold and -1 V while tracking
    instants, pin, held = sample(t, 1e6 * t, np.where(holding, 1e6 * moment, -1.0), clk)
    assert len(instants) == 40
    assert np.allclose(instants, FALL + CLOCK * np.arange(40), rtol=0, atol=1e-15)
    assert np.allclose(pin, 1e6 * instants, rtol=0, atol=1e-9)
    assert np.allclose(held, 1e6 * instants, rtol=0, atol=1e-9)


@pytest.mark.parametrize("first, second", [(18.0, 10.0), (10.0, 18.0)])
def test_known_gain(first, second):
    high, low = gains(record((first, 1.0), (second, 1.0)))
    assert high == pytest.approx(first, abs=0.05)
    assert low == pytest.approx(second, abs=0.05)


def test_inverted_gain():
    high, low = gains(record((18.0, -1.0), (10.0, 1.0)))
    assert high == pytest.approx(18.0, abs=0.05)
    assert low == pytest.approx(10.0, abs=0.05)


def test_double_gain():
    single = gains(record((14.0, 1.0), (10.0, 1.0)))
    double = gains(record((14.0, 2.0), (10.0, 1.0)))
    assert double[0] - single[0] == pytest.approx(6.02, abs=0.01)
    assert double[1] == pytest.approx(single[1], abs=1e-9)


def test_short_window():
    data = record()
    sampled = sample(data["time"], data["vin"], data["vheld"], data["clk"])
    with pytest.raises(EchoError, match="burst window holds 4 sampling instants"):
        gain_db(*sampled, (1.2e-6, 1.3e-6), HIGH[1])
    with pytest.raises(EchoError, match="quiet window holds"):
        gain_db(*sampled, HIGH[0], (0.8e-6, 0.9e-6))


def test_no_clock_edges():
    data = record()
    with pytest.raises(EchoError, match="no falling clock edges"):
        sample(data["time"], data["vin"], data["vheld"], np.zeros_like(data["time"]))


def test_hold_delay_past_hold_phase():
    data = record()
    with pytest.raises(EchoError, match="not shorter than the hold phase"):
        gains(data, hold_delay=15e-9)


def test_quiet_after_burst():
    data = record()
    sampled = sample(data["time"], data["vin"], data["vheld"], data["clk"])
    with pytest.raises(EchoError, match="must end before the burst"):
        gain_db(*sampled, HIGH[0], LOW[1])


# ------------------------------------------------------------------------------
# Command lines
# ------------------------------------------------------------------------------

def test_command(tmp_path, wrdata, command):
    wrdata(tmp_path / "echo.txt", record((17.82, 1.0), (9.95, -1.0)))
    result = command("gurna.echo", "echo.txt", *WINDOWS, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["gain_high_db = 17.82", "gain_low_db = 9.95"]


def test_command_failures(tmp_path, wrdata, command):
    data = record()
    wrdata(tmp_path / "echo.txt", data)
    wrdata(tmp_path / "flat.txt", {**data, "clk": np.zeros_like(data["time"])})
    (tmp_path / "garbled.txt").write_text(" time vin vheld clk\n 0 0.9 0 0\n 1e-9 0.9 0\n")

    runs = {
        "missing file": ["absent.txt", *WINDOWS],
        "garbled row":  ["garbled.txt", *WINDOWS],
        "no edges":     ["flat.txt", *WINDOWS],
        "lone burst":   ["echo.txt", *WINDOWS, "--burst", "extra=1.2e-6,3.1e-6"],
        "lone quiet":   ["echo.txt", *WINDOWS, "--quiet", "extra=0.2e-6,0.9e-6"],
        "short window": ["echo.txt", "--burst", "high=1.2e-6,1.3e-6", "--quiet", "high=0.2e-6,0.9e-6"],
        "bad window":   ["echo.txt", "--burst", "high=1.2e-6", "--quiet", "high=0.2e-6,0.9e-6"],
    }
    for case, arguments in runs.items():
        result = command("gurna.echo", *arguments, "--dir", tmp_path)
        assert result.returncode != 0, case
        assert result.stdout == "", case
        assert result.stderr.strip(), case


def test_plot(tmp_path, wrdata, command):
    wrdata(tmp_path / "echo.txt", record())
    out = tmp_path / "build" / "echo.png"
    result = command("gurna.plot", tmp_path / "echo.txt", "--out", out, *WINDOWS)
    assert result.returncode == 0, result.stderr
    assert image.imread(out).shape[:2] == (400, 800)

    broken = command("gurna.plot", tmp_path / "absent.txt", "--out", tmp_path / "none.png", *WINDOWS)
    assert broken.returncode != 0
    assert not (tmp_path / "none.png").exists()
