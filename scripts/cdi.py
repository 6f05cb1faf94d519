#!/usr/bin/env python3
import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukat import cdi, jobs, kit, netlist, offset  # noqa: E402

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
    core = jobs.core_of(folder)
    result = {"offset": offset.bisect_offset(lambda volts: core.decide(4, volts))}
    correct, valid, current = core.check(4)
    if correct != 3:
        raise SystemExit(f"{folder.name}: {correct} of 3 check decisions correct")
    result.update(delay=valid, current=current)
    if full:
        result["offset0"] = offset.bisect_offset(lambda volts: core.decide(0, volts))
        result["offset7"] = offset.bisect_offset(lambda volts: core.decide(7, volts))
    return result


def cat_sizes(text):
    """Main and step widths of the CAT pair, from the preamp's own parameters."""
    values = netlist.parameters(text)
    if "main_width" not in values or "step_width" not in values:
        raise SystemExit("fukat_preamp.spice has no main_width or step_width parameter")
    return values["main_width"], values["step_width"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--worker")
    parser.add_argument("--full", action="store_true")
    parser.add_argument("--reuse", action="store_true", help="keep finished jobs of an interrupted run")
    arguments = parser.parse_args()
    if arguments.worker:
        print(json.dumps(measure(Path(arguments.worker), arguments.full)))
        return

    texts = jobs.block_texts()
    groups, skipped = [], []
    for block in IDENTIFIED:
        widths = {}
        for _, group, _, width in netlist.transistors(texts[block]):
            widths.setdefault(group, []).append(width)
        for group, sizes in widths.items():
            # A 5% narrower minimum-width device has no model, so its whole group is left out.
            target = skipped if min(sizes) * (1 - cdi.PERTURBATION) < MINIMUM_WIDTH_UM else groups
            target.append((block, group))

    work = {"nominal": (jobs.prepare(BUILD / "nominal", arguments.corner, texts, reuse=arguments.reuse), ["--full"])}
    for block, group in groups:
        for sign, factor in (("plus", 1 + cdi.PERTURBATION), ("minus", 1 - cdi.PERTURBATION)):
            changed = dict(texts, **{block: netlist.scale_group(texts[block], group, factor)})
            name = f"{block}.{group}_{sign}"
            work[name] = (jobs.prepare(BUILD / name, arguments.corner, changed, reuse=arguments.reuse), [])
    for seed in range(1, arguments.samples + 1):
        work[f"sample_{seed}"] = (jobs.prepare(BUILD / f"sample_{seed}", arguments.corner, texts, seed,
                                               arguments.reuse), [])

    results = jobs.run_all(Path(__file__), work, arguments.jobs, arguments.reuse)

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
    # The CAT's step is a current, so the adjustment is taken in offset at the centre code 3.5 and
    # the step is sized in offset, then read back as the stack width that gives it.
    main_width, step_width = cat_sizes(texts["fukat_preamp"])
    step_v = (nominal["offset7"] - nominal["offset0"]) / 7
    seeds = range(1, arguments.samples + 1)
    code4 = np.array([results[f"sample_{seed}"]["offset"] for seed in seeds])
    adjustment_v = -(code4 - step_v / 2)
    scale_t = (kit.CORNERS[arguments.corner].temp + 273.15) / 300.15
    window_v = (STEP_WINDOW_V[0] * scale_t, STEP_WINDOW_V[1] * scale_t)
    target_v, wanted_v = cdi.step_from_adjustment(adjustment_v, COVERAGE_SIGMA, *window_v)
    # The budget window sets the step and the Monte Carlo run sets its floor, so the netlist's
    # step agrees when it lies in the window and covers the required adjustment.
    agrees = window_v[0] <= step_v <= window_v[1] and wanted_v <= step_v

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
        lines.append(",".join([group, block] + ["not perturbed: the group holds a minimum-width device"] + [""] * 8))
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
offset_code4_mean_mv = {code4.mean() * 1e3:.3f}
offset_code4_sigma_mv = {code4.std(ddof=1) * 1e3:.3f}
adjustment_sigma_mv = {adjustment_v.std(ddof=1) * 1e3:.3f}
step_wanted_mv = {wanted_v * 1e3:.3f}
step_window_mv = [{window_v[0] * 1e3:.3f}, {window_v[1] * 1e3:.3f}]
step_target_mv = {target_v * 1e3:.3f}

[cat]
step_measured_mv = {step_v * 1e3:.3f}
netlist_agrees = {str(agrees).lower()}
main_width = {main_width:g}
step_width = {step_width:g}
"""
    (OUTPUT / "result.toml").write_text(summary)
    print(summary)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
