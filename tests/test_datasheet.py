# ==============================================================================
# test_datasheet.py   electrical characteristics of the datasheet
# ==============================================================================

import pytest

from gurna.datasheet import (AGREEMENT, DatasheetError, agreement_table, area_table, areas, literal, characteristics, crossing_worst, fitted, model_table, parameters,
                             power, spread)

GAIN = {"name": "gain_high", "figure": "ac.gain_high_db", "min": 16, "max": 20, "unit": "dB",
        "about": "differential gain at 5 MHz, high range"}
HD2 = {"name": "hd2_high_mismatch", "figure": "hd2.high_dbc", "max": -40, "unit": "dBc", "about": "HD2"}
MODEL = {"name": "model_gain_high", "figure": "model.gain_error_high_db", "max": 0.5, "unit": "dB"}


def test_spread_over_corners():
    found = {"tt": [(18.15, "schematic")], "fast_hot": [(17.51, "schematic")], "slow_cold": [(18.3, "schematic")]}
    assert spread(GAIN, found) == (17.51, 18.15, 18.3)


@pytest.mark.parametrize("samples", [[-59.0, -45.0, -52.0], [-45.0, -52.0, -59.0]])
def test_spread_of_samples_takes_the_median_at_tt(samples):
    found = {"tt": [(value, "schematic") for value in samples], "fast_hot": [(-41.1, "schematic")]}
    assert spread(HD2, found) == (-59.0, -52.0, -41.1)


@pytest.mark.parametrize("order", [[-41.0, -44.0], [-44.0, -41.0]])
def test_crossing_worst_of_an_upper_limit(order):
    found = {"hd2_high_mismatch": {"a": [(order[0], "schematic")], "b": [(order[1], "schematic")]}}
    assert crossing_worst(HD2, found) == -41.0
    assert crossing_worst(GAIN, found) is None


def test_table_names_the_source_and_the_run():
    found = {"gain_high": {"tt": [(18.15, "configured")]}, "model_gain_high": {"tt": [(0.12, "configured")]}}
    crossed = {"gain_high": {"cold": [(16.58, "configured")], "hot": [(19.9, "configured")]}}
    text = characteristics([GAIN, MODEL, HD2], found, crossed, ["gurna_core"], "the CI run of commit abc")
    assert "from the CI run of commit abc" in text
    assert "   * - gain_high\n     - differential gain at 5 MHz, high range\n     - ≥ 16 and ≤ 20 dB\n" \
           "     - 18.15\n     - 18.15\n     - 18.15\n     - 19.9\n     - extracted" in text
    assert "     - model against extracted" in text
    assert "hd2_high_mismatch" not in text


def test_power_per_corner(tmp_path):
    for corner, value in (("tt", "0.5513"), ("fast_hot", "0.80")):
        (tmp_path / "echo" / corner).mkdir(parents=True)
        (tmp_path / "echo" / corner / "run.log").write_text(f"gain\npower_mw = {value}\n")
    assert power(tmp_path, ("tt", "fast_hot")) == {"tt": 0.5513, "fast_hot": 0.8}


def test_power_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="run.log"):
        power(tmp_path, ("tt",))
    (tmp_path / "echo" / "tt").mkdir(parents=True)
    (tmp_path / "echo" / "tt" / "run.log").write_text("power_mw = lots\n")
    with pytest.raises(DatasheetError, match="no line 'power_mw"):
        power(tmp_path, ("tt",))
    (tmp_path / "echo" / "tt" / "run.log").write_text("power_mw = 0.5\npower_mw = 0.6\n")
    with pytest.raises(DatasheetError, match="more than once"):
        power(tmp_path, ("tt",))


def test_spread_without_values():
    with pytest.raises(DatasheetError, match="no values"):
        spread(GAIN, {"tt": []})


