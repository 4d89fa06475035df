#!/usr/bin/env python3
"""Adds the estimated n-well junctions to Magic's extracted netlists.

    wells.py SCHEMATICS EXTRACTED OUT CELL ...

The kit's extraction has no n-well capacitance, and LVS takes no plain capacitor, so a leaf's schematic
(SCHEMATICS/LEAF.spice) carries each estimate as a comment line '*well: NAME NET1 NET2 VALUE'. For
every CELL this writes OUT/CELL.spice, the netlist from EXTRACTED/CELL.spice with the estimates of
every leaf under CELL added before its .ends, on the flat net names that the extraction uses (x1/n as
x1_n). A cell with no estimates under it is copied as it is.
"""
import re
import sys
from pathlib import Path

WELL = re.compile(r"^\*well:\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class WellError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    """Every subcircuit of the schematics: its ports, instances (name, nodes, cell) and well lines."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise WellError(f"{path}: .subckt with no name")
                current = {"ports": [w for w in words[2:] if "=" not in w], "instances": [], "wells": []}
                cells[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and line.startswith("*well:"):
                match = WELL.match(line)
                if not match:
                    raise WellError(f"{path}: garbled well line: {line}")
                current["wells"].append(match.groups())
            elif current is not None and words[0][:1].lower() == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def wells_under(cells, name, nets=None, prefix=""):
    """The estimates under cell name, with their nets as the flat extraction of name spells them."""
    cell = cells[name]
    if nets is None:
        nets = {port: port for port in cell["ports"]}

    def flat(net):
        return nets.get(net, prefix + net)

    found = [(prefix + label, flat(a), flat(b), value) for label, a, b, value in cell["wells"]]
    for instance, nodes, child in cell["instances"]:
        if child not in cells:
            continue
        ports = cells[child]["ports"]
        if len(ports) != len(nodes):
            raise WellError(f"{instance} has {len(nodes)} nodes, {child} has {len(ports)} ports")
        inner = {port: flat(node) for port, node in zip(ports, nodes)}
        found += wells_under(cells, child, inner, f"{prefix}{instance}_")
    return found


def add_wells(text, cell, wells):
    """The extracted subcircuit with the estimates before its .ends; every net must be in it already."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)), None)
    if start is None:
        raise WellError(f"the extraction holds no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[i])), None)
    if end is None:
        raise WellError(f"the subcircuit {cell} has no .ends")
    body = logical_lines("\n".join(lines[start:end]))
    known = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    added = []
    for label, a, b, value in wells:
        for net in (a, b):
            if net.lower() not in known:
                raise WellError(f"well estimate {label}: net {net} is not in the extraction of {cell}")
        added.append(f"c{label.lstrip('cC')}_well {a} {b} {value}")
    if added:
        added.insert(0, "* estimated n-well junctions, added by scripts/wells.py")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main(argv):
    if len(argv) < 5:
        raise WellError("usage: wells.py SCHEMATICS EXTRACTED OUT CELL ...")
    schematics, extracted, out, names = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4:]
    cells = read_subcircuits(schematics)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in cells:
            raise WellError(f"no schematic of {name} in {schematics}")
        source = extracted / f"{name}.spice"
        if not source.is_file():
            raise WellError(f"{source}: file not found")
        wells = wells_under(cells, name)
        (out / f"{name}.spice").write_text(add_wells(source.read_text(), name, wells))
        print(f"{name}: {len(wells)} well estimates")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        sys.exit(1)
