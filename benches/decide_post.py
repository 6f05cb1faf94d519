#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import decisions, patterns, waves  # noqa: E402


def main():
    vdd = waves.vdd()
    wave = waves.read("decide.txt", ["strobe", "dout", "kick"])
    time = wave["time"]
    edges = [edge for edge in decisions.strobe_edges(time, wave["strobe"], vdd)
             if edge > patterns.DECIDE_FIRST_EDGE - 0.25 * patterns.PERIOD][:patterns.DECIDE_COUNT]
    if len(edges) != patterns.DECIDE_COUNT:
        raise SystemExit(f"only {len(edges)} strobe edges in the decision window")
    bits = [1 - index % 2 for index in range(len(edges))]
    results = decisions.judge(time, wave["strobe"], wave["dout"], vdd, edges, bits, patterns.WINDOW)

    print(f"correct = {sum(correct for correct, _ in results)}")
    rises = [valid for (correct, valid), bit in zip(results, bits) if correct and bit]
    falls = [valid for (correct, valid), bit in zip(results, bits) if correct and not bit]
    if rises:
        print(f"valid_rise_ns = {max(rises) * 1e9:.3f}")
    if falls:
        print(f"valid_fall_ns = {max(falls) * 1e9:.3f}")
    if rises and falls:
        print(f"valid_ns = {max(rises + falls) * 1e9:.3f}")

    # KICKBACK AT THE PINS
    resets = [edge for edge in decisions.crossings(time, wave["strobe"], 0.5 * vdd, rising=False)
              if edges[0] < edge < edges[-1]]
    on_decide = decisions.kickback(time, wave["kick"], edges, after=patterns.KICK_WINDOW)
    on_reset = decisions.kickback(time, wave["kick"], resets, after=patterns.KICK_WINDOW)
    print(f"kickback_decide_mv = {max(on_decide) * 1e3:.4f}")
    print(f"kickback_reset_mv = {max(on_reset) * 1e3:.4f}")
    print(f"kickback_mv = {max(on_decide + on_reset) * 1e3:.4f}")


if __name__ == "__main__":
    main()
