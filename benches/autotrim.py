#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import autotrim, kit  # noqa: E402
from fukat.ngspice import Session  # noqa: E402
from fukat.offset import BISECTION_DECISIONS  # noqa: E402

# Ready is due on the 21st edge after en, so the wake is read to the ninth edge after it and the
# bisection's thirteen decisions follow on the same transient, with a spare period after each of
# the few large steps.
WAKE_EDGES = 30
MEASURE_EDGES = BISECTION_DECISIONS + 2 + 6


def main():
    run = kit.from_signoff()
    stop = autotrim.edge_time(WAKE_EDGES + MEASURE_EDGES + 1)
    deck = run.folder / "autotrim.sp"
    bits = autotrim.write_deck(deck, run, WAKE_EDGES + MEASURE_EDGES)
    session = Session(deck, run.folder / "ngspice.log")
    wake = autotrim.AutotrimWake(session, run.vdd, bits, stop)

    # WAKE AND SEARCH
    waves = wake.wake(WAKE_EDGES)
    time = waves["time"]
    enable = autotrim.first_rise(time, waves["v(en)"], run.vdd)
    ready = autotrim.first_rise(time, waves["v(ready)"], run.vdd, enable)
    held = {name: float(waves[f"v({name})"][-1]) for name in autotrim.CODE_PINS + ["fine"]}
    code_bits = autotrim.read_bits([held[name] for name in autotrim.CODE_PINS], run.vdd)
    code = sum(bit << index for index, bit in enumerate(code_bits))
    fine = autotrim.read_bits([held["fine"]], run.vdd)[0]
    gates = [waves["v(strobe)"], waves["v(x1.isolate)"], waves["v(x1.xcore.xpreamp.gatep)"],
             waves["v(x1.xcore.xpreamp.gaten)"]]
    residual, _ = autotrim.gate_residual(time, *gates, run.vdd, enable, autotrim.VOTE_EDGES)
    transient, held_edges = autotrim.gate_residual(time, *gates, run.vdd, enable)
    line, settled = autotrim.lines_settled(time, waves["v(strobe)"],
                                           {"nbias": waves["v(x1.xcore.nbias)"],
                                            "pbleed": waves["v(x1.xcore.xpreamp.pbleed)"]},
                                           run.vdd, ready, autotrim.edge_time(WAKE_EDGES - 1))
    correct, valid = autotrim.judge_after(time, waves["v(strobe)"], waves["v(dout)"], run.vdd, ready, bits)
    try:
        first = autotrim.first_correct(time, waves["v(strobe)"], waves["v(dout)"], run.vdd, ready, bits)
    except autotrim.MeasurementError as error:
        first = None
        print(f"note: no first correct decision: {error}")

    # SETTLED OFFSET AT THE HELD LEVELS
    offset = wake.offset()
    wake.save(run.folder / "autotrim.txt")

    print(f"code = {code}")
    print(f"fine = {fine}")
    print(f"level = {autotrim.level_index(code, fine)}")
    print(f"ready_us = {(ready - enable) * 1e6:.3f}")
    print(f"pattern_correct = {correct}")
    if correct == autotrim.JUDGED_BITS:
        print(f"pattern_valid_ns = {valid * 1e9:.3f}")
    if first is not None:
        print(f"first_correct_us = {(first - enable) * 1e6:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"gate_residual_mv = {abs(residual) * 1e3:.4f}")
    print(f"lines_settled_mv = {settled * 1e3:.4f}")
    print(f"note: {line} is the bias line furthest from its settled level at the first decision after ready")
    print(f"gate_transient_mv = {abs(transient) * 1e3:.4f}")
    print(f"note: gate_residual_mv is the gates' difference before each of the {len(autotrim.VOTE_EDGES)} votes, "
          f"gate_transient_mv before each of the {held_edges} edges with isolate high")
    print("note: noise-free: no input noise is applied, so the votes and the bisection see none")
    print(f"note: seed {run.seed}, code {code} fine {fine} held; offset from {wake.decisions} decisions on the "
          f"running macro after the pattern bits, ending on strobe edge {wake.last_edge}")


if __name__ == "__main__":
    main()
