import pytest

from ribar import netlist

CELLS = """
** sch_path: leaf.sch
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XC1 a inner sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C1 inner vss 2f
.ends
"""
ABOVE = """
.subckt pair p n out vss
x1 p n vss leaf
x2 n out vss leaf
.ends pair
"""


def test_flatten_names_nodes_as_ngspice_does():
    circuits = netlist.subcircuits(CELLS, ABOVE)
    devices = netlist.flatten(circuits, "xdut", "pair", ["rf_p", "rf_n", "vstore", "0"])
    assert devices["xdut.x1.xm1"] == ("sky130_fd_pr__nfet_01v8_lvt", ["rf_p", "rf_n", "0", "0"], 2.0)
    assert devices["xdut.x2.xm1"][1] == ["rf_n", "vstore", "0", "0"]
    assert devices["xdut.x1.xc1"][1] == ["rf_p", "xdut.x1.inner"]
    assert "xdut.x1.c1" not in devices
    assert len(devices) == 4


def test_wrong_port_count_fails():
    circuits = netlist.subcircuits(CELLS, ABOVE)
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(circuits, "xdut", "pair", ["rf_p", "rf_n", "0"])


def test_missing_subcircuit_fails():
    circuits = netlist.subcircuits(ABOVE)
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(circuits, "xdut", "pair", ["rf_p", "rf_n", "vstore", "0"])


def test_stray_continuation_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits("+ W=1\n")


def test_garbled_width_fails():
    circuits = netlist.subcircuits(".subckt bad a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=wide L=0.15\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(circuits, "x", "bad", ["p", "q"])


EXTRACTED = """
* rectifier, extracted by Magic
.subckt rectifier rf_p rf_n vstore vss
X0 x1_b x1_gnb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X5 x1_b rf_n sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X12 x1_gnb x1_b mid mid sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 mid rf_n 1.2475e-15
.ends rectifier
"""


def test_flat_extracted_cell_keeps_flattened_names():
    devices = netlist.flatten(netlist.subcircuits(EXTRACTED), "xdut.xrect", "rectifier", ["rf_p", "rf_n", "vstore", "0"])
    assert devices["xdut.xrect.x0"] == ("sky130_fd_pr__nfet_01v8_lvt", ["xdut.xrect.x1_b", "xdut.xrect.x1_gnb", "0", "0"], 5.0)
    assert devices["xdut.xrect.x5"][1] == ["xdut.xrect.x1_b", "rf_n"]
    assert devices["xdut.xrect.x12"][2] == 0.42
    assert len(devices) == 3
