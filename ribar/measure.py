"""Waveform measurements shared by the benches: power, efficiency, crossings, device stress."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a waveform needs at least two time points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"a signal has {signal.shape} points against {t.shape} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds NaN or infinity")
        out.append(signal)
    return t, out


def value_at(t, y, when):
    t, (y,) = _check(t, y)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, y))


def mean(t, y, start, stop):
    """Time average over [start, stop] by the trapezoid rule, with the ends interpolated."""
    t, (y,) = _check(t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def delivered_power(t, v_p, i_p, v_n, i_n, start, stop):
    """Mean of v(rf_p) i(rf_p) + v(rf_n) i(rf_n), currents flowing into the pins."""
    t, (v_p, i_p, v_n, i_n) = _check(t, v_p, i_p, v_n, i_n)
    return mean(t, v_p * i_p + v_n * i_n, start, stop)


def _ends(t, v_store, start, stop, period):
    """Store levels at the window's ends: instants, or with a period the first and last cycle means,
    which keeps the RF ripple out of the slope. Returns (first, final, time between them)."""
    if period is None:
        return value_at(t, v_store, start), value_at(t, v_store, stop), stop - start
    if stop - start < 2 * period:
        raise MeasureError("the window holds fewer than two cycles")
    first, final = mean(t, v_store, start, start + period), mean(t, v_store, stop - period, stop)
    return first, final, stop - start - period


def store_power(t, v_store, c_store, start, stop, period=None):
    """Rate of change of the store's energy over the window."""
    if not c_store > 0:
        raise MeasureError("the store capacitance must be positive")
    first, final, span = _ends(t, v_store, start, stop, period)
    return 0.5 * c_store * (final**2 - first**2) / span


def output_power(t, v_store, i_load, c_store, start, stop, period=None):
    """Mean power into the load plus the store's energy change over the window."""
    t, (v_store, i_load) = _check(t, v_store, i_load)
    return mean(t, v_store * i_load, start, stop) + store_power(t, v_store, c_store, start, stop, period)


def pce_pct(p_out, p_delivered):
    if not p_delivered > 0:
        raise MeasureError(f"delivered power {p_delivered:g} W is not positive")
    return 100.0 * p_out / p_delivered


def net_store_current(t, v_store, c_store, start, stop, period=None):
    """Mean net current into the store over the window, from its voltage change."""
    first, final, span = _ends(t, v_store, start, stop, period)
    return c_store * (final - first) / span


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts:g} W is not positive")
    return 10.0 * np.log10(watts / 1e-3)


def crossings(t, y, level, direction):
    """Interpolated times at which y crosses level, going 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    t, (y,) = _check(t, y)
    above = y > level
    if direction == "rise":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for n in edges:
        span = y[n + 1] - y[n]
        times.append(float(t[n] + (level - y[n]) / span * (t[n + 1] - t[n])))
    return times


def first_crossing(t, y, level, direction, after=None):
    found = [when for when in crossings(t, y, level, direction) if after is None or when >= after]
    if not found:
        raise MeasureError(f"no {direction} through {level:g}" + (f" after {after:g} s" if after is not None else ""))
    return found[0]


def cycle_means(t, y, period, start, cycles):
    """Mean of y over each of `cycles` whole periods from start."""
    return np.array([mean(t, y, start + n * period, start + (n + 1) * period) for n in range(cycles)])


def level_drift(t, y, period, start, stop):
    """How far the cycle-averaged level moves from the first to the last cycle of the window."""
    cycles = int(round((stop - start) / period))
    if cycles < 2:
        raise MeasureError("the window holds fewer than two cycles")
    first, final = mean(t, y, start, start + period), mean(t, y, stop - period, stop)
    return final - first


def max_while(t, y, condition):
    """Largest y over the points where condition holds."""
    t, (y,) = _check(t, y)
    condition = np.asarray(condition, dtype=bool)
    if condition.shape != y.shape:
        raise MeasureError("the condition and the signal differ in length")
    if not condition.any():
        raise MeasureError("the condition never holds")
    return float(y[condition].max())


def largest_terminal_voltage(devices, voltages):
    """The largest |v(a) - v(b)| over every pair of terminals of every device.

    devices maps a device name to its terminal nodes, voltages a node to its waveform; a node
    missing from voltages is an error, since an unread terminal would make the figure low.
    Returns (volts, device name, (node, node)).
    """
    if not devices:
        raise MeasureError("no device to check")
    best = (-1.0, "", ("", ""))
    for name, nodes in devices.items():
        absent = [node for node in nodes if node not in voltages]
        if absent:
            raise MeasureError(f"{name}: no voltage saved for {', '.join(absent)}")
        for i, first in enumerate(nodes):
            for second in nodes[i + 1:]:
                if first == second:
                    continue
                across = float(np.max(np.abs(np.asarray(voltages[first]) - np.asarray(voltages[second]))))
                if across > best[0]:
                    best = (across, name, (first, second))
    return best
