# ==============================================================================
# test_model.py   fits and deck handling of the model bench
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gurna import model
from gurna.model import (ModelError, blank_turn, deck, errors, figures, fit_admittance, fit_noise,
                         fit_second_order, fit_transconductance, fit_turn_on, hold_conductance, lagged, logistic,
                         model_card, pin_second_order, second_harmonic, table, tone_deck, tone_windows,
                         transconductance, wire_load, with_model, FULL_PEAK, LOADED_RANGE, MODEL_INSTANCE,
                         PARAMETERS, SECOND_ORDER)

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Fits on known answers
# ------------------------------------------------------------------------------

def test_noise_white_and_flicker():
    frequency = np.logspace(5, 8, 61)
    white, flicker = 8.5e-17, 9e-11
    density = np.sqrt(white + flicker / frequency)
    fitted = fit_noise(frequency, density)
    assert fitted[0] == pytest.approx(white, rel=0.01)
    assert fitted[1] == pytest.approx(flicker, rel=0.01)


def test_noise_white_only():
    frequency = np.logspace(5, 8, 61)
    white, flicker = fit_noise(frequency, np.full_like(frequency, 10e-9))
    assert white == pytest.approx(1e-16, rel=0.01)
    assert flicker < 1e-3 * white * 1e6


def test_noise_not_positive():
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(ModelError, match="not positive"):
        fit_noise(frequency, np.zeros_like(frequency))


def test_transconductance_form():
    frequency = np.logspace(2, 8.5, 66)
    values = transconductance(frequency, 0.75e-3, 16e3, 300e6)
    gm, fc, fp = fit_transconductance(frequency, values)
    assert gm == pytest.approx(0.75e-3, rel=0.01)
    assert fc == pytest.approx(16e3, rel=0.02)
    assert fp == pytest.approx(300e6, rel=0.02)


def test_transconductance_sign():
    frequency = np.logspace(2, 8.5, 66)
    gm, _, _ = fit_transconductance(frequency, transconductance(frequency, -0.6e-3, 20e3, 200e6))
    assert gm == pytest.approx(-0.6e-3, rel=0.01)


def test_admittance_resistor_and_capacitor():
    frequency = np.logspace(5, 8.5, 36)
    values = 1 / 6.7e3 + 2j * np.pi * frequency * 0.15e-12
    conductance, capacitance = fit_admittance(frequency, values)
    assert 1 / conductance == pytest.approx(6.7e3, rel=0.005)
    assert capacitance == pytest.approx(0.15e-12, rel=0.005)


def test_admittance_from_block_run():
    # averaging resistors of the CMFB cell at tt, 2 x 3.07 kOhm per side
    record = table(CASES / "model_cmfb_output.txt", ("side_re", "side_im"))
    conductance, capacitance = fit_admittance(record["scale"], record["side_re"] + 1j * record["side_im"])
    assert 1 / conductance == pytest.approx(6700, rel=0.01)
    assert 0 < capacitance < 50e-15


def test_turn_on():
    level = np.linspace(0, 1.8, 361)
    conductance = logistic(level, 2 / 7.2e3, 2 / 1e9, 0.88, 0.004)
    on, off, centre, width = fit_turn_on(level, conductance)
    assert 2 / on == pytest.approx(7.2e3, rel=0.01)
    assert centre == pytest.approx(0.88, abs=0.005)
    assert width == pytest.approx(0.004, rel=0.2)


def test_turn_on_missing():
    level = np.linspace(0, 1.8, 361)
    with pytest.raises(ModelError, match="does not turn on"):
        fit_turn_on(level, np.full_like(level, 1e-9))


@pytest.mark.parametrize("k2", [0.35, -0.35])
def test_second_harmonic(k2):
    # y = a (x + k2 x2) for x = A cos: V1 = a A, V2 = a k2 A2 / 2, so V2 / (V1 A) = k2 / 2
    t = np.arange(0, 4e-6, 0.2e-9)
    signal = 0.03 * np.sin(2 * np.pi * 5e6 * t)
    output = -8.0 * (signal + k2 * signal ** 2)
    ratio = second_harmonic(t, 0.9 + signal, output)
    assert ratio.real == pytest.approx(k2 / 2, rel=0.01)
    assert abs(ratio.imag) < 1e-3 * abs(k2)


