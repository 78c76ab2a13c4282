# ==============================================================================
# waveform.py   reader for ngspice wrdata files
# ==============================================================================

import os
from pathlib import Path

import numpy as np

FIELD = 16


class WaveformError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


def locate(path, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    path = Path(path)
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def split_names(header, count):
    names = header.split()
    if len(names) == count:
        return names

    # ngspice pads each name to 15 characters behind one space and keeps the
    # spaces of an expression such as "v(a) - v(b)". The fields are walked by
    # width instead, and a longer name runs on to the next space.
    walked = []
    header = header.rstrip()
    start = 0
    while start < len(header):
        end = start + FIELD
        while end < len(header) and header[end] != " ":
            end += 1
        walked.append(header[start:end].strip())
        start = end
    return walked if len(walked) == count else names


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(path, "no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(path, f"cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(path, "empty file")
    if len(lines) < 2:
        raise WaveformError(path, "vector names but no data rows")

    # data rows
    rows = []
    width = len(lines[1][1].split())
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(path, f"line {number} holds {len(fields)} values, not {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(path, f"line {number} holds a value that is not a number") from None
        if not np.all(np.isfinite(row)):
            raise WaveformError(path, f"line {number} holds NaN or an infinite value")
        rows.append(row)
    data = np.array(rows)

    # vector names
    names = split_names(lines[0][1], width)
    if len(names) != width:
        raise WaveformError(path, f"the first line names {len(names)} vectors but rows hold {width} values")
    if len(set(names)) != len(names):
        raise WaveformError(path, "a vector name appears twice (wr_singlescale not set?)")
    if names[0] != "time":
        raise WaveformError(path, f"the first vector is {names[0]!r}, not time")

    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if len(steps):
        raise WaveformError(path, f"time does not increase at line {lines[steps[0] + 2][0]}")

    return {name: data[:, column].copy() for column, name in enumerate(names)}
