#!/usr/bin/env python3
"""Opens the loop of the regulator's netlist at the pass gate and runs benches/loop.spice on it.

Run by signoff as the loop bench, in $SIGNOFF_DIR. The drawn regulator comes out of the extraction as
one flat subcircuit, so the break is made in the netlist: the gate terminal of every device whose gate is
the pass gate (the pass fingers, the amplifier's pass replica, the start-up's lift) moves to a new net
gatep, and the probes join gatep to gate, so that every loop through the pass gate is cut at once. The
devices that drive the net (by their drains) and its capacitors stay on gate. On the schematic the
replica sits inside the core's amplifier, where the net has another name, so the schematic is refused.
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
    """The netlist with every gate on the regulator's pass gate moved from gate to gatep."""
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
        if model == "pass" and len(nodes) == 5 and nodes[1].lower() == "gate":
            cells += 1
            continue
        if not re.fullmatch(r"sg13_(hv|lv)_[np]mos", model) or len(nodes) != 4 or nodes[1].lower() != "gate":
            continue
        # the extraction may give a finger's drain and source either way round
        if model == "sg13_hv_pmos" and sorted(n.lower() for n in (nodes[0], nodes[2])) == ["vin", "vout"]:
            fingers += 1
            match = re.search(r"(?i)\bw=([0-9.eE+-]+)(u?)", line)
            if not match:
                raise ModelError(f"pass finger with no width: {line}")
            width += float(match[1]) * (1e-6 if match[2] else 1.0)
        words = line.split()
        # the second word after the name is the gate
        words[2] = "gatep"
        lines[i] = " ".join(words)

    if cells:
        raise ModelError("the pass gate is a port of the pass cell here, and the amplifier's replica on it "
                         "is inside the core; the loop is opened only on the flat extraction")
    if not fingers:
        raise ModelError("found no pass fingers in the regulator")
    if abs(width - 80e-6) > 0.01e-6:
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