def test_second_harmonic_short_record():
    t = np.arange(0, 1e-6, 0.2e-9)
    signal = 0.03 * np.sin(2 * np.pi * 5e6 * t)
    with pytest.raises(ModelError, match="periods"):
        second_harmonic(t, signal, signal)


# ------------------------------------------------------------------------------
# Blank
# ------------------------------------------------------------------------------

def model_ratio(frequency, fc, hold):
    x = frequency / fc
    return (1 + 1j * x) / (1 + hold + 1j * x)


def test_hold_conductance():
    ratio = model_ratio(5e6, 16.8e3, np.array([0.0, 40.0, 240.0]))
    assert hold_conductance(5e6, 16.8e3, ratio) == pytest.approx([0.0, 40.0, 240.0], abs=1e-6)


@pytest.mark.parametrize("ratio", [0.0, float("nan")])
def test_hold_conductance_garbled(ratio):
    with pytest.raises(ModelError):
        hold_conductance(5e6, 16.8e3, np.array([1.0, ratio]))


def test_tone_windows():
    t = np.linspace(0, 1e-6, 2001)
    signal = 0.2 + 0.03 * np.cos(2 * np.pi * 5e6 * t + 0.7)
    times, (found,) = tone_windows(t, (signal,), 5e6)
    assert len(times) == 5
    assert times[0] == pytest.approx(100e-9)
    assert np.abs(found) == pytest.approx(np.full(5, 0.03), rel=1e-3)
    assert np.angle(found) == pytest.approx(np.full(5, 0.7), abs=1e-3)
    with pytest.raises(ModelError, match="fewer than 2 periods"):
        tone_windows(t[:300], (signal[:300],), 5e6)


def blank_record(hold, centre, width, rise=2e-6, stop=12e-6):
    t = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    level = np.where(t < rise, 0.0, 0.6 + 0.6 * (t - rise) / (stop - rise))
    gate = logistic(level, hold, 0.0, centre, width)
    pin = 0.9 + 0.01 * np.sin(2 * np.pi * 5e6 * t)
    current = 0.74e-3 * np.abs(model_ratio(5e6, 16.8e3, gate)) * (pin - 0.9)
    return t, pin, current, level


def test_blank_turn():
    t, pin, current, level = blank_record(240.0, 0.92, 0.03)
    levels, hold = blank_turn(t, pin, current, level, 5e6, 16.8e3, 2e-6)
    assert levels[0] == pytest.approx(0.606, abs=1e-3)
    ghold, off, centre, width = fit_turn_on(levels, hold)
    assert ghold == pytest.approx(240.0, rel=0.02)
    assert abs(off) < 1.0
    assert centre == pytest.approx(0.92, abs=0.005)
    assert width == pytest.approx(0.03, rel=0.1)


def test_blank_turn_early_rise():
    t, pin, current, level = blank_record(240.0, 0.92, 0.03, rise=0.3e-6)
    with pytest.raises(ModelError, match="two periods before"):
        blank_turn(t, pin, current, level, 5e6, 16.8e3, 0.3e-6)


# ------------------------------------------------------------------------------
# Second-order terms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cin2", [4.8e-13, -3.2e-13])
def test_pin_second_order(cin2):
    # charge cin v + cin2 v2, and its current by differentiation
    t = np.arange(0, 4e-6, 0.2e-9)
    swing = 0.03 * np.sin(2 * np.pi * 5e6 * t + 0.3)
    charge = 0.18e-12 * swing + cin2 * swing ** 2
    current = np.gradient(charge, t, edge_order=2)
    assert pin_second_order(t, 0.9 + swing, current) == pytest.approx(cin2, rel=0.01)


def test_pin_second_order_no_tone():
    t = np.arange(0, 4e-6, 0.2e-9)
    noise = np.random.default_rng(1).normal(0, 0.01, len(t))
    with pytest.raises(model.hd2.Hd2Error):
        pin_second_order(t, 0.9 + noise, noise * 1e-6)


