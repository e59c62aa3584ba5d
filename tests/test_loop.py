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
