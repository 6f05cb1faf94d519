"""Critical device identification and CAT sizing, after the method of 'Critical device
identification for configurable analogue transistors', Section II (Equations 1 to 3) and
Section II.D."""

import math

import numpy as np

PERTURBATION = 0.05
CAT_STEPS = (1, 2, 4)
CAT_CENTRE = 3.5  # eight widths, evenly spaced about the nominal


def sensitivity(plus, minus, normaliser):
    """Equation 1: change of a performance over the +-5% width change, per 5%, relative to
    its normaliser (the nominal value, or a fixed scale where the nominal is near zero)."""
    if not normaliser or not math.isfinite(normaliser):
        raise ValueError(f"normaliser must be finite and non-zero, got {normaliser}")
    for value in (plus, minus):
        if not math.isfinite(value):
            raise ValueError(f"performance not finite: {value}")
    return (plus - minus) / (2.0 * normaliser)


def weights(table):
    """Equation 2: each sensitivity as a share of its device's whole absolute sensitivity."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or not np.all(np.isfinite(table)):
        raise ValueError("sensitivity table must be a finite two-dimensional array")
    totals = np.abs(table).sum(axis=1, keepdims=True)
    return np.divide(np.abs(table), totals, out=np.zeros_like(table), where=totals > 0)


def weighted(table):
    """Equation 3: sensitivity times independence weight, element by element."""
    table = np.asarray(table, dtype=float)
    return table * weights(table)


def pick(names, table, column):
    """The device whose weighted sensitivity to one performance is largest in magnitude."""
    if len(names) != len(table):
        raise ValueError("one name per row")
    scores = np.abs(weighted(table)[:, column])
    return names[int(np.argmax(scores))]


def cat_widths(nominal, step):
    """Main device and the three binary calibration devices about the nominal width."""
    if step <= 0 or nominal - CAT_CENTRE * step <= 0:
        raise ValueError(f"step {step} does not fit nominal {nominal}")
    return nominal - CAT_CENTRE * step, tuple(step * weight for weight in CAT_STEPS)


def step_from_adjustment(adjustments, coverage_sigma, low, high):
    """Step of the CAT from the Monte Carlo spread of required width adjustment.

    The seven steps either side of the centre must cover coverage_sigma of the spread, so the
    step is that span over 3.5, held inside the window [low, high] that the offset budget allows.
    Returns the step and the unclipped value.
    """
    adjustments = np.asarray(adjustments, dtype=float)
    if adjustments.size < 2 or not np.all(np.isfinite(adjustments)):
        raise ValueError("need at least two finite adjustments")
    if not 0 < low <= high:
        raise ValueError("window must be positive and ordered")
    spread = abs(adjustments.mean()) + coverage_sigma * adjustments.std(ddof=1)
    wanted = spread / CAT_CENTRE
    return min(max(wanted, low), high), wanted