def test_lagged():
    assert lagged(5e6, 0.1, 0.2, 5e6) == pytest.approx(0.2 - 0.1j)
    assert lagged(0.0, -0.12, 0.3, 9e6) == pytest.approx(0.18)
    assert abs(lagged(1e9, -0.12, 0.3, 9e6) - (-0.12)) < 0.003


def test_lagged_derivative():
    # the derivative part is j k2d f / fd: imaginary, positive for a positive
    # k2d, and k2d itself at fd
    assert model.DERIVATIVE == 10e6
    assert lagged(10e6, 0.0, 0.0, 5e6, 0.25) == pytest.approx(0.25j)
    assert lagged(5e6, 0.1, 0.0, 5e6, -0.4) == pytest.approx(0.1 - 0.2j)
    assert lagged(0.0, 0.1, 0.2, 5e6, 0.4) == pytest.approx(0.3)


def test_derivative_reference_follows_source():
    source = (ROOT / "model" / "gurna_lna.va").read_text()
    found = re.findall(r"^\s*localparam real fd\s*=\s*(\S+);", source, re.M)
    assert [float(value) for value in found] == [model.DERIVATIVE]


FIT_FREQUENCIES = np.array([1e6, 2e6, 4e6, 5e6, 10e6])


def synthetic(k2, k2m, fm, k2d=0.0, image_share=0.0):
    direct = 0.5 * np.exp(-1j * np.radians(np.linspace(1, 15, 5)))
    image = image_share * direct * np.exp(1j * 1.9)
    background = 1e-4 * np.exp(-1j * np.linspace(1.5, 2.5, 5))
    term = lagged(FIT_FREQUENCIES, k2, k2m, fm, k2d)
    return background + direct * term + image * np.conj(term), background, direct, image


# k2, k2m, k2d, fm; the last two are a low range's notch near 10 MHz, with
# the derivative part in both signs
@pytest.mark.parametrize("k2, k2m, k2d, fm", [(-0.12, 0.30, 0.0, 9.5e6), (0.035, 0.17, 0.0, 4.9e6),
                                              (0.05, -0.2, 0.0, 3e6), (-0.30, 0.52, 0.26, 13.9e6),
                                              (-0.30, 0.52, -0.26, 13.9e6)])
def test_fit_second_order(k2, k2m, k2d, fm):
    block, background, direct, image = synthetic(k2, k2m, fm, k2d)
    fitted = fit_second_order(FIT_FREQUENCIES, block, background, direct, image)
    assert fitted == pytest.approx((k2, k2m, k2d, fm), rel=1e-3, abs=1e-6)


def test_fit_second_order_image():
    # at 10 MHz the clocked samplers fold the second harmonic onto itself
    block, background, direct, image = synthetic(-0.12, 0.30, 9.5e6, 0.1, image_share=0.3)
    fitted = fit_second_order(FIT_FREQUENCIES, block, background, direct, image)
    assert fitted == pytest.approx((-0.12, 0.30, 0.1, 9.5e6), rel=1e-3)
    ignored = fit_second_order(FIT_FREQUENCIES, block, background, direct)
    assert ignored != pytest.approx((-0.12, 0.30, 0.1, 9.5e6), rel=0.05)


def test_fit_second_order_bad_input():
    block, background, direct, image = synthetic(-0.12, 0.30, 9.5e6)
    with pytest.raises(ModelError, match="two frequencies"):
        fit_second_order([5e6, 5e6], block[:2], background[:2], direct[:2], image[:2])
    with pytest.raises(ModelError, match="one block"):
        fit_second_order(FIT_FREQUENCIES, block[:4], background, direct, image)
    block[2] = np.nan
    with pytest.raises(ModelError, match="NaN"):
        fit_second_order(FIT_FREQUENCIES, block, background, direct, image)


