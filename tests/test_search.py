import math

import pytest

from ribar import steady


class Thevenin:
    """A rectifier as k*A behind r_out, into r_load and a store; inner level relaxes by half each run."""

    def __init__(self, k=4.0, r_out=30e3, r_load=20e3, conductance=2e-4, inner_error=0.05):
        self.k, self.r_out, self.r_load, self.conductance = k, r_out, r_load, conductance
        self.inner_error = inner_error
        self.calls = []

    def __call__(self, amplitude, precharge, state, cycles):
        self.calls.append((amplitude, precharge, state is None, cycles))
        if state is None:
            error = self.inner_error
        else:
            error = state["xdut.xrect.gate"] / 2
        rectifier = (self.k * amplitude - precharge) / self.r_out
        load = precharge / self.r_load
        return steady.Run(delivered_w=self.conductance * amplitude**2, net_current_a=rectifier - load,
                          load_current_a=load, load_power_w=precharge * load, store_power_w=0.0,
                          drift_v=error / 10, drift_node="xdut.xrect.gate", vstore_v=precharge,
                          state={"xdut.xrect.gate": error, "vstore": precharge}, plot={}, window=(0, 1))

    def operating_point(self, amplitude):
        return self.k * amplitude * self.r_load / (self.r_out + self.r_load)


def test_search_finds_store_voltage_and_power():
    model = Thevenin()
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None)
    assert point.converged
    target_amplitude = math.sqrt(1e-4 / model.conductance)
    assert point.amplitude == pytest.approx(target_amplitude, rel=0.012)
    assert point.precharge == pytest.approx(model.operating_point(point.amplitude), rel=0.02)
    assert point.residual <= 0.01
    assert abs(10 * math.log10(point.run.delivered_w / 1e-3) + 10) <= 0.1


def test_search_from_above_lands_on_the_same_point():
    low = steady.find_operating_point(Thevenin(), -10.0, 0.5, 0.2, 20e3, log=lambda line: None)
    high = steady.find_operating_point(Thevenin(), -10.0, 0.5, 1.6, 20e3, log=lambda line: None)
    assert low.run.vstore_v == pytest.approx(high.run.vstore_v, abs=0.01)


def test_search_runs_on_until_inner_levels_settle():
    model = Thevenin(inner_error=0.2)
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None)
    assert point.converged
    assert abs(point.run.drift_v) <= steady.DRIFT_LIMIT_V
    assert len(model.calls) >= 6


class NeverSettles(Thevenin):
    """The inner level keeps moving by the same amount, so every run asks for a long settle."""

    def __call__(self, amplitude, precharge, state, cycles):
        run = super().__call__(amplitude, precharge, state, cycles)
        run.drift_v = 5e-3
        return run


def test_search_stops_at_its_cycle_budget():
    model = NeverSettles()
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None)
    assert not point.converged
    spent = sum(call[3] for call in model.calls[1:])
    assert steady.MAX_SEARCH_CYCLES <= spent < steady.MAX_SEARCH_CYCLES + steady.CREEP_CYCLES + steady.AVERAGE_CYCLES
    assert any(call[3] == steady.CREEP_CYCLES + steady.AVERAGE_CYCLES for call in model.calls)


def test_search_that_cannot_settle_says_so():
    model = Thevenin()
    model.r_out = -1.0  # net current rises with the store: no operating point
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None, max_runs=6)
    assert not point.converged


def test_first_run_presettles_without_state():
    model = Thevenin()
    steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None)
    assert model.calls[0][2] and model.calls[0][3] == steady.PRESETTLE_CYCLES
    assert not any(call[2] for call in model.calls[1:])


def test_scaled_state_follows_the_store():
    assert steady.scaled_state({"a": 0.5, "b": -0.2}, 1.0, 1.2) == pytest.approx({"a": 0.6, "b": -0.24})


class ReverseFlow(Thevenin):
    """Delivered power is the drive times the rectifier current, so a store above k*A sends power back."""

    def __call__(self, amplitude, precharge, state, cycles):
        run = super().__call__(amplitude, precharge, state, cycles)
        run.delivered_w = self.k * amplitude * (self.k * amplitude - precharge) / self.r_out
        return run


def test_search_from_a_store_that_sends_power_back():
    model = ReverseFlow()
    lines = []
    point = steady.find_operating_point(model, -10.0, 0.5, 2.4, 20e3, log=lines.append)
    assert model.calls[1][1] == 2.4 and any("back to the source" in line for line in lines)
    assert point.converged
    assert abs(10 * math.log10(point.run.delivered_w / 1e-3) + 10) <= 0.1
    assert point.precharge == pytest.approx(model.operating_point(point.amplitude), rel=0.02)


class LaggingClamp(Thevenin):
    """The window sees the store swung past its level, so its current has the wrong sign."""

    def __call__(self, amplitude, precharge, state, cycles):
        run = super().__call__(amplitude, precharge, state, cycles)
        run.run_net_current_a = run.net_current_a
        run.net_current_a = -0.6 * run.net_current_a
        return run


def test_search_steers_by_the_whole_run():
    model = LaggingClamp()
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None)
    assert point.converged
    assert point.precharge == pytest.approx(model.operating_point(point.amplitude), rel=0.02)


class StalledWholeRun(Thevenin):
    """The store barely moves over a run, so the whole run reads almost balanced while the window
    still misses; running on from the end of a run brings the store half way to its level."""

    def __call__(self, amplitude, precharge, state, cycles):
        run = super().__call__(amplitude, precharge, state, cycles)
        level = self.operating_point(amplitude)
        run.run_net_current_a = 1e-6 * run.net_current_a
        run.state["vstore"] = precharge + 0.5 * (level - precharge)
        return run


def test_search_runs_on_where_the_whole_run_stalls():
    model = StalledWholeRun()
    point = steady.find_operating_point(model, -10.0, 0.5, 0.3, 20e3, log=lambda line: None, swing_share=0.0)
    assert point.converged
    assert point.precharge == pytest.approx(model.operating_point(point.amplitude), rel=0.02)


class ClampedStore(Thevenin):
    """A clamp above 1.0 V sinks 50 times the load's conductance, so the net current bends there."""

    def __call__(self, amplitude, precharge, state, cycles):
        run = super().__call__(amplitude, precharge, state, cycles)
        run.net_current_a -= max(precharge - 1.0, 0.0) * 50 / self.r_load
        return run


def test_search_stays_between_runs_on_both_sides_of_a_clamped_level():
    model = ClampedStore(k=8.0)
    point = steady.find_operating_point(model, -10.0, 0.5, 0.6, 20e3, log=lambda line: None)
    assert point.converged
    assert 1.0 < point.precharge < 1.1
    assert point.runs <= 12
