#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukat import kit, offset  # noqa: E402
from fukat.core import Core, write_deck  # noqa: E402
from fukat.search import START_CODE, RunningSearch, noise_points, search_noise  # noqa: E402

# The check decisions' valid time is judged against 20 ns; a 1 ns step moves it by 0.03 ns at tt.
CHECK_STEP = "1n"


def main():
    run = kit.from_signoff()
    # A run without mismatch has no seed; its noise is drawn from seed 0.
    seed = run.seed if run.seed is not None else 0
    noise = search_noise(seed)
    deck = write_deck(run.folder / "trim.sp", run, noise=noise_points(noise))
    core = Core(deck, run.vdd, run.folder / "ngspice.log")

    # SEARCH ON THE RUNNING CIRCUIT
    search = RunningSearch(core, noise)
    code = search.run()
    search.save(run.folder / "search.txt")
    at_votes, peak = search.bias_departures()

    # SETTLED OFFSETS, CAL LOW
    offsets = {}
    for setting in dict.fromkeys([code, START_CODE]):
        offsets[setting] = offset.bisect_offset(lambda volts: core.decide(setting, volts))
    correct, valid, _ = core.check(code, CHECK_STEP)

    print(f"code = {code}")
    print(f"offset_trimmed_mv = {offsets[code] * 1e3:.3f}")
    print(f"offset_code4_mv = {offsets[START_CODE] * 1e3:.3f}")
    print(f"check_correct = {correct}")
    if correct == 3:
        print(f"check_valid_ns = {valid * 1e9:.3f}")
    for bit, (trial, decisions), line in zip(offset.CODE_BITS, search.votes, at_votes):
        name = f"bit{bit.bit_length() - 1}"
        print(f"{name}_code = {trial}")
        print(f"{name}_ones = {sum(decisions)}")
        print(f"{name}_pbleed_mv = {line * 1e3:.3f}")
        print(f"note: code {trial} with cal high decided {''.join(str(int(d)) for d in decisions)}")
    print(f"pbleed_peak_mv = {peak * 1e3:.3f}")
    print(f"note: noise seed {seed}, {search.noise.std() * 1e3:.3f} mV rms over {search.noise.size} periods")


if __name__ == "__main__":
    main()
