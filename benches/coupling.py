"""Extracted coupling from the phase nets to the hold node, read from the cell netlist under test."""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# VICTIMS AND AGGRESSORS
# Net names as the schematic gives them; the extraction keeps them for ports. Every victim of a cell
# is a name of the one hold node (x and xfb are joined one level up), so the sum over them is what
# moves the trip point. The sampled bottom plate bp is summed apart: a phase edge on it before smp
# opens leaves the sample short, and one at compare start delays the decision.
CELLS = {
    "legramp_sample": {"victims": ["x"], "plates": ["bp"], "phases": ["smp", "smp_b", "cmp", "cmp_b", "az", "az_b"]},
    "legramp_stage1": {"victims": ["x", "xfb"], "plates": [], "phases": ["az", "az_b"]},
}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(netlist, cell):
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == cell
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no complete subcircuit {cell}")


def capacitors(lines):
    """Sums the capacitor elements between each pair of nets, in fF."""
    pairs = defaultdict(float)
    nets = set()
    for line in lines:
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0][0] in "Cc":
            for field in fields[1:]:
                nets.add(field)
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        value = fields[3].split("=")[-1]
        first, second = fields[1], fields[2]
        nets.update((first, second))
        pairs[frozenset((first, second))] += farads(value) * 1e15
    return pairs, nets


def coupling(netlist, cell):
    plan = CELLS[cell]
    pairs, nets = capacitors(subcircuit(netlist, cell))
    figures = {}
    hold = 0.0
    for victim in plan["victims"] + plan["plates"]:
        if victim not in nets:
            raise ValueError(f"{cell} has no net {victim}")
        total = 0.0
        for phase in plan["phases"]:
            if phase not in nets:
                raise ValueError(f"{cell} has no net {phase}")
            value = pairs.get(frozenset((victim, phase)), 0.0)
            figures[f"{phase}_to_{victim}_ff"] = value
            total += value
        figures[f"phases_to_{victim}_ff"] = total
        figures[f"{victim}_total_ff"] = sum(value for pair, value in pairs.items() if victim in pair)
        if victim in plan["victims"]:
            hold += total
    figures["phases_to_hold_ff"] = hold
    return figures


# BANK
# In the extracted bank a column's own nets carry its instance name (xstrip15_xcore_x); the phase
# lines are the bank's. The victim is the far-end column 15 and its neighbour column 14.
VICTIM = "xstrip15_"
NEIGHBOUR = "xstrip14_"
BANK_PHASES = ["smp", "cmp", "az", VICTIM + "xcore_smp_b", VICTIM + "xcore_cmp_b", VICTIM + "xcore_az_b"]


def bank_coupling(netlist):
    pairs, nets = capacitors(subcircuit(netlist, "legramp_bank"))
    hold = VICTIM + "xcore_x"
    for net in [hold, *BANK_PHASES]:
        if net not in nets:
            raise ValueError(f"legramp_bank has no net {net}")
    figures = {}
    figures["phases_to_hold_ff"] = sum(pairs.get(frozenset((hold, phase)), 0.0) for phase in BANK_PHASES)
    neighbour = {}
    others = 0.0
    for pair, value in pairs.items():
        if hold not in pair or len(pair) != 2:
            continue
        (other,) = pair - {hold}
        if other.startswith(NEIGHBOUR):
            neighbour[other] = neighbour.get(other, 0.0) + value
        elif other.startswith("xstrip") and not other.startswith(VICTIM):
            others += value
    figures["x_to_neighbour_ff"] = sum(neighbour.values())
    figures["x_to_other_columns_ff"] = others
    for net, value in sorted(neighbour.items(), key=lambda item: -item[1])[:3]:
        figures[f"x_to_{net}_ff"] = value
    figures["x_total_ff"] = sum(value for pair, value in pairs.items() if hold in pair)
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in [*CELLS, "legramp_bank"]:
        raise SystemExit(f"usage: coupling.py {' | '.join([*CELLS, 'legramp_bank'])}")
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SystemExit("coupling: SIGNOFF_NETLIST names no file")
    try:
        text = Path(path).read_text()
        figures = bank_coupling(text) if sys.argv[1] == "legramp_bank" else coupling(text, sys.argv[1])
    except ValueError as error:
        raise SystemExit(f"coupling: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
