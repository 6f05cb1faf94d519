#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import bias, decisions, waves  # noqa: E402

COLUMNS = ["strobe", "nbias", "pbleed"]
BIAS_LINES = ("nbias", "pbleed")
CHANGES = (20.45e-6, 35.45e-6, 50.45e-6, 65.45e-6)  # code 4 to 3, 3 to 4, cal up, cal down
SETTLED_SPAN = 6e-6  # the last 6 us before the next change, or before the end
PERIODS = 4  # decisions are valid from the fourth strobe edge after a change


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


def main():
    vdd = waves.vdd()
    wave = waves.read("retrim.txt", COLUMNS)
    time = wave["time"]
    edges = decisions.strobe_edges(time, wave["strobe"], vdd)

    for periods in range(1, 5):
        figures = errors_after(time, wave, edges, CHANGES, periods, time[-1])
        if periods == PERIODS:
            for line, error in figures.items():
                print(f"{line}_mv = {error * 1e3:.4f}")
            print(f"error_mv = {bias.worst(figures)[1] * 1e3:.4f}")
            print(f"periods = {PERIODS}")
        print(f"error_n{periods}_mv = {bias.worst(figures)[1] * 1e3:.4f}")


if __name__ == "__main__":
    main()
