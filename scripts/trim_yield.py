#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukat import jobs, kit  # noqa: E402
from fukat import model as fit  # noqa: E402
from fukat.ngspice import Session  # noqa: E402

BUILD = ROOT / "build" / "trim_yield"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "fukat" / "spec" / "values.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
RESULT = ROOT / "doc" / "trim_yield.toml"


# BLOCK MONTE CARLO OF THE CAT UNITS
def unit_worker(folder):
    """Finger currents of both CATs and the steered cal half, outputs held at their common mode."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model as bench

    settings = json.loads((folder / "job.json").read_text())
    run = kit.Run(folder / "header.spice", folder / "cells.spice", folder, "", float(settings["vdd"]), 0.0, None)
    session = Session(bench.preamp_deck(run, folder / "units.sp"), folder / "ngspice.log")
    vdd = run.vdd

    def point(code, cal, vectors, difference=0.0):
        session.command(f"alter vdifference dc = {difference:.9g}")
        for bit in range(3):
            session.command(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")
        session.command(f"alter vcal dc = {vdd if cal else 0}")
        session.command("destroy all", check_errors=False)
        session.command("op")
        return [float(session.vector(name)[0]) for name in vectors]

    common = 0.5 * sum(point(4, False, ["v(outp)", "v(outn)"]))
    for side in "pn":
        session.command(f"alter vhold{side} dc = {common:.9g}")
        session.command(f"alter rhold{side} = 1")
    held = ["i(vholdn)", "i(vholdp)"]
    zero = point(0, False, held)
    fingers = {}
    for bit in range(3):
        on = point(1 << bit, False, held)
        fingers[f"n{bit}"] = on[0] - zero[0]
        fingers[f"p{bit}"] = zero[1] - on[1]
    low, high = point(4, False, held), point(4, True, held)
    fingers["half"] = 0.5 * ((high[1] - low[1]) - (high[0] - low[0]))
    session.command(f"alter vquarter dc = {vdd}")
    steered = point(4, False, held)
    session.command("alter vquarter dc = 0")
    fingers["quarter"] = 0.5 * ((steered[1] - low[1]) - (steered[0] - low[0]))
    below, above = point(4, False, held, -bench.HELD_STEP_V), point(4, False, held, bench.HELD_STEP_V)
    fingers["gm"] = fit.transconductance(below[0] - below[1], above[0] - above[1], 2 * bench.HELD_STEP_V)
    return fingers


# FIGURES FROM THE LAST SIGN-OFF RUN
def signoff_rows(row, corner):
    if not SIGNOFF_VALUES.is_file():
        raise SystemExit(f"no {SIGNOFF_VALUES.relative_to(ROOT)}: run the whole sign-off (make signoff) first")
    with SIGNOFF_VALUES.open() as handle:
        values = [float(line["value"]) for line in csv.DictReader(handle)
                  if line["row"] == row and line["where"].split(",")[0].split(" ")[0] == corner]
    if not values:
        raise SystemExit(f"the last sign-off run has no {row} at {corner}")
    return values


def signoff_figure(row, corner):
    return signoff_rows(row, corner)[0]


def signoff_worst(row, corner):
    """The sample farthest from zero, with its sign."""
    return max(signoff_rows(row, corner), key=abs)


def model_parameters(corner):
    folder = BUILD / f"model_{corner}"
    path = folder / "spec" / "model" / corner / "model_parameters.txt"
    done = subprocess.run(["signoff", "sim", "signoff/fukat.toml", "model", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"model_{corner}.log").write_text(done.stdout + done.stderr)
    if not path.is_file():
        raise SystemExit(f"the model bench at {corner} left no parameters; see build/trim_yield/model_{corner}.log")
    return fit.read_parameters(path)


def study(corner, mode, parameters, spreads, spread_mv, noise_mv, samples, seed):
    folder = BUILD / f"{corner}_{mode}"
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "fukat_model_fitted.sv"
    wrapper.write_text(fit.fitted_wrapper(parameters, "scripts/trim_yield.py"))
    program = folder / "yield.vvp"
    sources = [ROOT / "rtl" / "fukat_wake.sv", ROOT / "rtl" / "fukat_model.sv", wrapper, ROOT / "tb" / "fukat_yield_tb.sv"]
    subprocess.run(["iverilog", "-g2012", *kit.verilog_libraries(), "-o", str(program), *map(str, sources)], check=True)
    unit_sigma, common_sigma, half_sigma, quarter_sigma = spreads
    arguments = [f"+samples={samples}", f"+seed={seed}", f"+mode={mode}", f"+spread_mv={spread_mv:.6g}",
                 f"+unit_sigma={unit_sigma:.6g}", f"+common_sigma={common_sigma:.6g}", f"+half_sigma={half_sigma:.6g}",
                 f"+quarter_sigma={quarter_sigma:.6g}", f"+noise_mv={noise_mv:.6g}",
                 f"+residuals={folder / 'residuals.txt'}"]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    (folder / "yield.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error:" in done.stdout:
        raise SystemExit(f"the yield study at {corner} in {mode} mode failed: {done.stdout[-400:]}")
    return fit.read_figures(done.stdout, ["samples", "within_5mv_pct", "within_3mv_pct", "worst_residual_mv"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--units", type=int, default=50, help="block Monte Carlo samples at each corner")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--worker")
    arguments = parser.parse_args()
    if arguments.worker:
        print(json.dumps(unit_worker(Path(arguments.worker))))
        return

    BUILD.mkdir(parents=True, exist_ok=True)
    texts = jobs.block_texts()
    lines = [f"# Generated by scripts/trim_yield.py (make trim-yield), {datetime.date.today().isoformat()}.",
             f"# {arguments.samples} fixed-seed samples of the fitted model at each corner; block Monte Carlo of "
             f"{arguments.units} samples on the schematic; offset spread, noise estimate and the "
             "transistor figures beside them (20 samples a corner) from the last whole sign-off run. Both the host's "
             "three-step search with cal (manual) and the macro's own four-step search (autotrim) run on the same "
             "draws' statistics, with the noise drawn for every decision: seven votes a bit in the host's search, "
             "one in the macro's."]
    for number, corner in enumerate(CORNERS):
        parameters = model_parameters(corner)
        work = {f"{corner}_{seed}": (jobs.prepare(BUILD / "units" / f"{corner}_{seed}", corner, texts, seed), ())
                for seed in range(1, arguments.units + 1)}
        results = list(jobs.run_all(Path(__file__), work, arguments.jobs).values())
        spreads = fit.unit_spread(results, parameters["UNIT_A"], parameters["HALF_A"], parameters["GM_S"],
                                  parameters["QUARTER_A"])
        spread_mv = signoff_figure("offset_code4_spread", corner)
        noise_mv = signoff_figure("noise_estimate", corner)
        step = 2 * parameters["UNIT_A"] / parameters["GM_S"]
        lines += [f"\n[{corner}]", f"samples = {arguments.samples}", f"offset_spread_mv = {spread_mv:.3f}",
                  f"noise_mv = {noise_mv:.3f}", f"unit_sigma_pct = {spreads[0] * 100:.3f}",
                  f"common_sigma_pct = {spreads[1] * 100:.3f}", f"half_sigma_pct = {spreads[2] * 100:.3f}",
                  f"quarter_sigma_pct = {spreads[3] * 100:.3f}", f"step_mv = {step * 1e3:.3f}",
                  f"half_step_ratio = {2 * parameters['HALF_A'] / parameters['UNIT_A']:.3f}",
                  f"quarter_step_ratio = {4 * parameters['QUARTER_A'] / parameters['UNIT_A']:.3f}"]
        for index, (mode, row) in enumerate((("manual", "offset_trimmed"), ("autotrim", "autotrim_offset"))):
            figures = study(corner, mode, parameters, spreads, spread_mv, noise_mv, arguments.samples,
                            1000 * (number + 1) + 100 * index)
            if int(figures["samples"]) != arguments.samples:
                raise SystemExit(f"the {mode} study at {corner} ran {figures['samples']:g} samples")
            lines += [f"{mode}_within_5mv_pct = {figures['within_5mv_pct']:.2f}",
                      f"{mode}_within_3mv_pct = {figures['within_3mv_pct']:.2f}",
                      f"{mode}_worst_residual_mv = {figures['worst_residual_mv']:.3f}",
                      f"{mode}_transistor_worst_mv = {signoff_worst(row, corner):.3f}"]
        print("\n".join(lines[-19:]), flush=True)
    RESULT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
