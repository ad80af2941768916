"""Wiring capacitance of each ring node in an extracted netlist.

Sums every capacitor that touches a node. Device capacitance is carried by the
devices themselves in Magic's netlist, so only C elements are counted.
"""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class WiringError(Exception):
    pass


def value_of(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise WiringError(f"not a capacitance: {text}")
    number, unit = found.groups()
    return float(number) * SCALE[unit or ""]


def read_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def wiring(text):
    """Capacitance from each net to every other net, in farads."""
    coupling = defaultdict(lambda: defaultdict(float))
    for line in read_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"capacitor line too short: {line}")
        first, second, value = fields[1], fields[2], value_of(fields[3])
        if value < 0:
            raise WiringError(f"negative capacitance: {line}")
        if first == second:
            continue
        coupling[first][second] += value
        coupling[second][first] += value
    return coupling


def table(coupling, nodes, top=4):
    rows = []
    for node in nodes:
        if node not in coupling:
            raise WiringError(f"no capacitor touches {node}")
        others = sorted(coupling[node].items(), key=lambda item: -item[1])
        total = sum(value for _, value in others)
        rows.append((node, total, others[:top]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default="build/extracted/ring.spice")
    parser.add_argument("--nodes", default="n0 n1 n2 n3 n4 n5 n6 n7")
    parser.add_argument("--max-ff", type=float, help="fail when a node carries more")
    parser.add_argument("--spread-pct", type=float, help="fail when the nodes differ by more")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            rows = table(wiring(handle.read()), args.nodes.split())
    except (OSError, WiringError) as error:
        print(f"node_wiring: {error}", file=sys.stderr)
        return 1

    print(f"{'node':6} {'wiring fF':>10}  largest parts")
    for node, total, others in rows:
        parts = ", ".join(f"{name} {value * 1e15:.2f}" for name, value in others)
        print(f"{node:6} {total * 1e15:10.2f}  {parts}")
    totals = [total * 1e15 for _, total, _ in rows]
    low, high = min(totals), max(totals)
    spread = 100 * (high - low) / low if low > 0 else float("inf")
    print(f"range {low:.2f} to {high:.2f} fF, spread {spread:.2f} %")

    failed = False
    if args.max_ff is not None and high > args.max_ff:
        print(f"node_wiring: {high:.2f} fF is above {args.max_ff} fF", file=sys.stderr)
        failed = True
    if args.spread_pct is not None and spread > args.spread_pct:
        print(f"node_wiring: spread {spread:.2f} % is above {args.spread_pct} %", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
