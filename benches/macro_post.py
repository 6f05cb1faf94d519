#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import bias, decisions, patterns, waves  # noqa: E402

COLUMNS = ["strobe", "en", "ready", "dout", "en_ref", "en_pre", "en_lat", "vdd_ref", "vdd_pre", "vdd_lat",
           "nbias", "pbleed", "supply"]
BIAS_LINES = ("nbias", "pbleed")
SETTLED_SPAN = 6e-6  # strobe edges in the last 6 us give the settled level


def rail_off_maximum(time, rail, enable, vdd):
    """Highest rail voltage while its enable is still low after power-up."""
    rises = decisions.crossings(time, enable, 0.5 * vdd, True)
    end = rises[0] if len(rises) else time[-1]
    return float(np.max(rail[time < end]))


def bias_at_first_decision(time, wave, edges, ready):
    """Each bias line's distance from its settled level at the first strobe edge after ready,
    and its drift over the settled window, both in volts."""
    first = bias.next_edge(edges, ready)
    start = time[-1] - SETTLED_SPAN
    if first >= start:
        raise SystemExit("the run ends before the bias lines can be seen settled")
    figures = {}
    for line in BIAS_LINES:
        level, drift = bias.settled(time, wave[line], edges, start, time[-1])
        figures[line] = (bias.distance(time, wave[line], first, level), drift)
    return figures


def main():
    vdd = waves.vdd()
    wave = waves.read("macro.txt", COLUMNS)
    time = wave["time"]

    enable = decisions.crossings(time, wave["en"], 0.5 * vdd, True)
    ready = decisions.crossings(time, wave["ready"], 0.5 * vdd, True)
    edges = decisions.strobe_edges(time, wave["strobe"], vdd)
    bits = patterns.wake_bits()
    pattern_edges = [edge for edge in edges if edge > patterns.PATTERN_EDGE - 0.25 * patterns.PERIOD]
    pattern_edges = pattern_edges[:len(bits)]
    results = decisions.judge(time, wave["strobe"], wave["dout"], vdd, pattern_edges, bits, patterns.WINDOW)

    print(f"pattern_correct = {sum(correct for correct, _ in results)}")
    for rail in ("ref", "pre", "lat"):
        peak = rail_off_maximum(time, wave[f"vdd_{rail}"], wave[f"en_{rail}"], vdd)
        print(f"vdd_{rail}_off_v = {peak:.4f}")
    if len(enable) == 0:
        raise SystemExit("en never rose")
    if len(ready):
        print(f"ready_us = {(ready[0] - enable[0]) * 1e6:.3f}")
        figures = bias_at_first_decision(time, wave, edges, ready[0])
        for line, (error, _) in figures.items():
            print(f"bias_{line}_mv = {error * 1e3:.4f}")
        print(f"bias_error_mv = {bias.worst({line: error for line, (error, _) in figures.items()})[1] * 1e3:.4f}")
        print(f"bias_drift_mv = {bias.worst({line: drift for line, (_, drift) in figures.items()})[1] * 1e3:.4f}")
    first = decisions.first_correct(time, wave["dout"], vdd, list(edges), pattern_edges, results, patterns.WINDOW)
    if first is not None:
        print(f"first_correct_us = {(first - enable[0]) * 1e6:.3f}")


if __name__ == "__main__":
    main()
