# ==============================================================================
# test_runs.py   printed figures of synthetic run folders
# ==============================================================================

import pytest

from gurna.runs import RunError, figure, folders, printed, rst_table, sample_figures, table, worst


def run(folder, **figures):
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 70",
             "supply5             =  -5.043941e+01"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def bench(tmp_path):
    bench = tmp_path / "psrr"
    run(bench / "tt", psrr_high_db=-43.5, psrr_high_input_db=61.6)
    run(bench / "slow_cold", psrr_high_db=-40.25, psrr_high_input_db=58.0)
    for number, (supply, referred) in enumerate([(-44.0, 62.0), (-39.5, 58.5), (-42.0, 57.25)], 1):
        run(bench / f"tt_sample_{number}", psrr_high_db=supply, psrr_high_input_db=referred)
    return bench


def test_printed_reads_echo_and_meas_lines(tmp_path):
    found = printed(run(tmp_path / "tt", gain_high_db=18.154))
    assert found["gain_high_db"] == 18.154
    assert found["supply5"] == -50.43941
    assert "TEMP" not in found


def test_folders_split_nominal_and_samples(bench):
    nominal, samples = folders(bench)
    assert sorted(nominal) == ["slow_cold", "tt"]
    assert sorted(samples["tt"]) == [1, 2, 3]


def test_corner_names_with_underscores(tmp_path):
    run(tmp_path / "b" / "slow_cold_sample_12", x=1.0)
    _, samples = folders(tmp_path / "b")
    assert list(samples) == ["slow_cold"] and list(samples["slow_cold"]) == [12]


@pytest.mark.parametrize("values, sense, expected", [
    ([-44.0, -39.5, -42.0], "max", (-39.5, 2)),
    ([-39.5, -44.0, -42.0], "max", (-39.5, 1)),
    ([62.0, 58.5, 57.25], "min", (57.25, 3)),
    ([57.25, 58.5, 62.0], "min", (57.25, 1)),
    ([0.06, -0.22, 0.1], "abs", (-0.22, 2)),
    ([-0.22, 0.06, 0.1], "abs", (-0.22, 1)),
    ([0.1, 0.06, -0.05], "abs", (0.1, 1)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert worst(values, [1, 2, 3], sense) == expected


def test_table_picks_worst_sample_per_figure(bench):
    text = table([bench], {"psrr_high_db": "max", "psrr_high_input_db": "min"}, ["tt", "slow_cold"])
    lines = text.splitlines()
    assert lines[2] == "| tt, nominal | -43.50 | 61.60 |"
    assert lines[3] == "| slow_cold, nominal | -40.25 | 58.00 |"
    assert lines[4] == "| tt, worst of 3 samples | -39.50 (sample 2) | 57.25 (sample 3) |"


def test_sample_figures_in_sample_order(bench):
    numbers, values = sample_figures(bench, "tt", "psrr_high_db")
    assert numbers == [1, 2, 3]
    assert list(values) == [-44.0, -39.5, -42.0]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_figure(bench):
    with pytest.raises(RunError, match="no line"):
        figure(bench / "tt", "gain_high_db")


def test_post_log_is_read(tmp_path):
    folder = run(tmp_path / "tt", baseline_mv=0.0)
    (folder / "post.log").write_text("recover_5mv_us = 13.68\nrecover_1mv_us = 25.05\n")
    assert figure(folder, "recover_1mv_us") == 25.05
    assert figure(folder, "baseline_mv") == 0.0


def test_figure_in_both_logs(tmp_path):
    folder = run(tmp_path / "tt", recover_5mv_us=13.0)
    (folder / "post.log").write_text("recover_5mv_us = 13.68\n")
    with pytest.raises(RunError, match="more than once"):
        figure(folder, "recover_5mv_us")


def test_figure_printed_twice(bench):
    log = bench / "tt" / "run.log"
    log.write_text(log.read_text() + "psrr_high_db = -40\n")
    with pytest.raises(RunError, match="more than once"):
        figure(bench / "tt", "psrr_high_db")


def test_garbled_value_is_not_read(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text("psrr_high_db = -4x3.5\n")
    with pytest.raises(RunError):
        figure(folder, "psrr_high_db")


def test_missing_log(tmp_path):
    with pytest.raises(RunError, match="no run.log"):
        figure(tmp_path, "x")


def test_missing_corner(bench):
    with pytest.raises(RunError, match="fast_hot"):
        table([bench], {"psrr_high_db": "max"}, ["tt", "fast_hot"])


def test_missing_folder(tmp_path):
    with pytest.raises(RunError):
        folders(tmp_path / "nothing")


def test_bad_sense():
    with pytest.raises(RunError):
        worst([1.0], [1], "mean")


def test_command_fails_on_missing_folder(tmp_path, command):
    result = command("gurna.runs", tmp_path / "psrr", "--worst", "psrr_high_db=max")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr


def test_rst_table_names_its_run(bench):
    text = rst_table([bench], {"psrr_high_db": "max", "psrr_high_input_db": "min"}, ["tt", "slow_cold"],
                     "make psrr at commit abc1234")
    assert text.startswith(".. Generated by python3 -m gurna.runs from make psrr at commit abc1234; do not edit.")
    assert "   * - tt, nominal\n     - -43.50\n     - 61.60\n" in text
    assert "   * - tt, worst of 3 samples\n     - -39.50 (sample 2)\n     - 57.25 (sample 3)\n" in text


def test_command_writes_rst(tmp_path, bench, command):
    out = tmp_path / "table.rst"
    result = command("gurna.runs", bench, "--worst", "psrr_high_db=max", "--corners", "tt",
                     "--rst", out, "--source", "run A")
    assert result.returncode == 0, result.stderr
    assert "     - -43.50\n" in out.read_text()
    refused = command("gurna.runs", bench, "--worst", "psrr_high_db=max", "--rst", out)
    assert refused.returncode != 0 and "--source" in refused.stderr
