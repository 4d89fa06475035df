#!/usr/bin/env python3
"""Opens the loop of the regulator's netlist at the pass gate and runs benches/loop.spice on it.

Run by signoff as the loop bench, in $SIGNOFF_DIR. The drawn regulator comes out of the extraction as
one flat subcircuit, so the break is made in the netlist: the gate terminals of the pass device (or the
pass cell's gate port, on the schematic) move to a new net gatep, and the probes join gatep to gate.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ModelError, Runner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("vout_tran_v", "vout_op_v", "fu_hz", "pm_deg", "dc_gain_db", "gm_db")
PROBES = ["vprobe gatep gate dc 0 ac 0", "iprobe gnd gatep dc 0 ac 0"]


def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nodes_and_model(line):
    """An instance line's nodes and the model or subcircuit it names (the last word before name=value)."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise ModelError(f"instance line with no nodes: {line}")
    return words[:-1], words[-1].lower()


def open_loop(text):
    """The netlist with the regulator's pass gate split from gate onto gatep, and the total width moved."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+regulator\s", line)]
    if len(starts) != 1:
        raise ModelError(f"the netlist holds {len(starts)} subcircuits named regulator, not one")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[i])), None)
    if end is None:
        raise ModelError("the regulator's subcircuit has no .ends")

    fingers, cells, width = 0, 0, 0.0
    for i in range(start + 1, end):
        line = lines[i]
        if not line[:1].lower() == "x":
            continue
        nodes, model = nodes_and_model(line)
        # the extraction may give a finger's drain and source either way round
        if model == "sg13_hv_pmos" and [n.lower() for n in nodes] in (["vout", "gate", "vin", "vin"],
                                                                      ["vin", "gate", "vout", "vin"]):
            fingers += 1
            match = re.search(r"(?i)\bw=([0-9.eE+-]+)(u?)", line)
            if not match:
                raise ModelError(f"pass finger with no width: {line}")
            width += float(match[1]) * (1e-6 if match[2] else 1.0)
        elif model == "pass" and len(nodes) == 5 and nodes[1].lower() == "gate":
            cells += 1
        else:
            continue
        words = line.split()
        # the second word after the name is the gate in both cases
        words[2] = "gatep"
        lines[i] = " ".join(words)

    if fingers and cells or not (fingers or cells):
        raise ModelError(f"found {fingers} pass fingers and {cells} pass cells in the regulator, "
                         "expected one or the other")
    if cells > 1:
        raise ModelError(f"found {cells} pass cells in the regulator")
    if fingers and abs(width - 80e-6) > 0.01e-6:
        raise ModelError(f"the pass fingers add up to {width * 1e6:.3f} um, not 80 um")
    lines[end:end] = PROBES
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        iload = os.environ["SIGNOFF_ILOAD"]
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; signoff runs this as the loop bench") from None
    if not netlist.is_file():
        raise ModelError(f"{netlist}: file not found")
    opened = folder / "cells_open.spice"
    opened.write_text(open_loop(netlist.read_text()))
    text = Runner(folder, header, opened).run(ROOT / "benches/loop.spice", {"iload": iload}, "loop")
    for name in FIGURES:
        for value in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)[-1:]:
            print(f"{name} = {value}")
    if not re.search(r"(?m)^\s*pm_deg\s*=", text):
        raise ModelError("the loop deck printed no pm_deg")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
