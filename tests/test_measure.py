import math

import numpy as np
import pytest

from ribar import measure

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY


def sine_run(cycles=10, points=400):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, np.sin(2 * math.pi * FREQUENCY * t)


def test_mean_of_offset_sine_is_its_offset():
    t, wave = sine_run()
    assert measure.mean(t, 0.3 + wave, 2 * PERIOD, 7 * PERIOD) == pytest.approx(0.3, abs=1e-6)


def test_delivered_power_of_in_phase_drive():
    # 0.5 V and 1 mA peak on each pin, in phase: 0.25 mW a pin
    t, wave = sine_run()
    power = measure.delivered_power(t, 0.5 * wave, 1e-3 * wave, -0.5 * wave, -1e-3 * wave, 0, 10 * PERIOD)
    assert power == pytest.approx(0.5e-3, rel=1e-4)


def test_delivered_power_sign_follows_current_direction():
    t, wave = sine_run()
    power = measure.delivered_power(t, 0.5 * wave, -1e-3 * wave, -0.5 * wave, 1e-3 * wave, 0, 10 * PERIOD)
    assert power == pytest.approx(-0.5e-3, rel=1e-4)


def test_quadrature_current_delivers_nothing():
    t, wave = sine_run()
    current = np.cos(2 * math.pi * FREQUENCY * t) * 1e-3
    power = measure.delivered_power(t, wave, current, -wave, -current, 0, 10 * PERIOD)
    assert abs(power) < 1e-9


def test_output_power_includes_store_energy():
    # 1 V across 20 kOhm while 100 pF charges from 1.0 to 1.1 V in 100 ns
    t = np.linspace(0, 100e-9, 1001)
    v_store = 1.0 + 0.1 * t / 100e-9
    i_load = v_store / 20e3
    expected_load = np.trapezoid(v_store * i_load, t) / 100e-9
    expected_store = 0.5 * 100e-12 * (1.1**2 - 1.0**2) / 100e-9
    power = measure.output_power(t, v_store, i_load, 100e-12, 0, 100e-9)
    assert power == pytest.approx(expected_load + expected_store, rel=1e-6)
    assert expected_store == pytest.approx(105e-6)


def test_falling_store_lowers_output_power():
    t = np.linspace(0, 100e-9, 1001)
    v_store = 1.1 - 0.1 * t / 100e-9
    power = measure.output_power(t, v_store, np.zeros_like(t), 100e-12, 0, 100e-9)
    assert power == pytest.approx(-105e-6)


def test_pce_is_a_percentage_and_rejects_no_power():
    assert measure.pce_pct(30e-6, 100e-6) == pytest.approx(30.0)
    with pytest.raises(measure.MeasureError):
        measure.pce_pct(30e-6, 0.0)


def test_net_store_current_from_slope():
    t = np.linspace(0, 1e-6, 101)
    v_store = 0.5 + 0.2 * t / 1e-6
    assert measure.net_store_current(t, v_store, 100e-12, 0, 1e-6) == pytest.approx(20e-6)


def test_dbm():
    assert measure.dbm(1e-4) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.dbm(-1e-4)


def test_crossings_tell_rise_from_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, y, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, y, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert measure.first_crossing(t, y, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, y, 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, y, 2.0, "rise")


def test_level_drift_sees_a_slow_ramp_under_ripple():
    t, wave = sine_run(cycles=100, points=100)
    level = 0.5 + 2e-3 * t / t[-1] + 0.1 * wave
    moved = measure.level_drift(t, level, PERIOD, 0, 100 * PERIOD)
    assert moved == pytest.approx(2e-3 * 99 / 100, rel=1e-3)
    assert measure.level_drift(t, 0.5 - (level - 0.5), PERIOD, 0, 100 * PERIOD) == pytest.approx(-moved)


def test_max_while():
    t = np.arange(5.0)
    y = np.array([0.1, 0.9, 0.2, 0.7, 0.3])
    assert measure.max_while(t, y, t > 1.5) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.max_while(t, y, t > 9)


def test_largest_terminal_voltage_in_both_orders():
    voltages = {"a": np.array([0.0, 1.0]), "b": np.array([0.0, -0.5]), "c": np.array([2.0, 0.0]), "0": np.zeros(2)}
    first = {"m1": ["a", "b", "0"], "m2": ["c", "0", "a"]}
    second = {"m2": ["c", "0", "a"], "m1": ["a", "b", "0"]}
    for devices in (first, second):
        volts, device, pair = measure.largest_terminal_voltage(devices, voltages)
        assert volts == pytest.approx(2.0)
        assert device == "m2"
        assert set(pair) == {"c", "0"}


def test_largest_terminal_voltage_fails_on_missing_node():
    with pytest.raises(measure.MeasureError):
        measure.largest_terminal_voltage({"m1": ["a", "x"]}, {"a": np.zeros(2)})
    with pytest.raises(measure.MeasureError):
        measure.largest_terminal_voltage({}, {"a": np.zeros(2)})


@pytest.mark.parametrize("bad", [
    (np.array([0.0]), np.array([1.0])),
    (np.array([0.0, 1.0, 0.5]), np.array([1.0, 1.0, 1.0])),
    (np.array([0.0, 1.0]), np.array([1.0, np.nan])),
    (np.array([0.0, 1.0]), np.array([1.0, 2.0, 3.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.mean(bad[0], bad[1], 0.0, 0.5)


def test_window_outside_run_fails():
    t, wave = sine_run()
    with pytest.raises(measure.MeasureError):
        measure.mean(t, wave, 0, 20 * PERIOD)


def test_cycle_means_keep_ripple_out_of_the_store_slope():
    t, wave = sine_run(cycles=20, points=200)
    # 0.1 V/us ramp under 20 mV of ripple, window ending on a ripple peak
    v_store = 1.0 + 0.1e6 * t + 0.02 * np.cos(2 * math.pi * FREQUENCY * t)
    current = measure.net_store_current(t, v_store, 100e-12, 0, 20 * PERIOD, PERIOD)
    assert current == pytest.approx(10e-6, rel=1e-3)
    power = measure.store_power(t, v_store, 100e-12, 0, 20 * PERIOD, PERIOD)
    level = 1.0 + 0.1e6 * 10 * PERIOD
    assert power == pytest.approx(100e-12 * level * 0.1e6, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.net_store_current(t, v_store, 100e-12, 0, 1.5 * PERIOD, PERIOD)
