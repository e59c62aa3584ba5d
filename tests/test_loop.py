import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from volleyrx import loop

SCHEMATIC = """
.subckt rx_integrator VDD VSS INP INN OUTP OUTN PRE_N INT FAST SLOW VBN VCAS INT_N
XM5P DP VCAS PP VSS sg13_lv_nmos w=0.65u l=2.5u ng=1 m=1
XM5N DN VCAS PN VSS sg13_lv_nmos w=0.65u l=2.5u ng=1 m=1
XM5PF DP VCASF PP VSS sg13_lv_nmos w=1.95u l=2.5u ng=3 m=1
XM5NF DN VCASF PN VSS sg13_lv_nmos w=1.95u l=2.5u ng=3 m=1
XM1P PN INP TAILI VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM1N PP INN TAILI VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM3B PN PP TAILX VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=1
XM4B PP PN TAILX VSS sg13_lv_nmos w=2.5u l=1u ng=1 m=1
XM3F PN PP TAILXF VSS sg13_lv_nmos w=7.5u l=1u ng=3 m=1
XM4F PP PN TAILXF VSS sg13_lv_nmos w=7.5u l=1u ng=3 m=1
XMDP DP INT_N OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""

# an extracted netlist numbers its devices, splits fingers and keeps dummies
EXTRACTED = """
* rx_integrator, extracted by Magic
.subckt rx_integrator VDD VSS INP INN OUTP OUTN PRE_N INT FAST SLOW VBN VCAS INT_N
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.2n ps=1m w=2u l=2u
X6 pn VCAS dn VSS sg13_lv_nmos ad=0.221p pd=1.98u
+ as=0.221p ps=1.98u w=0.65u l=2.5u
X11 dp VCAS pp VSS sg13_lv_nmos w=0.65u l=2.5u
X24 pn vcasf dn VSS sg13_lv_nmos w=0.65u l=2.5u
X27 pp vcasf dp VSS sg13_lv_nmos w=0.65u l=2.5u
X25 tailx pn pp VSS sg13_lv_nmos w=2.5u l=1u
X30 pp pn tailxf VSS sg13_lv_nmos w=2.5u l=1u
X31 pn pp tailx VSS sg13_lv_nmos w=2.5u l=1u
X2 taili INP pn VSS sg13_lv_nmos w=5u l=1u
X12 OUTP VSS cap_cmim l=10u w=10u
.ends
"""


def test_schematic_devices():
    found = loop.loop_devices(SCHEMATIC)
    assert sorted(found["pp"][0]) == ["xm4b", "xm4f"]
    assert sorted(found["pp"][1]) == ["xm5p", "xm5pf"]
    assert sorted(found["pn"][0]) == ["xm3b", "xm3f"]
    assert sorted(found["pn"][1]) == ["xm5n", "xm5nf"]


def test_extracted_devices_by_connection():
    found = loop.loop_devices(EXTRACTED)
    # x25 and x6 name their drain and source the other way round
    assert found["pp"] == (["x25", "x30"], ["x11", "x27"])
    assert found["pn"] == (["x31"], ["x6", "x24"])


def test_probes_name_both_stages():
    lines = loop.control(loop.loop_devices(SCHEMATIC), "31.25n", 1)
    text = "\n".join(lines)
    assert "save @n.xdut.xs1.xm4b.nsg13_lv_nmos[gm]" in text
    assert "save @n.xdut.xs2.xm5nf.nsg13_lv_nmos[gm]" in text
    assert "meas tran xs2pn_1 find ratio at=$&tmid2" in text
    assert "let cross = abs(@n.xdut.xs1.xm4b.nsg13_lv_nmos[gm]) + abs(" in text


@pytest.mark.parametrize("text", [
    "",
    ".subckt rx_integrator A B\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n",
    SCHEMATIC.replace("XM3B PN PP", "XM3B TAILX PP").replace("XM3F PN PP", "XM3F TAILX PP"),
    SCHEMATIC.replace("VCASF PP", "VBN PP").replace("VCAS PP", "VBN PP"),
    SCHEMATIC.replace("rx_integrator", "rx_other"),
])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        loop.loop_devices(text)


def test_figure():
    assert loop.figure("gain               =  7.637e-01\n") == pytest.approx(0.7637)
    with pytest.raises(ValueError):
        loop.figure("no figure here\n")
    with pytest.raises(ValueError):
        loop.figure("gain = 0.5\ngain = 0.6\n")


# loop gain at balance

def test_product_and_root_known_answer():
    products, product, root = loop.loop_figures({("xs2", "slow"): (0.25, 0.64)})
    assert products[("xs2", "slow")] == (pytest.approx(0.16), pytest.approx(0.4))
    assert product == pytest.approx(0.16)
    assert root == pytest.approx(0.4)


def test_sides_in_either_order():
    forward = loop.loop_figures({"s": (0.184, 0.977)})
    backward = loop.loop_figures({"s": (0.977, 0.184)})
    assert forward[1:] == pytest.approx(backward[1:])
    assert forward[2] == pytest.approx((0.184 * 0.977) ** 0.5)


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("sides", [(0.95, 0.81), (0.81, 0.95)])
def test_worst_over_stages_and_modes(position, sides):
    others = {("xs1", "fast"): (0.74, 0.73), ("xs2", "fast"): (0.5, 0.98),
              ("xs1", "slow"): (0.7, 0.75)}
    worst = {("xs2", "slow"): sides}
    ratios = {**worst, **others} if position == "first" else {**others, **worst}
    products, product, root = loop.loop_figures(ratios)
    assert product == pytest.approx(0.95 * 0.81)
    assert root == pytest.approx((0.95 * 0.81) ** 0.5)
    assert len(products) == 4


@pytest.mark.parametrize("ratios", [
    {},
    {"s": ()},
    {"s": (0.5,)},
    {"s": (0.5, 0.6, 0.7)},
    {"s": (0.5, 0.0)},
    {"s": (-0.5, -0.6)},
    {"s": (0.5, float("nan"))},
    {"s": (float("inf"), 0.5)},
])
def test_missing_or_garbled_ratios_fail(ratios):
    with pytest.raises(ValueError):
        loop.loop_figures(ratios)


RUN = """xs1pp_0             =  6.956e-01
xs1pn_0             =  7.459e-01
xs2pp_0             =  7.228e-01
xs2pn_0             =  7.532e-01
imbalance_0         =  2.517e-05
"""


def test_read_ratios():
    ratios = loop.read_ratios(loop.printed(RUN), 0)
    assert ratios == {"xs1": (0.6956, 0.7459), "xs2": (0.7228, 0.7532)}


@pytest.mark.parametrize("text", [
    "",
    RUN.replace("xs2pn_0", "xs2pn_1"),
    RUN.replace("7.228e-01", "failed"),
    RUN + "xs1pp_0 = 0.7\n",
])
def test_missing_or_garbled_run_fails(text):
    with pytest.raises(ValueError):
        loop.read_ratios(loop.printed(text), 0)


# balancing search

def saturating(offset, slope=40.0, limit=0.12):
    def imbalance(vid):
        return limit * math.tanh(slope * (vid - offset) / limit), vid
    return imbalance


@pytest.mark.parametrize("offset", [-2.4e-3, -0.67e-3, 0.0, 3e-3, 15e-3])
def test_balance_finds_the_input(offset):
    vid, result, trace = loop.balance(saturating(offset))
    assert abs(saturating(offset)(vid)[0]) <= loop.TOLERANCE
    assert result == vid
    assert trace[0][0] == 0.0
    assert len(trace) <= 10


def test_balance_against_the_guessed_slope():
    vid, _, trace = loop.balance(saturating(2e-3, slope=-30.0))
    assert vid == pytest.approx(2e-3, abs=loop.TOLERANCE / 30)


def test_balance_already_balanced():
    vid, _, trace = loop.balance(lambda vid: (0.2e-3, None))
    assert vid == 0.0 and len(trace) == 1


@pytest.mark.parametrize("imbalance", [
    lambda vid: (0.1, None),
    lambda vid: (0.1 if vid < 1e-3 else -0.1, None),
])
def test_balance_that_does_not_converge_fails(imbalance):
    with pytest.raises(ValueError, match="no balance in 6 runs"):
        loop.balance(imbalance, runs=6)


def test_balance_refuses_nan():
    with pytest.raises(ValueError):
        loop.balance(lambda vid: (float("nan"), None))


def test_balance_deck():
    found = loop.loop_devices(SCHEMATIC)
    text = "\n".join(loop.balance_control(found, "250n", 0, -2.4e-3))
    assert "alterparam vid=-0.0024" in text
    assert "save xdut.xs2.pp xdut.xs2.pn" in text
    assert "let imbalance = v(xdut.xs2.pp) - v(xdut.xs2.pn)" in text
    assert "meas tran imbalance_0 find imbalance at=$&tmid2" in text
    assert "gain" not in text
    assert "vid" not in "\n".join(loop.control(found, "250n", 0))


def fake_runs(offsets, drop=None):
    """simulate() for run_balanced: each mode's S2 is off by a saturating curve of its own."""
    def simulate(folder, name, text):
        mode = int(re.search(r"alterparam mode=(\d)", text)[1])
        vid = float(re.search(r"alterparam vid=(\S+)", text)[1])
        error = saturating(offsets[mode])(vid)[0]
        lines = [f"xs1pp_{mode} = 0.70", f"xs1pn_{mode} = 0.74",
                 f"xs2pp_{mode} = {0.74 + 3 * error:.6g}", f"xs2pn_{mode} = {0.74 - 3 * error:.6g}",
                 f"imbalance_{mode} = {error:.6g}"]
        return "\n".join(line for line in lines if not line.startswith(drop or "-")) + "\n"
    return simulate


