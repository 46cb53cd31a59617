import shutil
from pathlib import Path

import matplotlib.image
import pytest

from ribar import datasheet

CASES = Path(__file__).parent / "cases/datasheet"
ROOT = Path(__file__).resolve().parent.parent


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def specs():
    return datasheet.spec_rows(ROOT / "signoff/ribar.limits.toml", ROOT / "signoff/ribar.toml")


def table():
    rows = specs()
    return datasheet.characteristics(rows, datasheet.read_values(CASES / "values.csv", rows))


def inputs(tmp_path):
    """A copy of the cases that a test may break."""
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def run(folder, out):
    datasheet.main(["--values", str(folder / "values.csv"), "--values-run", "signoff run signoff/ribar.toml",
                    "--values-commit", "3333333", "--sweeps", str(folder / "sweeps"),
                    "--records", str(folder / "records"), "--out", str(out)])


# min, typical and max

def test_min_typ_max_over_corners():
    text = table()
    assert cells(text, "pce_m10dbm_20k")[4:9] == ["59.5", "67.5", "73.4", "tt, ss_cold, ff_hot", "yes"]
    assert cells(text, "switch_drop")[4:7] == ["13.4", "16.5", "21"]


def test_one_corner_over_its_limit_fails_the_row():
    assert cells(table(), "stress_max")[4:9] == ["1.53", "1.67", "1.97", "tt, ss_cold, ff_hot", "no"]


def test_sampled_row_takes_every_sample_and_the_tt_mean():
    text = table()
    assert cells(text, "pg_threshold_rise")[4:9] == ["0.83", "1.15", "1.49", "tt, ss_cold, ff_hot (2 samples each)", "no"]
    assert cells(text, "pg_threshold_sigma")[2] == "sigma at most 0.025"
    assert cells(text, "pg_threshold_sigma")[4:7] == ["0.015", "0.05", "0.05"]


def test_row_without_value_is_not_measured():
    text = table()
    assert cells(text, "coldstart_model")[4:10] == ["not measured"] * 3 + ["none", "not measured", "model"]
    assert cells(text, "pce_m20dbm_100k")[2] == "at least 10 (stretch)"


def test_source_of_each_bench():
    text = table()
    assert cells(text, "pce_m10dbm_20k")[9] == datasheet.EXTRACTED
    assert cells(text, "coldstart_corners")[9] == datasheet.EXTRACTED
    assert cells(text, "switch_drop")[9] == "schematic"
    assert cells(text, "model_agreement")[9] == "model"


# inputs that must fail

def test_missing_records_fail(tmp_path):
    folder = inputs(tmp_path)
    (folder / "records/coldstart_vs_power.csv").unlink()
    with pytest.raises(SystemExit, match="coldstart_vs_power.csv is missing"):
        run(folder, tmp_path / "out")
    assert not (tmp_path / "out/datasheet.md").exists()


def test_empty_values_fail(tmp_path):
    folder = inputs(tmp_path)
    (folder / "values.csv").write_text("")
    with pytest.raises(SystemExit, match="empty"):
        run(folder, tmp_path / "out")


def test_values_with_header_only_fail(tmp_path):
    folder = inputs(tmp_path)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no values"):
        run(folder, tmp_path / "out")


def test_garbled_sweep_point_fails(tmp_path):
    folder = inputs(tmp_path)
    path = folder / "sweeps/sweep.csv"
    path.write_text(path.read_text().replace("1.16,67.5", "1.16,"))
    with pytest.raises(SystemExit, match="is not a number"):
        run(folder, tmp_path / "out")


def test_provenance_without_commit_fails(tmp_path):
    folder = inputs(tmp_path)
    (folder / "sweeps/provenance.txt").write_text("command: make sweeps\n")
    with pytest.raises(SystemExit, match="commit"):
        run(folder, tmp_path / "out")


def test_unknown_row_fails(tmp_path):
    folder = inputs(tmp_path)
    with open(folder / "values.csv", "a") as handle:
        handle.write("gain_db,tt,12,dB,schematic\n")
    with pytest.raises(SystemExit, match="gain_db"):
        run(folder, tmp_path / "out")


# the whole document

def test_datasheet_names_runs_and_marks_unconverged_points(tmp_path):
    run(CASES, tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    assert "`signoff run signoff/ribar.toml` at commit 3333333" in text
    assert "`make sweeps` at commit 1111111" in text
    assert "`test case written by hand, not a run` at commit 2222222" in text
    assert "Every one of the 6 searches converged." in text
    assert "1 of the 6 searches did not converge" in text
    assert ("| -10 | 1.72 | 1.78 (not converged at -9.71 dBm: residual 2.5%, drift 1.8 mV) | 1.6 |") in text
    assert "Hollow markers above the dotted line mark the 2 runs in which pg did not rise." in text
    for name in specs():
        assert f"| {name} |" in text
    for name in ("datasheet_pce.png", "datasheet_vstore.png", "datasheet_coldstart.png"):
        assert matplotlib.image.imread(tmp_path / name).shape[:2] == (400, 600)


def test_sweep_plots_alone_write_no_datasheet(tmp_path):
    datasheet.main(["--only-sweeps", "--sweeps", str(CASES / "sweeps"), "--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["datasheet_pce.png", "datasheet_vstore.png"]


def test_datasheet_without_values_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="command and commit"):
        datasheet.main(["--values", str(CASES / "values.csv"), "--values-run", "signoff run signoff/ribar.toml",
                        "--sweeps", str(CASES / "sweeps"), "--records", str(CASES / "records"), "--out", str(tmp_path)])


def test_run_on_uncommitted_changes_fails(tmp_path):
    folder = inputs(tmp_path)
    (folder / "records/provenance.txt").write_text("command: make records\ncommit: 1234567-dirty\n")
    with pytest.raises(SystemExit, match="uncommitted"):
        run(folder, tmp_path / "out")
