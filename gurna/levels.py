# ==============================================================================
# levels.py   levels bench at every corner
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
MODELS = "libs.tech/combined"
CELLS  = ("gurna_core", "gurna_cmfb", "gurna_range", "gurna_bias")

CROSSINGS = ROOT / "crossings" / "crossings.toml"

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LevelsError(Exception):
    pass


def corners(limits, kit="sky130"):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    if kit and table.get("kit") != kit:
        raise LevelsError(f"{limits}: kit {table.get('kit')!r} is not sky130")
    found = table.get("corner", [])
    if not found:
        raise LevelsError(f"{limits}: no corners")
    return found


def header(corner, pdk):
    models = Path(pdk) / MODELS
    if not (models / "sky130.lib.spice").is_file():
        raise LevelsError(f"no SKY130 models under {models}")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = {"nom": "typical"}.get(res, res) + "__cap_" + {"nom": "typical"}.get(cap, cap)
    lines = [f"* levels at {corner['name']}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"rescap/res_{rescap}.spice"):
        if not (models / part).is_file():
            raise LevelsError(f"model file {models / part} is missing")
        lines.append(f".include {models / part}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise LevelsError(f"figure {match[1]} reads {match[2]!r}, not a number") from None
    if not figures:
        raise LevelsError("the run printed no figures")
    return figures


def simulate(corner, pdk, folder, bench=ROOT / "benches" / "levels.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    cells = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    for cell in cells:
        if not cell.is_file():
            raise LevelsError(f"{cell} is missing; run make netlists")
    body = Path(bench).read_text()
    body = re.sub(r"^\.include (\S+)", lambda m: f".include {ROOT / m[1]}", body, flags=re.M)
    title, rest = body.split("\n", 1)
    deck = (title + "\n" + header(corner, pdk)
            + "".join(f".include {cell}\n" for cell in cells) + rest)
    return ngspice(folder, "run", deck)


def ngspice(folder, name, deck, timeout=600):
    # NAME.sp is run in its own folder on one thread and its log kept as NAME.log
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "rror" in line]
    if result.returncode != 0 or errors:
        raise LevelsError(f"ngspice {folder / name}.sp: {errors[:3] or result.returncode}")
    return result.stdout


def run(corner, pdk, folder):
    return parse(simulate(corner, pdk, folder))


def table(results):
    names = list(results)
    rows = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for figure in results[names[0]]:
        cells = [f"{results[name].get(figure, float('nan')):.4g}" for name in names]
        rows.append(f"| {figure} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.levels",
                                     description="thresholds, node levels and margins at every corner")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "gurna.limits.toml"))
    parser.add_argument("--crossings", action="store_true", help="also run the crossings of the ranges")
    parser.add_argument("--out", default=str(ROOT / "build" / "levels"))
    args = parser.parse_args(argv)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    try:
        selected = corners(args.limits) + (corners(CROSSINGS, kit=None) if args.crossings else [])
        results = {corner["name"]: run(corner, pdk, Path(args.out) / corner["name"]) for corner in selected}
    except (LevelsError, OSError, subprocess.TimeoutExpired) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    text = table(results)
    (Path(args.out) / "levels.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
