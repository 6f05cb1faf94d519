#!/usr/bin/env python3
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukat import flow  # noqa: E402

DESIGN = "fukat_wake"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]
CORES = 2
FLOW_MINUTES = 20  # the whole flow takes under a minute here
TIMING_MINUTES = 5


def run(command, log, minutes, cwd, env=None):
    """Run a command into its log, stopping its whole process group at the time limit."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise SystemExit(f"flow: cannot start {command[0]}: {error}")
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SystemExit(f"flow: {command[0]} did not finish in {minutes} minutes, see {log}")
    if code != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise SystemExit(f"flow: {command[0]} exited with {code}, see {log}\n{tail}")


def main():
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            raise SystemExit(f"flow: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build") / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # STOCK FLOW
    # make runs from the work folder because extraction writes a scratch file into the current folder.
    run(["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish", "drc"],
        work / "make.log", FLOW_MINUTES, work)

    # TIMING AT EACH CORNER
    liberty = flow.corner_liberty(flow.report_text(logs / "6_report.log"))
    timing = {}
    for corner in CORNERS:
        if corner not in liberty:
            raise SystemExit(f"flow: the flow read no Liberty for the {corner} corner")
        env = dict(os.environ, FUKAT_ODB=str(results / "6_final.odb"), FUKAT_SPEF=str(results / "6_final.spef"),
                   FUKAT_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"), FUKAT_LIBERTY=" ".join(liberty[corner]))
        for name in ["FUKAT_ODB", "FUKAT_SPEF"]:
            if not Path(env[name]).is_file():
                raise SystemExit(f"flow: missing {env[name]}")
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(ROOT / "flow" / "timing.tcl")],
            log, TIMING_MINUTES, work, env)
        timing[corner] = flow.corner_timing(flow.report_text(log))

    # VIOLATIONS
    counts = {
        "route DRC": flow.route_drc_count(flow.report_text(reports / "5_route_drc.rpt")),
        "antenna nets": flow.antenna_count(flow.report_text(logs / "5_2_route.log")),
        "KLayout DRC": flow.klayout_drc_count(flow.report_text(reports / "6_drc.lyrdb")),
    }
    for corner in CORNERS:
        counts[f"{corner} electrical"] = timing[corner].electrical
        counts[f"{corner} unconstrained"] = timing[corner].unconstrained

    for corner in CORNERS:
        print(f"note: {corner} Liberty {' '.join(Path(path).name for path in liberty[corner])}")
    for name, count in counts.items():
        print(f"note: {name} {count}")
    for corner in CORNERS:
        print(f"note: {corner} setup {timing[corner].setup_ns:.4f} ns, hold {timing[corner].hold_ns:.4f} ns")
    print(f"violations = {sum(counts.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {timing[corner].worst_ns:.4f}")


if __name__ == "__main__":
    try:
        main()
    except flow.ReportError as error:
        raise SystemExit(f"flow: {error}")
