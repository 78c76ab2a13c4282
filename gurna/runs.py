# ==============================================================================
# runs.py   printed figures of signoff run folders
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

PRINTED = re.compile(r"\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
SAMPLE  = re.compile(r"(\w+?)_sample_(\d+)")
WORST   = {"max": np.argmax, "min": np.argmin}


class RunError(Exception):
    pass


LOGS    = ("run.log", "post.log")


def printed(folder, logs=LOGS):
    """Every 'name = number' line of a run's logs, the first of which must exist; a name printed twice maps to None."""
    folder = Path(folder)
    if not (folder / logs[0]).is_file():
        raise RunError(f"{folder}: no {logs[0]}")
    found = {}
    for log in logs:
        if not (folder / log).is_file():
            continue
        for line in (folder / log).read_text(errors="replace").splitlines():
            match = PRINTED.fullmatch(line)
            if match:
                found[match[1]] = None if match[1] in found else float(match[2])
    return found


def figure(folder, name, logs=LOGS):
    found = printed(folder, logs)
    if name not in found:
        raise RunError(f"{folder}: no line '{name} = ...' in {' or '.join(logs)}")
    if found[name] is None:
        raise RunError(f"{folder}: '{name}' is printed more than once")
    if not np.isfinite(found[name]):
        raise RunError(f"{folder}: '{name}' is not finite")
    return found[name]


def folders(bench):
    """Run folders of one bench, as {corner: path} and {corner: {sample: path}}."""
    bench = Path(bench)
    if not bench.is_dir():
        raise RunError(f"{bench}: no such run folder")
    nominal, samples = {}, {}
    for folder in sorted(bench.iterdir()):
        if not folder.is_dir():
            continue
        match = SAMPLE.fullmatch(folder.name)
        if match:
            samples.setdefault(match[1], {})[int(match[2])] = folder
        else:
            nominal[folder.name] = folder
    if not nominal and not samples:
        raise RunError(f"{bench}: holds no run folders")
    return nominal, samples


def sample_figures(bench, corner, name):
    _, samples = folders(bench)
    if corner not in samples:
        raise RunError(f"{bench}: no mismatch samples at {corner}")
    numbers = sorted(samples[corner])
    return numbers, np.array([figure(samples[corner][number], name) for number in numbers])


def worst(values, numbers, sense):
    """Worst value and its sample number; sense is 'max' or 'min'."""
    if sense not in WORST:
        raise RunError(f"worst must be max or min, not {sense!r}")
    if not len(values):
        raise RunError("no values to pick a worst from")
    index = int(WORST[sense](values))
    return values[index], numbers[index]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(benches, senses, corners=None):
    names = list(senses)
    rows = []
    seen = set()
    for bench in benches:
        nominal, samples = folders(bench)
        seen |= set(nominal) | set(samples)
        for corner in corners or sorted(nominal):
            if corner in nominal:
                rows.append([f"{corner}, nominal"] +
                            [f"{figure(nominal[corner], name):.2f}" for name in names])
        for corner in corners or sorted(samples):
            if corner not in samples:
                continue
            cells = []
            for name in names:
                numbers, values = sample_figures(bench, corner, name)
                value, number = worst(values, numbers, senses[name])
                cells.append(f"{value:.2f} (sample {number})")
            rows.append([f"{corner}, worst of {len(samples[corner])} samples"] + cells)
    missing = [corner for corner in corners or [] if corner not in seen]
    if missing:
        raise RunError(f"no runs at {', '.join(missing)}")
    if not rows:
        raise RunError("no runs to tabulate")

    lines = ["| Run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def sense(text):
    match = re.fullmatch(r"([A-Za-z]\w*)=(max|min)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=max or NAME=min")
    return match[1], match[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.runs",
                                     description="Table of printed figures, nominal and worst sample, from run folders")
    parser.add_argument("benches", nargs="+", help="a bench's run folder (build/signoff/.../spec/BENCH)")
    parser.add_argument("--worst", type=sense, action="append", required=True,
                        help="NAME=max or NAME=min: a figure and the sense in which it is worst")
    parser.add_argument("--corners", help="corners in this order, with commas between them")
    args = parser.parse_args(argv)

    try:
        print(table(args.benches, dict(args.worst), args.corners.split(",") if args.corners else None))
    except RunError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
