import os
from pathlib import Path

import pytest

from volleyrx.gates import to_spice

CASES = Path(__file__).resolve().parent / "cases"
CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_small_netlist():
    text = to_spice((CASES / "gates_small.v").read_text(), CELLS, "top", "test")
    assert lines(text) == [
        ".subckt top VDD VSS A CLK Y Q",
        "x_1_ n_0 A VDD VSS sg13g2_inv_1",
        "x_2_ Y n_0 _0_ VDD VSS sg13g2_nand2_1",
        "x_3_ _0_ VDD VSS sg13g2_tiehi",
        "x_4_ Q _4__q_n CLK Y _0_ VDD VSS sg13g2_dfrbp_1",
        ".ends top",
    ]


@pytest.mark.parametrize("change, message", [
    ((".B(_0_)", ".B(1'b1)"), "tie cells"),
    (("sg13g2_nand2_1 _2_", "nokit_nand2 _2_"), "not in the cell library"),
    ((".CLK(clk),", ""), "not connected"),
    ((".A(a),\n    .Y(n[0])", ".A(a),\n    .Z(n[0])"), "does not have"),
    (("module top", "module other"), "no module top"),
])
def test_bad_netlist_is_refused(change, message):
    text = (CASES / "gates_small.v").read_text().replace(*change)
    with pytest.raises(ValueError, match=message):
        to_spice(text, CELLS, "top", "test")


def test_kit_library_has_every_cell_of_the_logic():
    root = Path(__file__).resolve().parent.parent
    netlist = root / "build" / "ctrl" / "rx_ctrl.v"
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; make netlists writes it")
    text = to_spice(netlist.read_text(), library.read_text(), "rx_ctrl", "test")
    assert ".subckt rx_ctrl VDD VSS CLK EN MODE D DOUT READY MODE_Q" in text