def test_parameters_from_the_model(tmp_path):
    source = tmp_path / "model.va"
    source.write_text("    parameter real cin   = 1.0e-12 from [0:inf);   // F    pin capacitance to vss\n"
                      "    parameter real gm_high = 0.74e-3;   // S    short-circuit transconductance\n"
                      "    real on;\n")
    assert parameters(source) == [("cin", "F", "pin capacitance to vss"),
                                  ("gm_high", "S", "short-circuit transconductance")]
    source.write_text("module empty; endmodule\n")
    with pytest.raises(DatasheetError, match="no parameters"):
        parameters(source)


def test_fitted_parameters_per_corner(tmp_path):
    for corner, gm in (("tt", "0.000746"), ("fast_hot", "0.000791")):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(f"cin = 1.95e-13\ngm_high = {gm}\n")
    values = fitted(tmp_path, ["cin", "gm_high"], ("tt", "fast_hot"))
    assert values["fast_hot"]["gm_high"] == 0.000791
    table = model_table([("cin", "F", "pin capacitance"), ("gm_high", "S", "transconductance")], values, "run A")
    assert "   * - gm_high\n     - S\n     - 0.000746\n     - 0.000791\n     - transconductance" in table
    with pytest.raises(DatasheetError, match="no line 'rin"):
        fitted(tmp_path, ["rin"], ("tt",))


def test_fitted_second_order_from_its_bench(tmp_path):
    (tmp_path / "modelhd2" / "tt").mkdir(parents=True)
    (tmp_path / "modelhd2" / "tt" / "command.log").write_text("k2d_low = 0.25533\nfit_error_low_db = 0.6582\n")
    values = fitted(tmp_path, ["k2d_low", "fit_error_low_db"], ("tt",), "modelhd2")
    assert values == {"tt": {"k2d_low": 0.25533, "fit_error_low_db": 0.6582}}
    table = model_table([("k2d_low", "1/V", "derivative part")], values, "run B")
    assert "   * - k2d_low\n     - 1/V\n     - 0.2553\n     - derivative part" in table
    # the model bench's folder does not stand in for the modelhd2 bench's
    with pytest.raises(DatasheetError):
        fitted(tmp_path, ["k2d_low"], ("tt",))


def test_agreement_table():
    values = {"tt": {f"{side}_{name}": number for side, number in (("channel", 18.15), ("model", 18.19))
                     for name, _ in AGREEMENT}}
    table = agreement_table(values, "run A")
    assert "   * - 5 MHz gain, high range (dB)\n     - 18.15 / 18.19" in table
    with pytest.raises(KeyError):
        agreement_table({"tt": {"channel_gain_high_db": 18.15}}, "run A")


def test_areas_from_the_cells_reports(tmp_path):
    for cell, area in (("gurna_core", 13942.7), ("gurna_range", 251.3025)):
        (tmp_path / cell).mkdir()
        (tmp_path / cell / "report.json").write_text(
            '{"verdict": "PASS", "figures": {"%s.area_um2": %s, "spec.x": 1.0}}' % (cell, area))
    found = areas(tmp_path, ["gurna_core", "gurna_range"])
    assert found == {"gurna_core": 13942.7, "gurna_range": 251.3025}
    table = area_table(found, "run C")
    assert "   * - gurna_core\n     - 13,943\n" in table and "   * - all drawn cells\n     - 14,194\n" in table


@pytest.mark.parametrize("text", ["{", '{"figures": {}}', '{"figures": {"gurna_core.area_um2": -1}}', "[]"])
def test_areas_garbled(tmp_path, text):
    (tmp_path / "gurna_core").mkdir()
    (tmp_path / "gurna_core" / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        areas(tmp_path, ["gurna_core"])


def test_areas_missing(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        areas(tmp_path, ["gurna_core"])


def test_literal_escapes_markup():
    # |x| would be read as a substitution and *x* as emphasis
    assert literal("|model - transistors| of the gain") == "\\|model - transistors\\| of the gain"
    assert literal("a*b `c` d\\e") == "a\\*b \\`c\\` d\\\\e"
    assert literal("HD2 at 5 MHz, 60 mVpp") == "HD2 at 5 MHz, 60 mVpp"
