# ==============================================================================
# test_levels.py   corner headers and figure parsing of the levels bench
# ==============================================================================

import pytest

from gurna.levels import LevelsError, corners, header, parse, table


def test_parse_figures():
    figures = parse("Circuit: levels\nvth_pfet = 1.031\n v_in = 8.98e-01 \nNote: done\n")
    assert figures == {"vth_pfet": 1.031, "v_in": 0.898}


def test_parse_garbled():
    with pytest.raises(LevelsError, match="not a number"):
        parse("v_in = 0.9\nv_out = nan-ish\n")


def test_parse_nothing():
    with pytest.raises(LevelsError, match="no figures"):
        parse("ngspice printed nothing useful\n")


def test_wrong_kit(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(LevelsError, match="nokit"):
        corners(limits)


def test_missing_models(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    with pytest.raises(LevelsError, match="no SKY130 models"):
        header(corner, tmp_path)


def test_header_corner(tmp_path):
    models = tmp_path / "libs.tech" / "combined"
    for part in ("sky130.lib.spice", "continuous/parameters_fet_ss.spice",
                 "continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/ss.spice",
                 "rescap/res_high__cap_high.spice"):
        (models / part).parent.mkdir(parents=True, exist_ok=True)
        (models / part).write_text("\n")
    corner = {"name": "slow_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}
    text = header(corner, tmp_path)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp 85" in text and ".param vdd=1.62" in text
    with pytest.raises(LevelsError, match="is missing"):
        header(dict(corner, process="ff"), tmp_path)


def test_table_columns():
    text = table({"tt": {"v_in": 0.9}, "slow_cold": {"v_in": 0.8}})
    assert text.splitlines()[0] == "| figure | tt | slow_cold |"
    assert text.splitlines()[2] == "| v_in | 0.9 | 0.8 |"
