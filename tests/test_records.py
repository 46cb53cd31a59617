import math

import numpy as np
import pytest

from ribar import records


def plot_with_pg(rises_at, stop=100e-6):
    t = np.linspace(0, stop, 20001)
    store = 1.0 + 0.2 * np.sin(2 * np.pi * t / 50e-6)
    high = np.zeros_like(t, dtype=bool)
    for start in rises_at:
        high |= (t >= start) & (t < start + 5e-6)
    return {"time": t, "vstore": store, "pg": np.where(high, store, 0.0)}


def test_pg_events_counts_rises_and_their_period():
    events = records.pg_events(plot_with_pg([10e-6, 30e-6, 50e-6]))
    assert events["rises"] == 3
    assert events["t_pg_us"] == pytest.approx(10.0, abs=0.01)
    assert events["period_us"] == pytest.approx(20.0, abs=0.01)
    assert events["store_min_v"] == pytest.approx(0.8, abs=1e-3)


def test_pg_events_without_a_rise_gives_no_figures():
    events = records.pg_events(plot_with_pg([]))
    assert events["rises"] == 0
    assert math.isnan(events["t_pg_us"]) and math.isnan(events["period_us"])


def fit_folder(tmp_path, rows):
    corner = tmp_path / "spec/model/tt"
    corner.mkdir(parents=True)
    (corner / "model_card.sp").write_text(".model ribar ribar_model\n+ vth_rise=1.2\n+ vth_fall=0.9\n")
    (corner / "grid.csv").write_text("available_dbm,v,current_a,power_w,settle_a\n" + rows)
    for name in ("header.spice", "cells.spice"):
        (corner / name).write_text("* empty\n")
    return tmp_path


def test_delivered_power_averages_below_the_threshold_and_interpolates_in_db(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "OUT", tmp_path / "out")
    rows = ("-20,0.5,1e-6,1e-6,0\n-20,1.0,1e-6,1e-6,0\n-20,1.4,1e-6,5e-5,0\n"
            "-10,0.5,1e-5,1e-5,0\n-10,1.0,1e-5,1e-5,0\n")
    corner = records.Corner(fit_folder(tmp_path, rows), "tt")
    assert corner.delivered_dbm(-20) == pytest.approx(-30.0, abs=1e-9)
    assert corner.delivered_dbm(-15) == pytest.approx(-25.0, abs=1e-9)
    with pytest.raises(records.RecordError):
        corner.delivered_dbm(-5)


def test_a_missing_fit_file_stops_the_records(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "OUT", tmp_path / "out")
    folder = fit_folder(tmp_path, "-20,0.5,1e-6,1e-6,0\n")
    (folder / "spec/model/tt/grid.csv").unlink()
    with pytest.raises(records.RecordError):
        records.Corner(folder, "tt")
