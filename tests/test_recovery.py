# ==============================================================================
# test_recovery.py   recovery times of synthetic decays
# ==============================================================================

import numpy as np
import pytest

from gurna.recovery import NEVER, RecoveryError, blanked, measure, recovery_time

END   = 3e-6
TAU   = 8e-6
STEP  = 1e-3


def decay(level=0.02, step=STEP, sign=1, tau=TAU, stop=63e-6, points=20000):
    """Baseline at level, a burst to END, then an exponential tail of step volts."""
    t = np.linspace(0, stop, points)
    tail = sign * step * np.exp(-(t - END) / tau)
    burst = 0.4 * np.sin(2 * np.pi * 5e6 * t)
    v = level + np.where(t < 2e-6, 0.0, np.where(t < END, burst, tail))
    return {"time": t, "vout": v}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_tail(sign):
    step = 0.03
    level, times = measure(decay(step=step, sign=sign), (1e-6, 2e-6), END)
    assert level == pytest.approx(0.02, abs=1e-9)
    assert times["recover_5mv_us"] == pytest.approx(TAU * np.log(step / 5e-3), rel=2e-3)
    assert times["recover_1mv_us"] == pytest.approx(TAU * np.log(step / 1e-3), rel=2e-3)


def test_doubled_time_constant_doubles_time():
    _, short = measure(decay(step=0.03), (1e-6, 2e-6), END)
    _, long = measure(decay(step=0.03, tau=2 * TAU, stop=120e-6), (1e-6, 2e-6), END)
    assert long["recover_5mv_us"] / short["recover_5mv_us"] == pytest.approx(2, rel=5e-3)


def test_baseline_offset_is_removed():
    # A tail measured from zero instead of the baseline would read 0.
    _, times = measure(decay(level=-0.3, step=0.01), (1e-6, 2e-6), END)
    assert times["recover_1mv_us"] == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_last_exit_counts():
    t = np.linspace(0, 40e-6, 40001)
    v = np.where((t > 3e-6) & (t < 4e-6), 0.01, 0.0)
    v = np.where((t > 11e-6) & (t < 12e-6), -0.002, v)
    assert recovery_time(t, v, 0.0, END, 5e-3) == pytest.approx(1e-6, abs=2e-9)
    assert recovery_time(t, v, 0.0, END, 1e-3) == pytest.approx(9e-6, abs=2e-9)


def test_within_from_the_start():
    t = np.linspace(0, 10e-6, 1001)
    assert recovery_time(t, np.full_like(t, 1e-4), 0.0, END, 1e-3) == 0.0


def test_never_within_lies_past_the_record():
    data = decay(step=0.03, tau=100e-6)
    _, times = measure(data, (1e-6, 2e-6), END)
    assert times["recover_1mv_us"] == NEVER
    assert NEVER > data["time"][-1] - END


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_end_outside_record():
    data = decay()
    with pytest.raises(RecoveryError):
        measure(data, (1e-6, 2e-6), 70e-6)


def test_baseline_after_burst():
    with pytest.raises(RecoveryError):
        measure(decay(), (2.5e-6, 4e-6), END)


def test_empty_baseline_window():
    with pytest.raises(RecoveryError):
        measure(decay(points=200), (1.0e-6, 1.1e-6), END)


def test_missing_vector():
    data = decay()
    with pytest.raises(RecoveryError):
        measure({"time": data["time"], "vdiff": data["vout"]}, (1e-6, 2e-6), END)


def test_record_as_long_as_never():
    with pytest.raises(RecoveryError):
        measure(decay(stop=1100e-6, points=50000), (1e-6, 2e-6), END)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_microseconds(tmp_path, wrdata, command):
    wrdata(tmp_path / "recovery.txt", decay(step=0.03))
    result = command("gurna.recovery", "recovery.txt", "--baseline", "1e-6,2e-6", "--end", "3e-6",
                     signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["recover_5mv_us"]) == pytest.approx(TAU * 1e6 * np.log(6), rel=2e-3)
    assert float(figures["recover_1mv_us"]) == pytest.approx(TAU * 1e6 * np.log(30), rel=2e-3)


def test_command_fails_on_missing_file(tmp_path, command):
    result = command("gurna.recovery", "recovery.txt", "--baseline", "1e-6,2e-6", "--end", "3e-6",
                     signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_command_fails_on_garbled_file(tmp_path, command):
    (tmp_path / "recovery.txt").write_text(" time vout\n 0.0 0.1\n 1e-6 nonsense\n")
    result = command("gurna.recovery", "recovery.txt", "--baseline", "1e-6,2e-6", "--end", "3e-6",
                     signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Blanked recovery
# ------------------------------------------------------------------------------

FALL = 4.5e-6


def blanked_record(step=3e-3, tau=1e-6, pin_step=0.2e-3, level=0.01, stop=14.5e-6, points=29001):
    t = np.linspace(0, stop, points)
    vout = level + np.where(t < FALL, 0.0, step * np.exp(-(t - FALL) / tau))
    ring = pin_step * np.cos(2 * np.pi * 5e6 * (t - FALL))
    vin = 0.9 + np.where((t > 3e-6) & (t <= FALL), ring, 0.0)
    return {"time": t, "vout": vout, "vin": vin}


def toggle(pedestal=0.4e-3, level=-0.02, stop=6.2e-6, points=6201):
    t = np.linspace(0, stop, points)
    return {"time": t, "vout": level + np.where(t < FALL, 0.0, pedestal), "vin": 0.9 + 0 * t}


@pytest.mark.parametrize("sign", [1, -1])
def test_blanked_known_answers(sign):
    figures = blanked(blanked_record(step=sign * 3e-3, pin_step=sign * 0.2e-3), toggle(pedestal=sign * 0.4e-3),
                      (1e-6, 1.7e-6), FALL)
    assert figures["baseline_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["blank_us"] == pytest.approx(np.log(3), rel=2e-3)
    assert figures["pin_residual_mv"] == pytest.approx(sign * 0.2, rel=1e-3)
    assert figures["pedestal_mv"] == pytest.approx(sign * 0.4, rel=1e-6)


def test_blanked_longer_decay_takes_longer():
    short = blanked(blanked_record(tau=1e-6), toggle(), (1e-6, 1.7e-6), FALL)["blank_us"]
    long = blanked(blanked_record(tau=2e-6), toggle(), (1e-6, 1.7e-6), FALL)["blank_us"]
    assert long / short == pytest.approx(2, rel=5e-3)


def test_blanked_within_band_reads_zero():
    assert blanked(blanked_record(step=0.5e-3), toggle(), (1e-6, 1.7e-6), FALL)["blank_us"] == 0.0


def test_blanked_never_within_reads_never():
    figures = blanked(blanked_record(tau=1e-3), toggle(), (1e-6, 1.7e-6), FALL)
    assert figures["blank_us"] == NEVER * 1e6


def test_blanked_missing_vector_fails():
    record = blanked_record()
    del record["vin"]
    with pytest.raises(RecoveryError):
        blanked(record, toggle(), (1e-6, 1.7e-6), FALL)
    pedestal = toggle()
    del pedestal["vout"]
    with pytest.raises(RecoveryError):
        blanked(blanked_record(), pedestal, (1e-6, 1.7e-6), FALL)


def test_blanked_baseline_after_fall_fails():
    with pytest.raises(RecoveryError):
        blanked(blanked_record(), toggle(), (1e-6, 5e-6), FALL)


def test_blanked_short_pedestal_record_fails():
    with pytest.raises(RecoveryError):
        blanked(blanked_record(), toggle(stop=5e-6, points=5001), (1e-6, 1.7e-6), FALL)