@pytest.mark.parametrize("misses", [(1.0, 3.5), (3.5, 1.0)])
def test_core_second_order(monkeypatch, tmp_path, misses):
    # tone_run stands in for ngspice: the block follows a known term, and the
    # check runs miss the block by the given factors at 1 and 5 MHz
    terms = {"high": (-0.12, 0.30, 9.5e6, 0.0), "low": (-0.30, 0.52, 13.9e6, 0.26)}
    frequencies = (1e6, 5e6)
    fitted_frequencies = (1e6, 2e6, 5e6)
    scale = dict(zip(frequencies, (10 ** (misses[0] / 20), 10 ** (misses[1] / 20))))

    def fake_deck(side, frequency, header, vin_bias, netlist=None, parameters=None, osdi=None, clocked=True):
        return {"side": side, "parameters": parameters}

    def fake_run(folder, text, frequency, pin=False):
        kind, side = Path(folder).name.split("_")[:2]
        if pin:
            return 4.8e-13 if side == "high" else 3.3e-13
        unit = 0.5 * np.exp(-0.05j * frequency / 1e6)
        if kind == "block":
            return unit * lagged(frequency, *terms[side])
        parameters = text["parameters"]
        term = lagged(frequency, parameters[f"k2_{side}"], parameters[f"k2m_{side}"], parameters[f"fm_{side}"],
                      parameters[f"k2d_{side}"])
        return unit * term * (scale.get(frequency, 1.0) if kind == "check" else 1.0)

    monkeypatch.setattr(model, "tone_deck", fake_deck)
    monkeypatch.setattr(model, "tone_run", fake_run)
    parameters = dict({name: 1.0 for name in PARAMETERS}, vin_bias=0.9)
    fitted, found = model.core_second_order(tmp_path, "header", "cells", parameters,
                                            frequencies=fitted_frequencies)
    for side in ("high", "low"):
        assert (fitted[f"k2_{side}"], fitted[f"k2m_{side}"], fitted[f"fm_{side}"],
                fitted[f"k2d_{side}"]) == pytest.approx(terms[side], rel=1e-3, abs=1e-6)
    assert fitted["cin2_high"] == pytest.approx(4.8e-13)
    assert found["fit_error_high_db"] == pytest.approx(3.5, abs=1e-4)
    assert found["fit_error_low_db"] == pytest.approx(3.5, abs=1e-4)


# ------------------------------------------------------------------------------
# Readers and decks
# ------------------------------------------------------------------------------

def test_figures():
    found = figures("Circuit: x\ngain_high_db = 18.15\n avg_nv = 1.098e+01 \n", ("gain_high_db",))
    assert found == {"gain_high_db": 18.15, "avg_nv": 10.98}


def test_figures_missing():
    with pytest.raises(ModelError, match="gain_low_db"):
        figures("gain_high_db = 18.15\n", ("gain_high_db", "gain_low_db"))


@pytest.mark.parametrize("text", ["gain_high_db = 18.1x\n", "gain_high_db = nan\n"])
def test_figures_garbled(text):
    with pytest.raises(ModelError):
        figures(text, ("gain_high_db",))


