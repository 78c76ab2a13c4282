# ==============================================================================
# results.py   results table of a sign-off run
# ==============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from gurna import runs

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")

# rows that the model also gives, with the bench and figure of the model's own value
MODELLED = {
    "gain_high":       ("model", "model_gain_high_db"),
    "gain_low":        ("model", "model_gain_low_db"),
    "bandwidth_high":  ("model", "model_bw_high_mhz"),
    "bandwidth_low":   ("model", "model_bw_low_mhz"),
    "noise":           ("model", "model_avg_nv"),
    "hd2_high":        ("modelhd2", "model_hd2_high_dbc"),
    "hd2_low":         ("modelhd2", "model_hd2_low_dbc"),
    "model_gain_high": ("model", "model_gain_high_db"),
    "model_gain_low":  ("model", "model_gain_low_db"),
    "model_noise":     ("model", "model_avg_nv"),
    "model_hd2_high":  ("modelhd2", "model_hd2_high_dbc"),
    "model_hd2_low":   ("modelhd2", "model_hd2_low_dbc"),
}
WHERE   = re.compile(r"^(\w+)(?: \w+=\S+)*(?: sample \d+|, sigma of \d+ samples)?$")


class ResultsError(Exception):
    pass


def load(configuration):
    # the file with its includes, each read from the project's root
    with open(configuration, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.get("include", [])
    parts = [part for name in ([includes] if isinstance(includes, str) else includes)
             for part in load(Path(configuration).parent.parent / name)]
    return parts + [table]


def rows(configuration):
    return [spec for table in load(configuration) for spec in table.get("spec", [])]


def drawn(configuration):
    return sorted({cell["name"] for table in load(configuration) for cell in table.get("cell", [])
                   if cell.get("layout")})


def values(path):
    found = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 2):
        match = WHERE.match(line.get("where") or "")
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError):
            match = None
        if not match or not line.get("row"):
            raise ResultsError(f"{path}: line {number} is not row,where,value,unit,netlist")
        found.setdefault(line["row"], {}).setdefault(match[1], []).append((value, line["netlist"]))
    if not found:
        raise ResultsError(f"{path}: no values")
    return found


def worst(spec, samples):
    # farthest from the middle of a window, else nearest the lone limit's side
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(samples, key=lambda value: abs(value - middle))
    return min(samples) if "min" in spec else max(samples)


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def status(spec, found, pending):
    key = f"gurna:spec:{spec['name']}"
    if key in pending:
        return "pending"
    if not found:
        return "not measured"
    judged = [value for corner in found.values() for value, _ in corner]
    met = all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
              for value in judged)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def source(spec, by_corner, extracted=()):
    # the view behind a row's values; signoff names a run "configured" when
    # every cell takes the view its configuration gives, which for drawn cells
    # is their extraction
    netlists = sorted({netlist for corner in by_corner.values() for _, netlist in corner})
    if not netlists:
        return "none"
    if extracted and netlists == ["configured"]:
        netlists = ["extracted"]
    if spec.get("figure", "").startswith("model"):
        return "model against " + ", ".join(netlists)
    return ", ".join(netlists)


def modelled(folder, corners=CORNERS):
    # the model's own figure of each modelled row, over the corners it ran at
    found = {}
    for row, (bench, name) in MODELLED.items():
        values = []
        for corner in corners:
            run = Path(folder) / bench / corner
            if run.is_dir():
                try:
                    values.append(runs.figure(run, name, ("command.log",)))
                except runs.RunError as error:
                    raise ResultsError(str(error)) from None
        if values:
            found[row] = values
    if not found:
        raise ResultsError(f"{folder}: no model runs")
    return found


def span(values):
    return f"{values[0]:.4g}" if min(values) == max(values) else f"{min(values):.4g} to {max(values):.4g}"


def markdown(specs, found, pending, extracted=(), model=None):
    columns = CORNERS + (("model",) if model is not None else ())
    lines = ["| Row | Limit | " + " | ".join(columns) + " | From | Status |",
             "|---" * (len(columns) + 4) + "|"]
    for spec in specs:
        row = found.get(spec["name"], {})
        cells = []
        for corner in CORNERS:
            if corner in row:
                cells.append(f"{worst(spec, [value for value, _ in row[corner]]):.4g}")
            else:
                cells.append("")
        if model is not None:
            cells.append(span(model[spec["name"]]) if spec["name"] in model else "")
        sources = source(spec, row, extracted)
        lines.append(f"| {spec['name']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {sources} | {status(spec, row, pending)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.results",
                                     description="markdown table of a sign-off run's rows")
    parser.add_argument("--configuration", default="signoff/gurna.toml")
    parser.add_argument("--values", default="build/signoff/gurna/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--model", help="spec folder of the run, for the model's own figures")
    args = parser.parse_args(argv)
    try:
        specs = rows(args.configuration)
        extracted = drawn(args.configuration)
        found = values(args.values)
        pending = {line.split()[0] for line in Path(args.pending).read_text().splitlines() if line.strip()}
        model = modelled(args.model) if args.model else None
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(markdown(specs, found, pending, extracted, model), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
