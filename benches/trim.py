#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import kit, offset  # noqa: E402
from fukat.core import Core, write_deck  # noqa: E402


def main():
    run = kit.from_signoff()
    deck = write_deck(run.folder / "trim.sp", run)
    core = Core(deck, run.vdd, run.folder / "ngspice.log")

    dither = offset.dither_v(run.temp)
    code = offset.search_code(core.decide, dither)
    trimmed = offset.bisect_offset(lambda volts: core.decide(code, volts))
    untrimmed = offset.bisect_offset(lambda volts: core.decide(4, volts))
    correct, valid, _ = core.check(code)

    print(f"code = {code}")
    print(f"dither_mv = {dither * 1e3:.3f}")
    print(f"offset_trimmed_mv = {trimmed * 1e3:.3f}")
    print(f"offset_code4_mv = {untrimmed * 1e3:.3f}")
    print(f"check_correct = {correct}")
    if correct == 3:
        print(f"check_valid_ns = {valid * 1e9:.3f}")
    print(f"decisions = {core.decisions}")


if __name__ == "__main__":
    main()
