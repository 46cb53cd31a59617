import pytest

from ribar.benches import stress


def deck():
    return stress.coldstart_deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}, -2.5)


def test_coldstart_deck_meters_both_pins():
    lines = deck().splitlines()
    assert any(line.startswith("xmatch src_p src_n meter_p meter_n ") for line in lines)
    assert "vmeter_p meter_p rf_p 0" in lines
    assert "vmeter_n meter_n rf_n 0" in lines


def test_coldstart_deck_takes_the_available_power():
    lines = deck().splitlines()
    assert ".param pav_dbm=-2.5" in lines
    assert "save all" in lines


def test_available_power_of_the_source():
    # 0.1 V open-circuit amplitude on each half is 50 uW
    assert stress.available_power_dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)
