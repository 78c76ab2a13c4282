# ==============================================================================
# test_model.py   fits and deck handling of the model bench
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gurna.model import (ModelError, deck, errors, figures, fit_admittance, fit_noise,
                         fit_transconductance, fit_turn_on, logistic, model_card, second_harmonic,
                         table, transconductance, wire_load, with_model, PARAMETERS)

CASES = Path(__file__).resolve().parent / "cases"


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
            "xdut      vdd 0 in outp outn low_range ibias  gurna_lna\n.control\nac lin 1 5meg 5meg\n.endc\n.end\n")
    card = model_card({name: 1.0 for name in PARAMETERS})
    result = with_model(text, card, "gurna_lna.osdi")
    assert "gurna_lna.spice" not in result
    assert "ndut      vdd 0 in outp outn low_range ibias  gurna_model" in result
    assert "pre_osdi" in result.split(".control\n", 1)[1].splitlines()[0]
    with pytest.raises(ModelError, match="xdut"):
        with_model(text.replace("xdut", "xchannel"), card, "gurna_lna.osdi")


def test_model_card_missing():
    with pytest.raises(ModelError, match="gm_high"):
        model_card({name: 1.0 for name in PARAMETERS if name != "gm_high"})


def test_wire_load(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("cw_outp        outp        vss  20f\ncw_outn        outn        vss  22f\n")
    assert wire_load(netlist) == pytest.approx({"outp": 20e-15, "outn": 22e-15})
    netlist.write_text("cw_outp        outp        vss  20f\n")
    with pytest.raises(ModelError, match="outn"):
        wire_load(netlist)


def test_command_outside_signoff(command, tmp_path):
    result = command("gurna.model", "--dir", tmp_path, "--osdi", tmp_path / "missing.osdi")
    assert result.returncode != 0
    assert "model:" in result.stderr
