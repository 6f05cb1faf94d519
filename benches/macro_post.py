#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import bias, decisions, patterns, waves  # noqa: E402

COLUMNS = ["strobe", "en", "ready", "dout", "en_ref", "en_pre", "en_lat", "vdd_ref", "vdd_pre", "vdd_lat",
           "nbias", "pbleed", "supply", "prep", "pren"]
BIAS_LINES = ("nbias", "pbleed")
SETTLED_SPAN = 6e-6  # strobe edges in the last 6 us give the settled level
BEFORE_EDGE = 2e-9  # the preamp output is read just before the latch fires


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


def offset_at_first_decision(time, output, edges, bits, first, difference):
    """Input-referred distance of the preamp's output at the first decision from its settled level
    for the same input, in volts, with the gain that the settled decisions show.

    edges and bits are the pattern's strobe edges and input bits; the settled level for each input
    sign is the mean over the pattern's edges in its last SETTLED_SPAN."""
    start = max(edges) - SETTLED_SPAN
    read = {edge: float(np.interp(edge - BEFORE_EDGE, time, output)) for edge in edges}
    late = [(edge, bit) for edge, bit in zip(edges, bits) if edge >= start]
    highs = [read[edge] for edge, bit in late if bit]
    lows = [read[edge] for edge, bit in late if not bit]
    if len(highs) < 2 or len(lows) < 2:
        raise SystemExit("too few settled decisions of each sign to refer the preamp output")
    gain = (np.mean(highs) - np.mean(lows)) / (2 * difference)
    if not 0.5 < gain < 10:
        raise SystemExit(f"preamp gain {gain:.3f} from the settled decisions is not plausible")
    bit = bits[list(edges).index(first)]
    level = np.mean(highs if bit else lows)
    return abs(read[first] - level) / gain, gain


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
        first_edge = bias.next_edge(edges, ready[0])
        if first_edge in list(pattern_edges):
            error, gain = offset_at_first_decision(time, wave["prep"] - wave["pren"], pattern_edges, bits,
                                                   first_edge, patterns.DIFFERENCE_V)
            print(f"offset_at_ready_mv = {error * 1e3:.4f}")
            print(f"note: preamp gain {gain:.3f} from the settled decisions")
        else:
            print("note: the first decision after ready is not a pattern bit, so no offset at ready")
    first = decisions.first_correct(time, wave["dout"], vdd, list(edges), pattern_edges, results, patterns.WINDOW)
    if first is not None:
        print(f"first_correct_us = {(first - enable[0]) * 1e6:.3f}")


if __name__ == "__main__":
    main()
