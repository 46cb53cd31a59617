import math

import numpy as np
import pytest

from ribar import steady

N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8"


def plot(nmos_offset, pmos_offset):
    t = np.linspace(0, 1e-9, 2001)
    wave = np.sin(2 * math.pi * 1e9 * t)
    return {"time": t, "a": 0.5 * wave, "gn": nmos_offset - 0.5 * wave, "vhi": np.full_like(t, 1.0),
            "b": 1.0 - 0.5 * wave, "gp": 1.0 - pmos_offset + 0.5 * wave, "gaux": np.full_like(t, 0.9)}


def devices():
    return {"x.s1.xm1": (N, ["a", "gn", "0", "0"], 20.0),
            "x.s1.xm2": (N, ["a", "gn", "0", "0"], 20.0),
            "x.s1.xm3": (P, ["b", "gp", "vhi", "vhi"], 40.0),
            "x.s1.xm4": (P, ["b", "gp", "vhi", "vhi"], 40.0),
            "x.s1.xm5": (N, ["a", "gaux", "0", "0"], 0.42)}


def test_nmos_sets_the_figure():
    volts, device = steady.off_half_vgs(plot(0.3, 0.2), devices(), (0, 1e-9))
    assert volts == pytest.approx(0.3, abs=2e-3)
    assert device in ("x.s1.xm1", "x.s1.xm2")


def test_pmos_sets_the_figure():
    volts, device = steady.off_half_vgs(plot(0.1, 0.25), devices(), (0, 1e-9))
    assert volts == pytest.approx(0.25, abs=2e-3)
    assert device in ("x.s1.xm3", "x.s1.xm4")


def test_no_devices_fails():
    with pytest.raises(steady.BenchError):
        steady.off_half_vgs(plot(0.3, 0.2), {}, (0, 1e-9))


def test_missing_node_fails():
    data = plot(0.3, 0.2)
    del data["gn"]
    with pytest.raises(Exception):
        steady.off_half_vgs(data, devices(), (0, 1e-9))


def test_extracted_fingers_are_main_devices():
    # each 5 um finger is a device of its own; the 0.42 um auxiliary device stays out
    fingers = {f"x.x{i}": (N, ["a", "gn", "0", "0"], 5.0) for i in range(4)}
    fingers.update({f"x.x{i}": (P, ["b", "gp", "vhi", "vhi"], 5.0) for i in range(4, 12)})
    fingers["x.x12"] = (N, ["a", "gaux", "0", "0"], 0.42)
    volts, device = steady.off_half_vgs(plot(0.3, 0.2), fingers, (0, 1e-9))
    assert volts == pytest.approx(0.3, abs=2e-3)
    assert device in {f"x.x{i}" for i in range(4)}


def test_rectifier_devices_read_the_flat_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt rectifier rf_p rf_n vstore vss\n"
                     "X0 x1_a x1_gna vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
                     "X1 x1_a rf_p sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2\n"
                     "Cw0 x1_a vss 1f\n.ends rectifier\n")
    devices = steady.rectifier_devices(cells)
    assert devices == {"xdut.xrect.x0": ("sky130_fd_pr__nfet_01v8_lvt", ["xdut.xrect.x1_a", "xdut.xrect.x1_gna", "0", "0"], 5.0)}


def test_rectifier_devices_without_the_cell_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt clamp vstore vss\n.ends clamp\n")
    with pytest.raises(Exception):
        steady.rectifier_devices(cells)


def test_finger_listed_source_first():
    # extraction may name the rail terminal first; the body tells which one is the source
    fingers = {"x.x0": (N, ["0", "gn", "a", "0"], 5.0), "x.x1": (P, ["vhi", "gp", "b", "vhi"], 5.0)}
    volts, device = steady.off_half_vgs(plot(0.3, 0.2), fingers, (0, 1e-9))
    assert volts == pytest.approx(0.3, abs=2e-3)
    assert device == "x.x0"
