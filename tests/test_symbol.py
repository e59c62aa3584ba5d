import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def test_symbol_pins_follow_the_port_order():
    symbol = (ROOT / "xschem" / "volley_rx.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", symbol, re.M)
    top = (ROOT / "spice" / "volley_rx.spice").read_text()
    assert pins == subckt_ports(top, "volley_rx")
