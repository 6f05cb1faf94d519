#!/usr/bin/env python3
"""Critical device identification over the preamp and the latch, and the CAT step from a
fixed-seed Monte Carlo run of the required adjustment. Writes cdi/sensitivity.csv and cdi/result.toml."""

import argparse
import concurrent.futures
import datetime
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukat import cdi, kit, netlist, offset  # noqa: E402
from fukat.core import Core, write_deck  # noqa: E402

BLOCKS = ["fukat_bias", "fukat_header", "fukat_preamp", "fukat_latch", "fukat_srlatch"]
IDENTIFIED = ["fukat_preamp", "fukat_latch"]
OFFSET_SCALE_V = 5e-3  # the specification's trimmed offset limit; the nominal offset is near zero
PERFORMANCES = ["offset", "delay", "current"]
COVERAGE_SIGMA = 3.0
# CAT step window at 300 K from the offset budget: 3.5 steps must reach 22.3 mV at ss_cold,
# and b - s - m must stay above -5 mV at ff_hot; both scale as T.
STEP_WINDOW_V = (22.3e-3 / 3.5 * 300.15 / 273.15, (4.46e-3 + 5e-3 - 0.9e-3) * 300.15 / 343.15)
BUILD = ROOT / "build" / "cdi"
OUTPUT = ROOT / "cdi"
MINIMUM_WIDTH_UM = 0.42


# WORKER
def measure(folder, full):
    run = kit.Run(folder / "header.spice", folder / "cells.spice", folder, "", 0.0, 0.0, None)
    run.vdd = float(json.loads((folder / "job.json").read_text())["vdd"])
    core = Core(write_deck(folder / "bench.sp", run), run.vdd, folder / "ngspice.log")
    result = {"offset": offset.bisect_offset(lambda volts: core.decide(4, volts))}
    correct, valid, current = core.check(4)
    if correct != 3:
        raise SystemExit(f"{folder.name}: {correct} of 3 check decisions correct")
    result.update(delay=valid, current=current)
    if full:
        result["offset0"] = offset.bisect_offset(lambda volts: core.decide(0, volts))
        result["offset7"] = offset.bisect_offset(lambda volts: core.decide(7, volts))
    return result


# JOBS
def prepare(name, corner, texts, seed=None):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = kit.write_header(folder / "header.spice", corner, seed)
    (folder / "cells.spice").write_text("".join(texts[block] for block in BLOCKS))
    (folder / "job.json").write_text(json.dumps({"vdd": header.vdd, "seed": seed}))
    return folder


def launch(folder, full=False):
    command = [sys.executable, __file__, "--worker", str(folder)] + (["--full"] if full else [])
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name} failed: {done.stderr.strip()[-400:]}")
    return json.loads(done.stdout.strip().splitlines()[-1])


