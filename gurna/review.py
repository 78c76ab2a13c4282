# ==============================================================================
# review.py   noise split, single devices, reference and vcm runs
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from gurna import levels
from gurna.mismatch import group

BENCHES      = levels.ROOT / "benches" / "review"
NOISE_CORNERS = ("tt", "slow_hot")
CONTRIBUTION = re.compile(r"^onoise_total[._]([mr])\.(\S+?) = (\S+)$")
TOTAL        = re.compile(r"^onoise_total = (\S+)$")


class ReviewError(Exception):
    pass


# ------------------------------------------------------------------------------
# Noise split
# ------------------------------------------------------------------------------

def device_path(kind, name):
    # <path>.msky130_fd_pr__nfet_01v8[.part] for a transistor, <path>.rbody[_part] for a resistor
    parts = name.split(".")
    for index, part in enumerate(parts):
        if kind == "m" and part.startswith("msky130"):
            return parts[:index], parts[index + 1:]
        if kind == "r" and part.split("_")[0] in ("rbody", "rhead"):
            return parts[:index], part.split("_")[1:]
    raise ReviewError(f"noise contribution {name!r} names no device")


def split(text):
    total, shares = None, {}
    for line in text.splitlines():
        line = line.strip()
        if match := TOTAL.match(line):
            total = float(match[1])
        elif match := CONTRIBUTION.match(line):
            path, part = device_path(match[1], match[2])
            # a transistor's total and a resistor's split are counted through their parts
            if (match[1] == "m") != bool(part):
                continue
            kind = "flicker" if part == ["1overf"] else "thermal"
            try:
                value = float(match[3])
            except ValueError:
                raise ReviewError(f"noise of {match[2]} reads {match[3]!r}") from None
            key = (group(path), kind)
            shares[key] = shares.get(key, 0.0) + value
    if not total or total <= 0:
        raise ReviewError("the run printed no total output noise")
    if not shares:
        raise ReviewError("the run printed no device contributions")
    return {key: value / total for key, value in shares.items()}


def split_table(corners):
    groups = sorted({name for shares in corners.values() for name, _ in shares},
                    key=lambda name: -sum(shares.get((name, kind), 0) for shares in corners.values()
                                          for kind in ("thermal", "flicker")))
    lines = ["| group | " + " | ".join(f"{corner} thermal | {corner} flicker" for corner in corners) + " |",
             "|---" * (2 * len(corners) + 1) + "|"]
    for name in groups:
        cells = [f"{100 * shares.get((name, kind), 0):.1f} %" for shares in corners.values()
                 for kind in ("thermal", "flicker")]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.review",
                                     description="noise split, single-device noise, reference and vcm runs")
    parser.add_argument("--out", default=str(levels.ROOT / "build" / "review"))
    args = parser.parse_args(argv)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    out = Path(args.out)
    try:
        corners = {corner["name"]: corner for corner in levels.corners(levels.ROOT / "signoff" / "gurna.limits.toml")}
        report = ["## Output noise power by group, 1 to 10 MHz, high range\n",
                  split_table({name: split(levels.simulate(corners[name], pdk, out / f"noise_{name}",
                                                           BENCHES / "noise_split.sp"))
                               for name in NOISE_CORNERS})]
        for title, bench, chosen in (("Single devices, gate-referred, 1 to 10 MHz (nV/rtHz)", "flicker", NOISE_CORNERS),
                                     ("Gain at 5 MHz, PTAT and fixed reference (gain_RANGE_FIXED_db)", "reference", corners),
                                     ("Common-mode loop over the vcm window, high range", "vcm_sweep", ("tt", "slow_hot"))):
            found = {name: levels.parse(levels.simulate(corners[name], pdk, out / f"{bench}_{name}",
                                                        BENCHES / f"{bench}.sp")) for name in chosen}
            report += [f"\n## {title}\n", levels.table(found)]
    except (ReviewError, levels.LevelsError, OSError, subprocess.TimeoutExpired) as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    text = "".join(report)
    (out / "review.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
