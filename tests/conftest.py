# ==============================================================================
# conftest.py   wrdata writer and command runner for tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, columns):
    names = list(columns)
    header = "".join(f" {name:<15}" for name in names)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def run_module(module, *args, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def command():
    return run_module