def cat_widths(text):
    """Nominal and step width of the CAT pair, read back from the preamp netlist."""
    cats = {}
    for name, group, _, width in netlist.transistors(text):
        if group.startswith("XBLEED") and "_" in name:
            cats.setdefault(group, {})[name.split("_", 1)[1].upper()] = width
    if len(cats) != 2 or len({tuple(sorted(fingers.items())) for fingers in cats.values()}) != 1:
        raise SystemExit(f"expected two equal CATs, found {cats}")
    fingers = next(iter(cats.values()))
    return fingers["MAIN"] + cdi.CAT_CENTRE * fingers["BIT0"], fingers["BIT0"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--worker")
    parser.add_argument("--full", action="store_true")
    arguments = parser.parse_args()
    if arguments.worker:
        print(json.dumps(measure(Path(arguments.worker), arguments.full)))
        return

    texts = {block: (ROOT / "netlist" / f"{block}.spice").read_text() for block in BLOCKS}
    groups, skipped = [], []
    for block in IDENTIFIED:
        widths = {}
        for _, group, _, width in netlist.transistors(texts[block]):
            widths.setdefault(group, []).append(width)
        for group, sizes in widths.items():
            # A 5% narrower minimum switch has no model; such devices carry no signal.
            target = skipped if min(sizes) * (1 - cdi.PERTURBATION) < MINIMUM_WIDTH_UM else groups
            target.append((block, group))

    jobs = {"nominal": (prepare("nominal", arguments.corner, texts), True)}
    for block, group in groups:
        for sign, factor in (("plus", 1 + cdi.PERTURBATION), ("minus", 1 - cdi.PERTURBATION)):
            changed = dict(texts, **{block: netlist.scale_group(texts[block], group, factor)})
            jobs[f"{block}.{group}_{sign}"] = (prepare(f"{block}.{group}_{sign}", arguments.corner, changed), False)
    for seed in range(1, arguments.samples + 1):
        jobs[f"sample_{seed}"] = (prepare(f"sample_{seed}", arguments.corner, texts, seed), False)

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {name: pool.submit(launch, folder, full) for name, (folder, full) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    # SENSITIVITY TABLE
    nominal = results["nominal"]
    scale = {"offset": OFFSET_SCALE_V, "delay": nominal["delay"], "current": nominal["current"]}
    table = np.array([[cdi.sensitivity(results[f"{block}.{group}_plus"][name],
                                       results[f"{block}.{group}_minus"][name], scale[name])
                       for name in PERFORMANCES] for block, group in groups])
    weights = cdi.weights(table)
    weighted = cdi.weighted(table)
    names = [f"{block}.{group}" for block, group in groups]
    picked = cdi.pick(names, table, PERFORMANCES.index("offset"))

    # CAT STEP FROM THE REQUIRED ADJUSTMENT
    nominal_width, step_width = cat_widths(texts["fukat_preamp"])
    step_v = (nominal["offset7"] - nominal["offset0"]) / 7
    volts_per_um = step_v / step_width
    centred = np.array([results[f"sample_{seed}"]["offset"] for seed in range(1, arguments.samples + 1)]) - step_v / 2
    adjustment_um = -centred / volts_per_um
    window_um = tuple(limit * (kit.CORNERS[arguments.corner].temp + 273.15) / 300.15 / volts_per_um
                      for limit in STEP_WINDOW_V)
    step_um, wanted_um = cdi.step_from_adjustment(adjustment_um, COVERAGE_SIGMA, *window_um)
    step_um = round(step_um, 2)
    main_um, finger_um = cdi.cat_widths(nominal_width, step_um)

    OUTPUT.mkdir(exist_ok=True)
    stamp = (f"Generated by scripts/cdi.py (make cdi) at corner {arguments.corner}, {len(groups)} device groups, "
             f"{arguments.samples} fixed-seed mismatch samples, {datetime.date.today().isoformat()}.")
    lines = [f"# {stamp}",
             "# Sensitivity per 5% width change: offset over 5 mV, delay and current over their nominal values.",
             "device,block,s_offset,s_delay,s_current,w_offset,w_delay,w_current,"
             "weighted_offset,weighted_delay,weighted_current"]
    for (block, group), row, weight, product in zip(groups, table, weights, weighted):
        lines.append(",".join([group, block] + [f"{value:.4f}" for value in (*row, *weight, *product)]))
    for block, group in skipped:
        lines.append(",".join([group, block] + ["not perturbed: minimum-width switch"] + [""] * 8))
    (OUTPUT / "sensitivity.csv").write_text("\n".join(lines) + "\n")

    summary = f"""# {stamp}
pick = "{picked}"

[nominal]
offset_code4_mv = {nominal['offset'] * 1e3:.3f}
offset_code0_mv = {nominal['offset0'] * 1e3:.3f}
offset_code7_mv = {nominal['offset7'] * 1e3:.3f}
delay_ns = {nominal['delay'] * 1e9:.3f}
current_ua = {nominal['current'] * 1e6:.4f}

[monte_carlo]
samples = {arguments.samples}
offset_code4_mean_mv = {np.mean(centred + step_v / 2) * 1e3:.3f}
offset_code4_sigma_mv = {np.std(centred, ddof=1) * 1e3:.3f}
adjustment_sigma_um = {np.std(adjustment_um, ddof=1):.4f}
step_wanted_um = {wanted_um:.4f}
step_window_um = [{window_um[0]:.4f}, {window_um[1]:.4f}]

[cat]
nominal_um = {nominal_width:.4g}
step_um = {step_um:.2f}
main_um = {main_um:.4f}
fingers_um = [{', '.join(f'{width:.2f}' for width in finger_um)}]
step_mv_at_netlist = {step_v * 1e3:.3f}
"""
    (OUTPUT / "result.toml").write_text(summary)
    print(summary)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
