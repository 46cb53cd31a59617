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
