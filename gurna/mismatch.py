# ==============================================================================
# mismatch.py   HD2 of one mismatch sample, device group by group
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from gurna import hd2, levels

# Groups by cell instance and device name; every other device of the channel
# falls in its cell's group, and every device outside the channel in "bench".
GROUPS = {
    ("xcore", "xm1"): "pair",           ("xcore", "xm2"): "pair",
    ("xcore", "xm5"): "loads",          ("xcore", "xm6"): "loads",
    ("xcore", "xmf"): "follower",       ("xcore", "xmk"): "sink",
    ("xcmfb", "xr1"): "averaging",      ("xcmfb", "xr2"): "averaging",
}
CELL_GROUPS = {"xcore": "gate networks", "xcmfb": "cmfb amplifier", "xrange": "range", "xbias": "bias"}

INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.I)
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)", re.I)
MOS      = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTOR = "sky130_fd_pr__res_high_po"
WRAPPED  = re.compile(r"^sky130_fd_pr__res_high_po_\dp\d\d$")

# An extracted cell names its devices by number, so they are grouped by the
# nets on their terminals: the gate of a transistor, either end of a resistor.
GATES    = {"g1": "pair", "g2": "pair", "vload": "loads", "in": "follower"}
RANGES   = {"high": (0, 0.03), "low": (1, 0.05)}


class MismatchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def circuit(deck):
    # the netlist before the control block, as subcircuits and top-level lines
    head = deck.split("\n.control", 1)[0]
    subcircuits, top, current = {}, [], None
    for line in joined(head):
        stripped = line.strip()
        if SUBCKT.match(stripped):
            current = SUBCKT.match(stripped)[1].lower()
            subcircuits[current] = []
        elif stripped.lower().startswith(".ends"):
            current = None
        elif INSTANCE.match(stripped):
            # quoted expressions may hold spaces
            (subcircuits[current] if current else top).append(re.sub(r"'[^']*'", "''", stripped))
    return subcircuits, top


def model_of(words):
    # the subcircuit name is the last word before the first name=value
    names = [word for word in words if "=" not in word]
    return names[-1].lower()


def devices(deck):
    subcircuits, top = circuit(deck)
    found = []

    def walk(lines, path):
        for line in lines:
            words = line.split()
            name, model = words[0].lower(), model_of(words[1:])
            here = path + [name]
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            if MOS.match(model):
                found.append((here, f"@m.{'.'.join(here)}.m{model}[delvto]", nodes))
            elif model == RESISTOR or WRAPPED.match(model):
                inner = here + ["x0"] if WRAPPED.match(model) else here
                for part in ("rbody", "rhead"):
                    found.append((here, f"@r.{'.'.join(inner)}.{part}[resistance]", nodes))
            elif model in subcircuits:
                walk(subcircuits[model], here)

    walk(top, [])
    if not found:
        raise MismatchError("the deck holds no kit transistor or resistor")
    return found


def group(path, nodes=()):
    if len(path) < 3 or path[:2] != ["xdut", "xchannel"]:
        return "bench"
    named = GROUPS.get((path[2], path[3] if len(path) > 3 else ""))
    if named:
        return named
    if path[2] == "xcore" and len(nodes) == 4:
        drain, gate = nodes[0], nodes[1]
        if gate == "vsink" and "source" in (drain, nodes[2]):
            return "sink"
        if gate in GATES and drain != "vss":
            return GATES[gate]
    if path[2] == "xcmfb" and len(nodes) == 3 and {"outp", "outn", "vsense"} & set(nodes[:2]):
        return "averaging"
    return CELL_GROUPS.get(path[2], "bench")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def switched(deck, mismatch):
    deck = re.sub(r"^\.param MC_MM_SWITCH=\d", f".param MC_MM_SWITCH={int(mismatch)}", deck, flags=re.M)
    return deck.split("\n.control", 1)[0]


def simulate(folder, name, netlist, control):
    return levels.ngspice(folder, name, netlist + "\n.control\n" + control + "\n.endc\n.end\n", timeout=1800)


def draws(folder, deck, found):
    control = ["op"] + [f'echo "draw {index} = $&{vector}"' for index, (_, vector, _) in enumerate(found)]
    log = simulate(folder, "draws", switched(deck, True), "\n".join(control))
    values = {}
    for match in re.finditer(r"^draw (\d+) = (\S+)$", log, re.M):
        values[int(match[1])] = float(match[2])
    if len(values) != len(found):
        raise MismatchError(f"{len(found) - len(values)} of {len(found)} device values were not printed")
    return [values[index] for index in range(len(found))]


def tone(folder, name, deck, selection, assignments, f0=5e6):
    lowsel, amplitude = RANGES[selection]
    control = ["option interp", "set wr_singlescale", "set wr_vecnames",
               f"alterparam lowsel={lowsel}", "reset",
               "ac lin 1 5meg 5meg", f"let drive = {amplitude}/mag(v(in))",
               "alterparam amplitude = $&drive", "reset"]
    control += [f"alter {vector} = {value:.9g}" for vector, value in assignments]
    control += ["tran 0.2n 4u 1.9u", f"wrdata {name}.txt v(outp)-v(outn)"]
    simulate(folder, name, switched(deck, False), "\n".join(control))
    return hd2.measure(folder / f"{name}.txt", f0, 10, count=40)


def inlined(run):
    # the run's own files are read in, so the decks can run elsewhere
    def local(match):
        path = Path(run) / match[1]
        return path.read_text() if not Path(match[1]).is_absolute() else match[0]
    return re.sub(r"^\.include (\S+)$", local, (Path(run) / "run.sp").read_text(), flags=re.M)


def split(run, out, selection):
    deck = inlined(run)
    found = devices(deck)
    values = draws(out, deck, found)
    groups = sorted({group(path, nodes) for path, _, nodes in found})
    results = {"none": tone(out, "none", deck, selection, [])}
    results["every device"] = tone(out, "every", deck, selection,
                                   [(vector, value) for (_, vector, _), value in zip(found, values)])
    for index, name in enumerate(groups):
        chosen = [(vector, value) for (path, vector, nodes), value in zip(found, values)
                  if group(path, nodes) == name]
        results[name] = tone(out, f"group{index}", deck, selection, chosen)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.mismatch",
                                     description="HD2 of one mismatch sample with each device group alone")
    parser.add_argument("run", help="a run folder of the hd2 bench on a mismatch sample, holding run.sp")
    parser.add_argument("--range", choices=sorted(RANGES), required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        results = split(args.run, Path(args.out), args.range)
    except (MismatchError, levels.LevelsError, hd2.Hd2Error, OSError, subprocess.TimeoutExpired) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for name, figure in results.items():
        print(f"| {name} | {figure:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
