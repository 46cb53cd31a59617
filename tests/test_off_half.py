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
