# ==============================================================================
# hd2.py   second harmonic of a sampled tone
# ==============================================================================

import argparse
import re
import sys

import numpy as np

from gurna import waveform

HARMONICS         = 5
POINTS_PER_PERIOD = 20
SMALLEST_TONE     = 1e-9
WORST_RESIDUAL    = 0.1


class Hd2Error(Exception):
    pass


def harmonics(t, v, f0, periods, count=HARMONICS):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not f0 > 0 or periods < 1:
        raise Hd2Error(f"f0 = {f0} Hz and periods = {periods} must both be positive")
    if count < 2:
        raise Hd2Error(f"{count} harmonics cannot hold the second")

    # window
    start = t[-1] - periods / f0
    if start < t[0] - 1e-6 / f0:
        raise Hd2Error(f"record holds {(t[-1] - t[0]) * f0:.2f} periods, fewer than the {periods} requested")
    inside = t >= start
    t = t[inside]
    v = v[inside]

    period = np.minimum(np.floor((t - start) * f0).astype(int), periods - 1)
    fewest = np.bincount(period, minlength=periods).min()
    if fewest < POINTS_PER_PERIOD:
        raise Hd2Error(f"one period holds only {fewest} points, at least {POINTS_PER_PERIOD} are needed")

    # least squares on DC, cosines and sines
    phase = 2 * np.pi * f0 * (t - start)
    columns = [np.ones_like(t)]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < len(columns):
        raise Hd2Error("time points do not resolve the harmonics")
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])

    # A fit at the wrong f0 still returns amplitudes, so the residual of the
    # fit must stay 20 dB below the fundamental.
    if not amplitudes[0] > SMALLEST_TONE * np.max(np.abs(v)):
        raise Hd2Error(f"no fundamental at {f0:g} Hz (amplitude {amplitudes[0]:.3g})")
    residual = np.sqrt(np.mean((v - basis @ coefficients) ** 2))
    if residual > WORST_RESIDUAL * amplitudes[0] / np.sqrt(2):
        raise Hd2Error(f"signal is not a tone at {f0:g} Hz (residual {residual:.3g} rms)")
    return amplitudes


def hd2_dbc(t, v, f0, periods=10, count=HARMONICS):
    amplitudes = harmonics(t, v, f0, periods, count)
    return 20 * np.log10(amplitudes[1] / amplitudes[0])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def pairs(texts):
    found = {}
    for text in texts:
        match = re.fullmatch(r"([A-Za-z]\w*)=(.+)", text)
        if not match:
            raise Hd2Error(f"{text!r} is not NAME=FILE")
        if match[1] in found:
            raise Hd2Error(f"{match[1]} is given twice")
        found[match[1]] = match[2]
    return found


def measure(path, f0, periods, folder=None, count=HARMONICS):
    path = waveform.locate(path, folder)
    data = waveform.read(path)
    names = list(data)
    if len(names) < 2:
        raise Hd2Error(f"{path}: no signal after the time column")
    try:
        return hd2_dbc(data["time"], data[names[1]], f0, periods, count)
    except Hd2Error as error:
        raise Hd2Error(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.hd2",
                                     description="HD2 of the first signal in ngspice wrdata files")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=10, help="whole periods fitted at the end")
    parser.add_argument("--harmonics", type=int, default=HARMONICS,
                        help="harmonics of f0 fitted; a clock at a multiple of f0 needs its own")
    parser.add_argument("--dir", help="folder of relative files (default $SIGNOFF_DIR)")
    parser.add_argument("files", nargs="+", metavar="NAME=FILE")
    args = parser.parse_args(argv)

    try:
        figures = {name: measure(path, args.f0, args.periods, args.dir, args.harmonics)
                   for name, path in pairs(args.files).items()}
    except (waveform.WaveformError, Hd2Error) as error:
        print(f"hd2: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        print(f"{name}_dbc = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
