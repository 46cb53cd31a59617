import pytest

from ribar import results

SPECS = {
    "pce_m10dbm_20k": {"name": "pce_m10dbm_20k", "min": 20, "unit": "%"},
    "detector_current": {"name": "detector_current", "max": 300, "unit": "nA", "corners": ["tt"]},
    "pg_threshold_sigma": {"name": "pg_threshold_sigma", "max": 0.025, "unit": "V", "statistic": "sigma"},
    "coldstart_model": {"name": "coldstart_model", "max": 30, "unit": "us"},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def row(table, name):
    return next(line for line in table.splitlines() if line.startswith(f"| {name} |")).split(" | ")


def test_each_figure_lands_under_its_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "pce_m10dbm_20k,ff_hot,71.27,%,schematic\n"
                           "pce_m10dbm_20k,tt,67.31,%,schematic\n"
                           "detector_current,tt,248.9,nA,schematic\n"
                           'pg_threshold_sigma,"tt, sigma of 30 samples",0.01537,V,schematic\n')
    table = results.table(results.read_values(path), SPECS, "run 1", "the schematic netlists")
    assert row(table, "pce_m10dbm_20k")[3:6] == ["67.31", "not run at this corner", "71.27 |"]
    assert row(table, "detector_current")[4] == "not a corner of the row"
    assert row(table, "pg_threshold_sigma")[3:5] == ["0.01537", "not run at this corner"]
    assert row(table, "coldstart_model")[3] == "no figure"


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit\npce_m10dbm_20k,tt,67.31,%\n")
    with pytest.raises(SystemExit, match="netlist"):
        results.read_values(path)


@pytest.mark.parametrize("value", ["", "n/a", "nan"])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    path = write(tmp_path, f"row,where,value,unit,netlist\npce_m10dbm_20k,tt,{value},%,schematic\n")
    with pytest.raises(SystemExit):
        results.read_values(path)


def test_samples_give_their_range_in_either_order(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "pce_m10dbm_20k,tt sample 1,0.91,%,schematic\n"
                           "pce_m10dbm_20k,tt sample 2,0.83,%,schematic\n"
                           "pce_m10dbm_20k,tt sample 3,0.88,%,schematic\n")
    table = results.table(results.read_values(path), SPECS, "run 1", "the schematic netlists")
    assert row(table, "pce_m10dbm_20k")[3] == "0.83 to 0.91 (3 samples)"
