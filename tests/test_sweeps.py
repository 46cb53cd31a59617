import math

import pytest

from ribar import sweeps
from ribar.benches import sweep


def test_start_voltage_and_its_bounds():
    assert sweep.start_voltage(-10, 20e3) == pytest.approx(math.sqrt(0.25 * 1e-4 * 20e3))
    assert sweep.start_voltage(-5, 100e3) == sweep.PRECHARGE_MAX_V
    assert sweep.start_voltage(-40, 20e3) == sweep.PRECHARGE_MIN_V


def test_label_names_load_and_power():
    assert sweep.label(-7.0, 20e3) == "r20k_m7dbm"
    assert sweep.label(-12.0, 100e3) == "r100k_m12dbm"


def write(tmp_path, corner, text):
    folder = tmp_path / corner / "spec/sweep" / corner
    folder.mkdir(parents=True)
    (folder / "sweep.csv").write_text(text)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sweep points at ss_cold"):
        sweeps.corner_points("ss_cold", tmp_path)


def test_points_of_another_corner_fail(tmp_path):
    write(tmp_path, "tt", ",".join(sweep.COLUMNS) + "\nff_hot,-10,-9.98,20000,1.2,73,1,0.5,0.2,9\n")
    with pytest.raises(SystemExit, match="another corner"):
        sweeps.corner_points("tt", tmp_path)


def test_header_alone_fails(tmp_path):
    write(tmp_path, "tt", ",".join(sweep.COLUMNS) + "\n")
    with pytest.raises(SystemExit, match="no points"):
        sweeps.corner_points("tt", tmp_path)


def test_unconverged_point_is_kept(tmp_path):
    write(tmp_path, "tt", ",".join(sweep.COLUMNS) + "\ntt,-5,-5.3,100000,1.79,20,0,3.1,2.0,30\n")
    assert sweeps.corner_points("tt", tmp_path)[0]["converged"] == "0"


def test_store_on_the_clamp_steers_by_the_whole_run_first():
    assert [name for _, name in sweep.steerings(1.55)] == ["whole", "window"]
    assert [name for _, name in sweep.steerings(0.8)] == ["window", "whole"]
