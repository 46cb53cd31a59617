"""Fits of the Verilog-A model (model/ribar.va) to block runs; each current here is the model's own equation."""

import math

import numpy as np

from . import measure

P_REF_DBM = -15.0
REVERSE = 10.0
RECTIFIER_KEYS = ("isc_c0", "isc_c1", "isc_c2", "voc_c0", "voc_c1", "voc_c2", "droop_c0", "droop_c1", "droop_c2",
                  "knee_c0", "knee_c1", "knee_c2")
CURRENT_FLOOR_A = 0.1e-6  # residual weight floor, well under the smallest charging current that matters
SWITCH_VS = 0.05


class FitError(ValueError):
    pass


def _checked(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.shape != out[0].shape for a in out) or out[0].ndim != 1:
        raise FitError("inputs differ in length or are not one-dimensional")
    if any(not np.all(np.isfinite(a)) for a in out):
        raise FitError("an input holds NaN or infinity")
    return out


def softplus(x):
    return np.logaddexp(0.0, x)


# rectifier

def rectifier_current(params, pdel_dbm, v):
    x = (np.asarray(pdel_dbm, dtype=float) - P_REF_DBM) / 10
    v = np.asarray(v, dtype=float)
    isc = np.exp(params["isc_c0"] + params["isc_c1"] * x + params["isc_c2"] * x * x)
    voc = params["voc_c0"] + params["voc_c1"] * x + params["voc_c2"] * x * x
    droop = params["droop_c0"] + params["droop_c1"] * x + params["droop_c2"] * x * x
    knee = np.exp(params["knee_c0"] + params["knee_c1"] * x + params["knee_c2"] * x * x)
    u = np.clip((v - voc) / knee, -700, 700)
    shape = np.where(u < 0, (1 - np.exp(np.minimum(u, 0))) / (1 + REVERSE * np.exp(np.minimum(u, 0))),
                     (np.exp(-np.maximum(u, 0)) - 1) / (np.exp(-np.maximum(u, 0)) + REVERSE))
    return isc * np.exp(-droop * v) * shape


def levenberg_marquardt(residuals, start, iterations=300, tolerance=1e-10):
    """Least squares by damped Gauss-Newton with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float).copy()
    r = residuals(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            shifted = p.copy()
            shifted[k] += step
            jacobian[:, k] = (residuals(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = p + delta
            r_trial = residuals(trial)
            cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else math.inf
            if cost_trial < cost:
                improved = cost - cost_trial > tolerance * max(cost, 1e-30)
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        if not improved:
            break
    return p, cost


def fit_rectifier(pdel_dbm, v, current):
    """Coefficients of rectifier_current from held-store runs; the worst error is a share of each power's largest current."""
    pdel_dbm, v, current = _checked(pdel_dbm, v, current)
    if len(v) < 2 * len(RECTIFIER_KEYS):
        raise FitError(f"{len(v)} rectifier points cannot fit {len(RECTIFIER_KEYS)} coefficients")
    weight = 1.0 / (np.abs(current) + CURRENT_FLOOR_A)

    def residuals(p):
        return (rectifier_current(dict(zip(RECTIFIER_KEYS, p)), pdel_dbm, v) - current) * weight

    # start from the lowest-store points: short-circuit current against power
    low = v <= np.min(v) + 1e-9
    forward = low & (current > 0)
    if forward.sum() >= 2:
        slope, offset = np.polyfit((pdel_dbm[forward] - P_REF_DBM) / 10, np.log(current[forward]), 1)
    else:
        slope, offset = 2.0, math.log(max(np.max(current), 1e-9))
    best = None
    for voc in (1.0, 1.5, 2.0):
        for knee in (-3.0, -2.0):
            start = [offset, slope, 0.0, voc, 0.5, 0.0, 0.2, 0.0, 0.0, knee, 0.0, 0.0]
            p, cost = levenberg_marquardt(residuals, start)
            if best is None or cost < best[1]:
                best = (p, cost)
    params = dict(zip(RECTIFIER_KEYS, best[0]))
    return params, rectifier_residual(params, pdel_dbm, v, current)


def rectifier_residual(params, pdel_dbm, v, current, group=None):
    """Largest |model - run| over the largest |current| of the run's own group (one drive level), in %."""
    error = np.abs(rectifier_current(params, pdel_dbm, v) - current)
    group = np.zeros(len(v)) if group is None else np.asarray(group)
    worst = 0.0
    for key in np.unique(group):
        inside = group == key
        worst = max(worst, 100 * float(np.max(error[inside]) / np.max(np.abs(current[inside]))))
    return worst


# clamp: the sense branch and the shunt, each a square law with an exponential tail

CLAMP_KEYS = ("clamp_is", "clamp_vk", "clamp_vs", "sense_is", "sense_vk", "sense_vs")


def clamp_current(params, v):
    v = np.asarray(v, dtype=float)
    shunt = params["clamp_is"] * softplus((v - params["clamp_vk"]) / params["clamp_vs"]) ** 2
    sense = params["sense_is"] * softplus((v - params["sense_vk"]) / params["sense_vs"]) ** 2
    return shunt + sense


