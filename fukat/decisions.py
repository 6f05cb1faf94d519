import numpy as np

from .offset import MeasurementError
from .waves import checked


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = checked(time, value, "waveform")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def judge(time, strobe, dout, vdd, edges, bits, window):
    """Each listed strobe edge with its expected bit: (correct, valid time after the edge).

    The valid time is the delay from the strobe edge to dout's last crossing of vdd/2 before
    the window closes, or zero where dout already held the right level. A bit is correct when
    dout sits on the right side at the window's end and stays there until the next edge.
    """
    half = 0.5 * vdd
    rises = crossings(time, dout, half, True)
    falls = crossings(time, dout, half, False)
    if len(edges) != len(bits) or not len(edges):
        raise MeasurementError(f"{len(edges)} strobe edges for {len(bits)} bits")
    spacing = float(np.median(np.diff(edges))) if len(edges) > 1 else float(time[-1] - edges[0])
    results = []
    for index, (edge, bit) in enumerate(zip(edges, bits)):
        end = edge + window
        following = edges[index + 1] if index + 1 < len(edges) else min(time[-1], edge + spacing)
        settled = level_at(time, dout, end) > half
        moves = [t for t in np.concatenate([rises, falls]) if edge < t <= end]
        later = [t for t in np.concatenate([rises, falls]) if end < t < following]
        correct = settled == bool(bit) and not later
        valid = (max(moves) - edge) if moves else 0.0
        results.append((correct, valid if correct else float("inf")))
    return results


def strobe_edges(time, strobe, vdd):
    return crossings(time, strobe, 0.5 * vdd, True)


def first_correct(time, dout, vdd, edges, pattern_edges, results, window):
    """Time of the first dout rise within the window after a strobe edge, when it opens the
    pattern and every later bit is correct; None otherwise."""
    rises = crossings(time, dout, 0.5 * vdd, True)
    for rise in rises:
        near = [edge for edge in edges if edge < rise <= edge + window]
        if not near:
            continue
        edge = near[0]
        if not pattern_edges or abs(edge - pattern_edges[0]) > 1e-9 * max(1.0, abs(edge)) + 1e-12:
            return None
        return rise if all(correct for correct, _ in results) else None
    return None


def kickback(time, disturbance, edges, before=10e-9, after=300e-9):
    """Largest |disturbance| within each window around the listed edges.

    disturbance is the differential voltage at the pins less that of the sources behind the
    5 kOhm, so it is zero while no current flows into the gates.
    """
    time, disturbance = checked(time, disturbance, "waveform")
    if not len(edges):
        raise MeasurementError("no edges to measure kickback at")
    peaks = []
    for edge in edges:
        if edge - before < time[0] or edge + after > time[-1]:
            raise MeasurementError(f"window around {edge * 1e6:.3f} us lies outside the waveform")
        inside = (time >= edge - before) & (time <= edge + after)
        peaks.append(float(np.max(np.abs(disturbance[inside]))))
    return peaks