def test_table_garbled(tmp_path):
    with pytest.raises(ModelError, match="NaN"):
        table(CASES / "model_garbled.txt", ("side_re", "side_im"))
    lines = (CASES / "model_cmfb_output.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:4] + [lines[4][:30]]) + "\n")
    with pytest.raises(ModelError, match="rows do not hold"):
        table(tmp_path / "cut.txt", ("side_re", "side_im"))
    (tmp_path / "word.txt").write_text("\n".join(lines[:4] + [lines[4].replace("e", "x", 1)]) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        table(tmp_path / "word.txt", ("side_re", "side_im"))


def test_table_missing(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        table(tmp_path / "core_gm.txt", ("gm_re", "gm_im"))


def test_table_wrong_vectors():
    with pytest.raises(ModelError, match="expected"):
        table(CASES / "model_cmfb_output.txt", ("gm_re", "gm_im"))


def test_errors_absolute():
    found = {"model_gain_high_db": 18.0, "channel_gain_high_db": 18.3,
             "model_gain_low_db": 10.4, "channel_gain_low_db": 10.0,
             "model_avg_nv": 10.0, "channel_avg_nv": 11.0}
    result = errors(found)
    assert result["gain_error_high_db"] == pytest.approx(0.3)
    assert result["gain_error_low_db"] == pytest.approx(0.4)
    assert result["noise_error_db"] == pytest.approx(20 * math.log10(1.1), rel=1e-6)


def test_deck_placeholder(tmp_path):
    (tmp_path / "bench.sp").write_text("* title\n.param common=@common@\n.end\n")
    assert ".param common=0.666" in deck(Path("bench.sp"), values={"common": 0.666}, root=tmp_path)
    with pytest.raises(ModelError, match="common"):
        deck(Path("bench.sp"), root=tmp_path)


def test_with_model():
    text = ("* GURNA ac testbench\n.include spice/gurna_lna.spice\n.include benches/parts.spice\n"
            "xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna\n.control\nac lin 1 5meg 5meg\n.endc\n"
            ".end\n")
    card = model_card({name: 1.0 for name in PARAMETERS})
    result = with_model(text, card, "gurna_lna.osdi")
    assert "gurna_lna.spice" not in result
    assert "ndut      vdd 0 in outp outn low_range blank ibias  gurna_model" in result
    assert "pre_osdi" in result.split(".control\n", 1)[1].splitlines()[0]
    with pytest.raises(ModelError, match="xdut"):
        with_model(text.replace("xdut", "xchannel"), card, "gurna_lna.osdi")


def test_model_ports_follow_channel():
    # the model's port order, its instance line and the channel's top cell agree
    channel = (ROOT / "spice" / "gurna_lna.spice").read_text()
    ports = re.search(r"^\.subckt gurna_lna (.*)$", channel, re.M)[1].split()
    source = (ROOT / "model" / "gurna_lna.va").read_text()
    module = re.search(r"^module gurna_lna\((.*)\);", source, re.M)[1].replace(",", " ").split()
    assert module == ports
    assert MODEL_INSTANCE.split()[1:-1] == ["vdd", "0"] + ports[2:]


def test_model_parameters_follow_source():
    source = (ROOT / "model" / "gurna_lna.va").read_text()
    declared = re.findall(r"^\s*parameter real (\w+)", source, re.M)
    assert sorted(declared) == sorted(PARAMETERS)
    assert set(SECOND_ORDER) <= set(PARAMETERS)


def test_tone_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    high = tone_deck("high", 5e6, header, 0.898, tmp_path / "cells.spice")
    low = tone_deck("low", 2e6, header, 0.898, tmp_path / "cells.spice", clocked=False)
    assert LOADED_RANGE not in high and LOADED_RANGE in low
    assert f"amplitude={FULL_PEAK['low']:.6g}" in low and "lowsel=1" in low and "clocked=0" in low
    assert "vpin=0.898" in high and "clocked=1" in high and "frequency=5e+06" in high
    # the last two periods before 2.2 us, where the hd2 bench reads the channel
    assert "tran 2e-10 2.2e-06 1.7e-06" in high and "tran 2e-10 2.2e-06 1.1e-06" in low
    card = dict({name: 1.0 for name in PARAMETERS}, vin_bias=0.898)
    trial = tone_deck("high", 5e6, header, 0.898, parameters=card, osdi=tmp_path / "gurna_lna.osdi")
    assert MODEL_INSTANCE in trial and "pre_osdi" in trial and "gurna_core" not in trial


def test_model_card_missing():
    with pytest.raises(ModelError, match="gm_high"):
        model_card({name: 1.0 for name in PARAMETERS if name != "gm_high"})


def test_wire_load(tmp_path):
    netlist = tmp_path / "routes.spice"
    netlist.write_text(".subckt gurna_lna_routes vdd vss outp outn vload_core\n"
                       "c0 vss outp 5f\nc1 outn vss 7f\nc2 outp outn 1.5f\nc3 vload_core outp 0.5f\n"
                       "c4 vdd vss 30f\n.ends gurna_lna_routes\n")
    assert wire_load(netlist) == pytest.approx({"outp": 8.5e-15, "outn": 10e-15})
    netlist.write_text("c0 vss outp 5f\n")
    with pytest.raises(ModelError, match="outn"):
        wire_load(netlist)
    netlist.write_text("c0 vss outp 5x\nc1 outn vss 7f\n")
    with pytest.raises(ModelError, match="5x"):
        wire_load(netlist)
    with pytest.raises(ModelError, match="make layout"):
        wire_load(tmp_path / "missing.spice")


def test_command_outside_signoff(command, tmp_path):
    result = command("gurna.model", "--dir", tmp_path, "--osdi", tmp_path / "missing.osdi")
    assert result.returncode != 0
    assert "model:" in result.stderr