def fit_clamp(v, current, floor=1e-8):
    """Clamp drain, fitted on its logarithm where it carries more than floor; the figure is the worst error above 1 uA, in %."""
    v, current = _checked(v, current)
    inside = current > floor
    if inside.sum() < 8:
        raise FitError(f"only {inside.sum()} clamp points carry more than {floor:g} A")
    if np.max(current) < 1e-6:
        raise FitError("the clamp sweep never reaches 1 uA")
    v_in, log_in = v[inside], np.log(current[inside])

    def model(p):
        return {"clamp_is": np.exp(p[0]), "clamp_vk": p[1], "clamp_vs": np.exp(p[2]),
                "sense_is": np.exp(p[3]), "sense_vk": p[4], "sense_vs": np.exp(p[5])}

    def residuals(p):
        with np.errstate(all="ignore"):
            return np.log(clamp_current(model(p), v_in)) - log_in

    # the shunt starts near where the current reaches 1 uA, the sense branch below it; the
    # log fit has far-off minima, so it starts from a small spread of knees and keeps the best
    knee = float(v_in[np.argmax(current[inside] >= 1e-6)])
    best = None
    for shunt in (0.0, 0.15, 0.3):
        for sense in (-0.6, -0.4, -0.2):
            for width in (0.04, 0.08):
                start = [math.log(1e-5), knee + shunt, math.log(width), math.log(1e-7), knee + sense, math.log(width)]
                p, cost = levenberg_marquardt(residuals, start)
                if best is None or cost < best[1]:
                    best = (p, cost)
    p = best[0]
    params = {key: float(value) for key, value in model(p).items()}
    strong = current >= 1e-6
    error = 100 * float(np.max(np.abs(clamp_current(params, v[strong]) / current[strong] - 1)))
    return params, error


# detector drain, pg low or high

def detector_current(coefficients, v):
    v = np.asarray(v, dtype=float)
    return v * (coefficients[0] + v * (coefficients[1] + v * coefficients[2]))


def fit_detector(v, current):
    """Cubic through the origin; returns the coefficients and the worst error in A."""
    v, current = _checked(v, current)
    if len(v) < 4:
        raise FitError(f"{len(v)} detector points cannot fit a cubic")
    basis = np.column_stack([v, v ** 2, v ** 3])
    coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
    return coefficients, float(np.max(np.abs(detector_current(coefficients, v) - current)))


# load switch: a PMOS with its gate at vss, conducting from the store to the rail

def switch_current(params, v_store, v_rail):
    def side(v):
        return softplus((np.asarray(v, dtype=float) - params["sw_vt"]) / params["sw_vs"]) ** 2
    return params["sw_k"] * (side(v_store) - side(v_rail))


def fit_switch(v_store, v_rail, current):
    """Switch conductance from held store and rail levels; the figure is the worst error above 10 uA, in %."""
    v_store, v_rail, current = _checked(v_store, v_rail, current)
    strong = current >= 10e-6
    if strong.sum() < 6:
        raise FitError(f"only {strong.sum()} switch points carry 10 uA or more")

    def model(p):
        return {"sw_k": math.exp(p[0]), "sw_vt": p[1], "sw_vs": math.exp(p[2])}

    def residuals(p):
        return switch_current(model(p), v_store[strong], v_rail[strong]) / current[strong] - 1

    p, _ = levenberg_marquardt(residuals, [math.log(1e-5), 0.4, math.log(SWITCH_VS)])
    params = model(p)
    return params, 100 * float(np.max(np.abs(residuals(p))))


# charge time and the stages' internal charge

def charge_span(t, v, v_from, v_to):
    """First rise through v_from and the first rise through v_to after it, or None if the store never gets there."""
    t, v = _checked(t, v)
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise FitError("a charge run needs time running forward")
    starts = measure.crossings(t, v, v_from, "rise")
    if not starts:
        return None
    ends = [when for when in measure.crossings(t, v, v_to, "rise") if when >= starts[0]]
    return (starts[0], ends[0]) if ends else None


def charge_integral(net_current, v_from, v_to, steps=2000):
    """Integral of dV / I over the span; the net current must stay positive there."""
    v = np.linspace(v_from, v_to, steps + 1)
    current = np.asarray(net_current(v), dtype=float)
    if not np.all(current > 0):
        raise FitError(f"the net store current is not positive everywhere from {v_from:g} to {v_to:g} V")
    return float(np.trapezoid(1.0 / current, v))


def internal_capacitance(charge_time, load_capacitance, net_current, v_from, v_to):
    """Capacitance to add to the load so that the static current takes the measured time."""
    if not charge_time > 0:
        raise FitError(f"charge time {charge_time:g} s is not positive")
    return charge_time / charge_integral(net_current, v_from, v_to) - load_capacitance


def model_card(name, params):
    """One .model line for ngspice's OSDI device."""
    words = [f".model {name} ribar_model"]
    for key in sorted(params):
        value = float(params[key])
        if not math.isfinite(value):
            raise FitError(f"model parameter {key} is {value}")
        words.append(f"+ {key}={value:.9g}")
    return "\n".join(words) + "\n"