def test_run_balanced(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setattr(loop, "simulate", fake_runs({1: -0.67e-3, 0: -2.4e-3}))
    results = loop.run_balanced("bench/loop.sp", "header", netlist, "spice/volley_rx.spice",
                                tmp_path)
    assert results[1][0] == pytest.approx(-0.67e-3, abs=1e-4)
    assert results[0][0] == pytest.approx(-2.4e-3, abs=1e-4)
    xs2 = results[0][2]["xs2"]
    assert abs(xs2[0] - xs2[1]) <= 6 * loop.TOLERANCE


@pytest.mark.parametrize("drop", ["imbalance_0", "xs2pn_1"])
def test_run_balanced_missing_figure_fails(monkeypatch, tmp_path, drop):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setattr(loop, "simulate", fake_runs({1: 0.0, 0: 1e-3}, drop))
    with pytest.raises(ValueError):
        loop.run_balanced("bench/loop.sp", "header", netlist, "spice/volley_rx.spice", tmp_path)


def test_balanced_command_refuses_a_garbled_netlist(tmp_path):
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, "-m", "volleyrx", "loop", "bench/loop.sp", "--balance",
                           "--header", "header", "--netlist", "tests/cases/empty.txt",
                           "--top", "spice/volley_rx.spice", "--dir", str(tmp_path)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode != 0
    assert "product" not in done.stdout and "root" not in done.stdout
