#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import bias, decisions, waves  # noqa: E402

COLUMNS = ["strobe", "nbias", "pbleed", "prep", "pren"]
BIAS_LINES = ("nbias", "pbleed")
CHANGES = (20.45e-6, 35.45e-6, 50.45e-6, 65.45e-6)  # code 4 to 3, 3 to 4, cal up, cal down
SETTLED_SPAN = 6e-6  # the last 6 us before the next change, or before the end
PERIODS = 4  # decisions are valid from the fourth strobe edge after a change
INPUT_STEP = (80.45e-6, -0.010)  # the input's step after the last change, for the gain
SETTLE_BEFORE_EDGE = 2e-9  # the preamp output is read just before the latch fires


def errors_after(time, wave, edges, changes, periods, end):
    """Worst distance of each line from its new settled level, periods strobe edges after each change."""
    stops = list(changes[1:]) + [end]
    figures = {}
    for line in BIAS_LINES:
        worst = 0.0
        for change, stop in zip(changes, stops):
            level, _ = bias.settled(time, wave[line], edges, stop - SETTLED_SPAN, stop)
            edge = bias.next_edge(edges, change, periods)
            if edge >= stop - SETTLED_SPAN:
                raise SystemExit("the settled window starts before the checked edge")
            worst = max(worst, bias.distance(time, wave[line], edge, level))
        figures[line] = worst
    return figures


def referred_errors(time, output, edges, changes, periods, step_at, step_v):
    """Worst distance of the preamp's output difference from its settled level, periods strobe
    edges after each change, referred to the input through the gain that the input step shows.
    The output is read just before each edge, so the latch's kickback is not in it."""
    before = [edge - SETTLE_BEFORE_EDGE for edge in edges]
    end = time[-1]
    old, _ = bias.settled(time, output, before, step_at - SETTLED_SPAN, step_at)
    new, _ = bias.settled(time, output, before, end - 4.5e-6, end)
    gain = (new - old) / step_v
    if not 0.5 < gain < 10:
        raise SystemExit(f"preamp gain {gain:.3f} from the input step is not plausible")
    stops = list(changes[1:]) + [step_at]
    worst = 0.0
    for change, stop in zip(changes, stops):
        level, _ = bias.settled(time, output, before, stop - SETTLED_SPAN, stop)
        edge = bias.next_edge(edges, change, periods) - SETTLE_BEFORE_EDGE
        worst = max(worst, bias.distance(time, output, edge, level) / gain)
    return worst, gain


def main():
    vdd = waves.vdd()
    wave = waves.read("retrim.txt", COLUMNS)
    time = wave["time"]
    edges = decisions.strobe_edges(time, wave["strobe"], vdd)

    output = wave["prep"] - wave["pren"]
    for periods in range(1, 5):
        offset, gain = referred_errors(time, output, edges, CHANGES, periods, *INPUT_STEP)
        print(f"offset_n{periods}_mv = {offset * 1e3:.4f}")
        if periods == PERIODS:
            print(f"offset_mv = {offset * 1e3:.4f}")
            print(f"gain = {gain:.4f}")
        figures = errors_after(time, wave, edges, CHANGES, periods, INPUT_STEP[0])
        if periods == PERIODS:
            for line, error in figures.items():
                print(f"{line}_mv = {error * 1e3:.4f}")
            print(f"error_mv = {bias.worst(figures)[1] * 1e3:.4f}")
            print(f"periods = {PERIODS}")
        print(f"error_n{periods}_mv = {bias.worst(figures)[1] * 1e3:.4f}")


if __name__ == "__main__":
    main()
