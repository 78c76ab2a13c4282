# ==============================================================================
# test_waveform.py   wrdata reader on ngspice and broken files
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from gurna.waveform import WaveformError, read

CASES = Path(__file__).parent / "cases"


def test_ngspice_case():
    data = read(CASES / "rc_wrdata.txt")
    assert list(data) == ["time", "v(a) - v(b)", "v(b)"]
    assert len(data["time"]) == 59
    assert data["time"][-1] == pytest.approx(40e-9)
    assert data["v(a) - v(b)"][-1] == pytest.approx(0.225617714)
    assert data["v(b)"][-1] == pytest.approx(-0.225617714)

    # source rebuilt from the two columns
    source = 0.5 * np.sin(2 * np.pi * 50e6 * data["time"])
    assert np.allclose(data["v(a) - v(b)"] + data["v(b)"], source, atol=1e-6)


def test_long_and_spaced_names(tmp_path, wrdata):
    names = ["time", "v(a) - v(b)", "a_very_long_vector_name_here", "v(b)*2"]
    columns = {name: np.arange(4.0) + index for index, name in enumerate(names)}
    data = read(wrdata(tmp_path / "long.txt", columns))
    assert list(data) == names
    assert data["v(b)*2"][0] == 3.0


def test_single_space_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("time vdiff\n0 1.5\n1e-9 -2.5\n3e-9 0\n")
    data = read(path)
    assert list(data) == ["time", "vdiff"]
    assert data["vdiff"].tolist() == [1.5, -2.5, 0.0]
    assert np.all(np.diff(data["time"]) > 0)


BROKEN = {
    "empty":         ("", "empty"),
    "no_rows":       (" time vdiff\n", "no data rows"),
    "short_row":     (" time vdiff\n 0 1\n 1e-9\n", "line 3 holds 1 values"),
    "long_row":      (" time vdiff\n 0 1\n 1e-9 2 3\n", "line 3 holds 3 values"),
    "garbled":       (" time vdiff\n 0 1\n 1e-9 1.2.3\n", "line 3 holds a value that is not"),
    "nan":           (" time vdiff\n 0 1\n 1e-9 nan\n", "NaN"),
    "infinite":      (" time vdiff\n 0 1\n 1e-9 -inf\n", "NaN or an infinite"),
    "repeated_time": (" time vdiff\n 0 1\n 1e-9 2\n 1e-9 3\n", "time does not increase at line 4"),
    "falling_time":  (" time vdiff\n 0 1\n 2e-9 2\n 1e-9 3\n", "time does not increase at line 4"),
    "names":         (" time a b\n 0 1\n 1e-9 2\n", "names 3 vectors"),
    "no_time":       (" frequency vdiff\n 0 1\n 1e-9 2\n", "not time"),
    "twice":         (" time v(a) time v(b)\n 0 1 0 2\n 1e-9 2 1e-9 3\n", "appears twice"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file(tmp_path, case):
    text, problem = BROKEN[case]
    path = tmp_path / f"{case}.txt"
    path.write_text(text)
    with pytest.raises(WaveformError) as caught:
        read(path)
    assert str(caught.value).startswith(str(path))
    assert problem in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read(tmp_path / "absent.txt")
