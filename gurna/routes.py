# ==============================================================================
# routes.py   route capacitances of the tile as one subcircuit
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TILE    = "gurna_lna_open"
ROUTES  = "gurna_lna_routes"
# nets of the tile's routes, in the order of the subcircuit's ports
NETS    = ("vdd", "vss", "in", "outp", "outn", "low_range", "blank", "ibias", "vload_ota", "vload_core",
           "inb", "vgate", "vsinkb", "vcm", "itail", "junction")
GROUND  = "vss"
UNITS   = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)

# Differences below this are rounding in the extractions, not capacitance.
RESOLUTION = 0.01e-15


class RoutesError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)", text.lower())
    if not match:
        raise RoutesError(f"capacitance {text!r} is not a number")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def joined(text):
    """Lines of a SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def capacitors(text, source="extraction"):
    """Capacitance between each pair of nodes of an ext2spice netlist, in F."""
    pairs = defaultdict(float)
    found = 0
    for line in joined(text):
        line = line.split("$")[0].strip()
        if not line[:1] in ("c", "C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise RoutesError(f"{source}: cannot read '{line}'")
        found += 1
        if match[1] != match[2]:
            pairs[tuple(sorted((match[1], match[2])))] += farads(match[3])
    if not found:
        raise RoutesError(f"{source} has no capacitors")
    return dict(pairs)


def instances(schematic, tile=TILE):
    """Each cell instance of the tile with its ports mapped to the tile's nets."""
    ports = {}
    bodies = {}
    complete = set()
    current = None
    for line in joined(schematic):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) >= 2:
            current = words[1]
            ports[current] = words[2:]
            bodies[current] = []
        elif key.startswith(".ends") and current:
            complete.add(current)
            current = None
        elif current and key.startswith("x"):
            bodies[current].append(words)
    if tile not in complete:
        raise RoutesError(f"the schematic has no complete subcircuit {tile}")
    placed = []
    for words in bodies[tile]:
        cell, nets = words[-1], words[1:-1]
        if cell not in complete:
            raise RoutesError(f"the schematic has no subcircuit {cell} for {words[0]}")
        if len(ports[cell]) != len(nets):
            raise RoutesError(f"{words[0]} gives {len(nets)} nets to the {len(ports[cell])} ports of {cell}")
        placed.append((cell, dict(zip(ports[cell], nets))))
    if not placed:
        raise RoutesError(f"{tile} holds no cells in the schematic")
    return placed


def lumped(pairs, nets=NETS, ports=None):
    """Pairs of route nets, with every other node taken as vss. A cell's pairs
    name its ports, which are mapped to the tile's nets."""
    found = defaultdict(float)
    for (a, b), value in pairs.items():
        ends = []
        for node in a, b:
            if ports is not None:
                node = ports.get(node, GROUND)
            ends.append(node if node in nets else GROUND)
        if ends[0] != ends[1]:
            found[tuple(sorted(ends, key=nets.index))] += value
    return found


def route_pairs(tile, leaves, schematic, nets=NETS):
    """Capacitance of the routes between each pair of route nets, in F: the flat
    tile's less that of its cells extracted alone, inner nodes lumped to vss."""
    pairs = capacitors(tile, "the tile's extraction")
    nodes = {node for pair in pairs for node in pair}
    missing = [net for net in nets if net not in nodes]
    if missing:
        raise RoutesError(f"the tile's extraction has no net {', '.join(missing)}; is a label missing?")
    found = lumped(pairs, nets)
    for cell, connections in instances(schematic):
        if cell not in leaves:
            raise RoutesError(f"no extraction of {cell}")
        for pair, value in lumped(capacitors(leaves[cell], f"the extraction of {cell}"), nets,
                                  connections).items():
            found[pair] -= value
    routes = {}
    for pair, value in found.items():
        if value < -RESOLUTION:
            raise RoutesError(f"{pair[0]} to {pair[1]} is {value * 1e15:.3f} fF: the cells alone hold "
                              "more than the tile, which no capacitor can add")
        if value >= RESOLUTION:
            routes[pair] = value
    return routes


def totals(pairs, nets=NETS):
    """Each net's capacitance to every other net, in F."""
    found = dict.fromkeys(nets, 0.0)
    for (a, b), value in pairs.items():
        found[a] += value
        found[b] += value
    return found


def subcircuit(pairs, source, nets=NETS):
    lines = [f"* {ROUTES}: capacitance of the routes of {TILE}",
             f"* generated by make layout (python3 -m gurna.routes) from {source}; do not edit",
             "* The flat tile's capacitance less that of its cells extracted alone.",
             "* Coupling from a route to a node inside a cell is lumped to vss.",
             "*",
             "*   net          total fF"]
    lines += [f"*   {net:<12} {value * 1e15:8.2f}" for net, value in totals(pairs, nets).items()]
    lines += ["", f".subckt {ROUTES} " + " ".join(nets)]
    for index, ((a, b), value) in enumerate(sorted(pairs.items(), key=lambda item: -item[1])):
        lines.append(f"c{index:<4d} {a:<11} {b:<11} {value * 1e15:.5g}f")
    lines += [f".ends {ROUTES}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.routes",
                                     description="route capacitances of the tile from flat extractions")
    parser.add_argument("extraction", help="flat ext2spice netlist of the tile; its cells' lie beside it as CELL.spice")
    parser.add_argument("--schematic", required=True, help="netlist holding the tile's subcircuit and its cells'")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    extraction = Path(args.extraction)
    try:
        schematic = Path(args.schematic).read_text()
        leaves = {cell: (extraction.parent / f"{cell}.spice").read_text()
                  for cell in {cell for cell, _ in instances(schematic)}}
        pairs = route_pairs(extraction.read_text(), leaves, schematic)
    except (RoutesError, OSError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(subcircuit(pairs, extraction))
    for net, value in totals(pairs).items():
        print(f"{net:<12} {value * 1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
