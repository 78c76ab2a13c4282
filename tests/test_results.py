# ==============================================================================
# test_results.py   worst values and status of the results table
# ==============================================================================

import pytest

from gurna.results import ResultsError, drawn, markdown, modelled, rows, source, status, values, worst

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("samples", [[-52.0, -41.5, -60.0], [-60.0, -41.5, -52.0]])
def test_worst_of_an_upper_limit(samples):
    assert worst({"max": -40}, samples) == -41.5


@pytest.mark.parametrize("samples", [[71.0, 56.0], [56.0, 71.0]])
def test_worst_of_a_lower_limit(samples):
    assert worst({"min": 55}, samples) == 56.0


@pytest.mark.parametrize("samples", [[17.0, 19.5, 18.1], [19.5, 18.1, 17.0]])
def test_worst_of_a_window(samples):
    assert worst({"min": 16, "max": 20}, samples) == 19.5


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "hd2_high_mismatch,tt sample 1,-52,dBc,schematic\n"
                    "hd2_high_mismatch,tt sample 2,-41.5,dBc,schematic\n"
                    'offset_sigma,"tt, sigma of 30 samples",0.94,mV,schematic\n'
                    "gain_high,fast_hot,17.4,dB,schematic\n"
                    "hd2_low_mismatch_crossing,cold high_range=0 sample 2,-46.75,dBc,schematic\n")
    found = values(path)
    assert [value for value, _ in found["hd2_high_mismatch"]["tt"]] == [-52, -41.5]
    assert found["offset_sigma"]["tt"] == [(0.94, "schematic")]
    assert found["hd2_low_mismatch_crossing"]["cold"] == [(-46.75, "schematic")]
    table = markdown([{"name": "hd2_high_mismatch", "max": -40, "unit": "dBc"}], found, set())
    assert "| hd2_high_mismatch | ≤ -40 dBc | -41.5 |  |  |  | schematic | met |" in table


def test_status():
    found = {"tt": [(-38.3, "schematic"), (-45.0, "schematic")]}
    assert status({"name": "hd2", "max": -40}, found, set()) == "missed"
    assert status({"name": "hd2", "max": -40}, found, {"gurna:spec:hd2"}) == "pending"
    assert status({"name": "hd2", "max": -30}, found, set()) == "met"
    assert status({"name": "hd2", "max": -40, "stretch": True}, found, set()) == "stretch, missed"
    assert status({"name": "hd2", "max": -40}, {}, set()) == "not measured"


def test_garbled_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain_high,tt,eighteen,dB,schematic\n")
    with pytest.raises(ResultsError, match="line 2"):
        values(path)
    path.write_text(HEADER)
    with pytest.raises(ResultsError, match="no values"):
        values(path)
    with pytest.raises(ResultsError):
        values(tmp_path / "absent.csv")


def test_extracted_label(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain_high,tt,18.2,dB,configured\n")
    table = markdown([{"name": "gain_high", "min": 16, "max": 20, "unit": "dB"}], values(path), set(),
                     extracted=["gurna_core"])
    assert "| extracted | met |" in table


def test_rows_and_drawn_cells_through_includes(tmp_path):
    (tmp_path / "signoff" / "parts").mkdir(parents=True)
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "gain_high"\nmin = 16\n')
    (tmp_path / "signoff" / "parts" / "cells.toml").write_text(
        '[[cell]]\nname = "gurna_core"\nlayout = "a.gds"\n[[cell]]\nname = "gurna_bias"\n')
    configuration = tmp_path / "signoff" / "top.toml"
    configuration.write_text('include = ["signoff/limits.toml", "signoff/parts/cells.toml"]\n'
                             '[[spec]]\nname = "own"\nmax = 1\n')
    import os
    here = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert [spec["name"] for spec in rows("signoff/top.toml")] == ["gain_high", "own"]
        assert drawn("signoff/top.toml") == ["gurna_core"]
    finally:
        os.chdir(here)


# ------------------------------------------------------------------------------
# Model column
# ------------------------------------------------------------------------------

OTHERS = "model_gain_low_db = 10.1\nmodel_bw_high_mhz = 22.5\nmodel_bw_low_mhz = 57.1\nmodel_avg_nv = 10.6\n"


def model_run(folder, bench, corner, text):
    (folder / bench / corner).mkdir(parents=True)
    (folder / bench / corner / "command.log").write_text(text + (OTHERS if bench == "model" else ""))


@pytest.mark.parametrize("gains", [("18.19", "17.47"), ("17.47", "18.19")])
def test_model_column(tmp_path, gains):
    model_run(tmp_path, "model", "tt", f"gain_error_high_db = 0.04\nmodel_gain_high_db = {gains[0]}\n")
    model_run(tmp_path, "model", "fast_hot", f"model_gain_high_db = {gains[1]}\n")
    model = modelled(tmp_path)
    assert sorted(model["gain_high"]) == [17.47, 18.19]
    assert model["gain_low"] == [10.1, 10.1]
    assert "hd2_high" not in model
    found = {"gain_high": {"tt": [(18.15, "configured")]}, "model_gain_high": {"tt": [(0.04, "configured")]}}
    specs = [{"name": "gain_high", "figure": "ac.gain_high_db", "min": 16, "max": 20, "unit": "dB"},
             {"name": "model_gain_high", "figure": "model.gain_error_high_db", "max": 0.5, "unit": "dB"}]
    table = markdown(specs, found, set(), ["gurna_core"], model)
    assert "| gain_high | ≥ 16 and ≤ 20 dB | 18.15 |  |  |  | 17.47 to 18.19 | extracted | met |" in table
    assert "| 0.04 |  |  |  | 17.47 to 18.19 | model against extracted | met |" in table


def test_model_column_missing_runs(tmp_path):
    with pytest.raises(ResultsError, match="no model runs"):
        modelled(tmp_path)
    model_run(tmp_path, "model", "tt", "gain_error_high_db = 0.04\nmodel_gain_high_db = 18.19\n")
    (tmp_path / "modelhd2" / "tt").mkdir(parents=True)
    with pytest.raises(ResultsError, match="command.log"):
        modelled(tmp_path)


def test_source_of_model_rows():
    found = {"tt": [(1.45, "configured")]}
    assert source({"figure": "modelhd2.hd2_error_high_db"}, found, ["gurna_core"]) \
        == "model against extracted"
    assert source({"figure": "hd2.high_dbc"}, found, ["gurna_core"]) == "extracted"
    assert source({"figure": "hd2.high_dbc"}, found) == "configured"
    schematic = {"tt": [(1.45, "schematic")]}
    assert source({"figure": "hd2.high_dbc"}, schematic, ["gurna_core"]) == "schematic"
    assert source({"figure": "model.gain_error_high_db"}, {}) == "none"
