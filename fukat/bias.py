import numpy as np

from .offset import MeasurementError
from .waves import checked


def samples(time, value, edges):
    """Line voltage at each strobe edge, where the decisions are taken."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("bias line missing or of unequal length")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasurementError("bias line garbled")
    if edges.size and (edges.min() < time[0] or edges.max() > time[-1]):
        raise MeasurementError("strobe edge outside the waveform")
    return np.interp(edges, time, value)


def settled(time, value, edges, start, stop):
    """Mean of the samples at the edges from start to stop, and the drift between its two halves.

    Both are taken at the decision instant, so the ripple that each decision leaves on the line
    is the same in every sample and drops out of the distance.
    """
    chosen = [edge for edge in edges if start <= edge <= stop]
    if len(chosen) < 4:
        raise MeasurementError(f"{len(chosen)} strobe edges in the settled window, at least 4 needed")
    level = samples(time, value, chosen)
    half = len(level) // 2
    return float(np.mean(level)), float(abs(np.mean(level[half:]) - np.mean(level[:half])))


def distance(time, value, edge, level):
    """Distance of the line from its settled level at one edge."""
    return float(abs(samples(time, value, [edge])[0] - level))


def next_edge(edges, after, count=1):
    """The count-th strobe edge after a time."""
    later = [edge for edge in edges if edge > after]
    if count < 1 or len(later) < count:
        raise MeasurementError(f"no strobe edge {count} after {after * 1e6:.3f} us")
    return later[count - 1]


def worst(figures):
    """Largest of named figures, with its name."""
    if not figures:
        raise MeasurementError("no bias line measured")
    name = max(figures, key=figures.get)
    return name, figures[name]
