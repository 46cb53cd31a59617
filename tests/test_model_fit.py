import math

import numpy as np
import pytest

from ribar import model_fit

RECTIFIER = {"isc_c0": -10.5, "isc_c1": 2.1, "isc_c2": -0.05, "voc_c0": 1.9, "voc_c1": 0.5, "voc_c2": 0.3,
             "droop_c0": 0.2, "droop_c1": 0.0, "droop_c2": -0.03, "knee_c0": -2.4, "knee_c1": 0.25, "knee_c2": 0.6}


def rectifier_grid():
    pdel, v = np.meshgrid(np.linspace(-30, -7, 6), np.linspace(0.05, 1.8, 9))
    pdel, v = pdel.ravel(), v.ravel()
    current = model_fit.rectifier_current(RECTIFIER, pdel, v)
    keep = current > 0
    return pdel[keep], v[keep], current[keep]


def test_rectifier_fit_recovers_its_own_curves():
    pdel, v, current = rectifier_grid()
    params, worst = model_fit.fit_rectifier(pdel, v, current)
    assert worst < 0.5
    assert np.allclose(model_fit.rectifier_current(params, pdel, v), current, rtol=0.01, atol=2e-9)


def test_rectifier_current_reverses_past_open_circuit_and_saturates():
    voc = RECTIFIER["voc_c0"]
    forward = model_fit.rectifier_current(RECTIFIER, model_fit.P_REF_DBM, 0.0)
    assert model_fit.rectifier_current(RECTIFIER, model_fit.P_REF_DBM, voc) == pytest.approx(0.0, abs=1e-15)
    far = model_fit.rectifier_current(RECTIFIER, model_fit.P_REF_DBM, voc + 5.0)
    assert far < 0
    assert abs(far) < forward / model_fit.REVERSE


def test_residual_of_a_doubled_current_is_100_percent():
    pdel, v, current = rectifier_grid()
    doubled = dict(RECTIFIER, isc_c0=RECTIFIER["isc_c0"] + math.log(2))
    assert model_fit.rectifier_residual(doubled, pdel, v, current) == pytest.approx(100.0, rel=1e-6)


def test_rectifier_fit_refuses_garbled_input():
    pdel, v, current = rectifier_grid()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(pdel, v[:-1], current)
    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(pdel, v, broken)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(pdel[:5], v[:5], current[:5])


def test_clamp_fit_recovers_knee():
    truth = {"clamp_is": 2e-4, "clamp_vk": 1.7, "clamp_vs": 0.07, "sense_is": 1e-8, "sense_vk": 0.85, "sense_vs": 0.06}
    v = np.arange(0, 1.9, 0.01)
    params, worst = model_fit.fit_clamp(v, model_fit.clamp_current(truth, v) + 1e-13)
    assert params["clamp_vk"] == pytest.approx(1.7, abs=0.02)
    assert worst < 2.0


def test_clamp_fit_fails_on_a_sweep_that_never_conducts():
    v = np.arange(0, 1.9, 0.01)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_clamp(v, 1e-9 * v)


def test_detector_cubic_is_exact():
    v = np.linspace(0.1, 1.8, 20)
    coefficients = [2e-7, -3e-8, 1e-8]
    found, worst = model_fit.fit_detector(v, model_fit.detector_current(coefficients, v))
    assert np.allclose(found, coefficients, rtol=1e-6)
    assert worst < 1e-15


def test_switch_fit_recovers_conductance_and_a_swapped_sign_fails():
    truth = {"sw_k": 3e-4, "sw_vt": 0.45, "sw_vs": 0.05}
    store, rail = np.meshgrid(np.arange(0.6, 1.81, 0.2), np.arange(0, 1.8, 0.02))
    store, rail = store.ravel(), rail.ravel()
    keep = rail <= store
    store, rail = store[keep], rail[keep]
    current = model_fit.switch_current(truth, store, rail)
    params, worst = model_fit.fit_switch(store, rail, current)
    assert params["sw_vt"] == pytest.approx(0.45, abs=0.005)
    assert worst < 0.5
    with pytest.raises(model_fit.FitError):
        model_fit.fit_switch(store, rail, -current)


def test_internal_capacitance_from_a_constant_current():
    current = 30e-6
    time = (30e-12 + 2e-12) * 0.3 / current
    found = model_fit.internal_capacitance(time, 30e-12, lambda v: np.full_like(v, current), 0.6, 0.9)
    assert found == pytest.approx(2e-12, rel=1e-6)


def test_charge_with_a_negative_current_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.charge_integral(lambda v: -30e-6 + 0 * v, 0.6, 0.9)
    with pytest.raises(model_fit.FitError):
        model_fit.internal_capacitance(0.0, 30e-12, lambda v: 30e-6 + 0 * v, 0.6, 0.9)


def test_model_card_lists_every_parameter_and_refuses_nan():
    card = model_fit.model_card("ribar", {"vth_rise": 1.2, "tau": 2e-7})
    assert card.splitlines()[0] == ".model ribar ribar_model"
    assert "+ tau=2e-07" in card and "+ vth_rise=1.2" in card
    with pytest.raises(model_fit.FitError):
        model_fit.model_card("ribar", {"tau": float("nan")})


def test_charge_span_of_a_ramp_and_of_a_store_that_stalls():
    t = np.linspace(0, 1e-6, 1001)
    span = model_fit.charge_span(t, 1e6 * t, 0.6, 0.9)
    assert span[0] == pytest.approx(0.6e-6) and span[1] == pytest.approx(0.9e-6)
    assert model_fit.charge_span(t, np.minimum(1e6 * t, 0.88), 0.6, 0.9) is None
    with pytest.raises(model_fit.FitError):
        model_fit.charge_span(t[::-1], 1e6 * t, 0.6, 0.9)
