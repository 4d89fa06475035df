import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_symbol_pins_follow_the_subcircuit():
    symbol = (ROOT / "xschem/regulator.sym").read_text()
    pins = re.findall(r"(?m)^B 5 [-0-9. ]+\{name=(\w+) dir=(\w+)\}", symbol)
    header = next(line for line in (ROOT / "netlist/regulator.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt"))
    assert [name for name, _ in pins] == header.split()[2:]
    assert dict(pins) == {"vin": "in", "vout": "out", "gnd": "inout"}
    assert 'format="@name @pinlist @symname"' in symbol
