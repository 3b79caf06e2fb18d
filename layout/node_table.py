#!/usr/bin/env python3
"""Wiring capacitance of the ring nodes in an extracted core, summed by what each couples to."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from core_phase_post import capacitors  # noqa: E402
from measure import MeasureError  # noqa: E402

STAGES = 5
RING = [f"n{stage}" for stage in range(STAGES)]
STAGE_NODES = ["sp", "se", "ne", "sn"]

# buffer k takes node BUFFER_INPUT[k] and drives ph{k}
BUFFER_INPUT = ["n0", "n2", "n4", "n1", "n3"]

KINDS = ["vss", "vdd", *RING, "se", "ne", "sp", "sn", "buffer", "rest"]


def coupling(path, cell="core"):
    """Capacitance between every pair of nets, in farads, as a dict of dicts."""
    pairs = defaultdict(lambda: defaultdict(float))
    for first, second, value in capacitors(path, cell):
        if first == second:
            continue
        pairs[first][second] += value
        pairs[second][first] += value
    return pairs


def kind_of(node, other):
    """What the ring node couples to through one neighbour net."""
    stage = int(node[1:])
    buffer = BUFFER_INPUT.index(node)
    if other in ("vss", "vdd") or other in RING:
        return other
    for group in STAGE_NODES:
        if other == f"x{stage}_{group}":
            return group
    if other in (f"ph{buffer}", f"xb{buffer}_mid"):
        return "buffer"
    return "rest"


def ring_table(pairs):
    """Each ring node's wiring by kind, in femtofarads, with its total."""
    missing = [node for node in RING if node not in pairs]
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)}")
    table = {}
    for node in RING:
        row = dict.fromkeys(KINDS, 0.0)
        for other, value in pairs[node].items():
            row[kind_of(node, other)] += value * 1e15
        row["total"] = sum(row[kind] for kind in KINDS)
        table[node] = row
    return table


def stage_table(pairs):
    """Total wiring of each stage's inner nodes, in femtofarads."""
    table = {}
    for group in STAGE_NODES:
        names = [f"x{stage}_{group}" for stage in range(STAGES)]
        missing = [name for name in names if name not in pairs]
        if missing:
            raise MeasureError(f"no capacitance on {', '.join(missing)}")
        table[group] = [sum(pairs[name].values()) * 1e15 for name in names]
    return table


def render(ring, stages):
    lines = ["| node | " + " | ".join(KINDS) + " | total |",
             "|---" * (len(KINDS) + 2) + "|"]
    for node, row in ring.items():
        cells = [f"{row[kind]:.2f}" for kind in KINDS]
        lines.append(f"| {node} | " + " | ".join(cells) + f" | {row['total']:.2f} |")
    lines.append("")
    lines.append("| stage node | " + " | ".join(f"stage {stage}" for stage in range(STAGES)) + " |")
    lines.append("|---" * (STAGES + 1) + "|")
    for group, values in stages.items():
        lines.append(f"| {group} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)
    try:
        pairs = coupling(args.netlist, args.cell)
        print(render(ring_table(pairs), stage_table(pairs)))
    except MeasureError as error:
        print(f"node_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
