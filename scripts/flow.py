#!/usr/bin/env python3
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukat import flow, kit, search_power  # noqa: E402

DESIGN = "fukat_wake"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]
CORES = 2
FLOW_MINUTES = 20  # the whole flow takes under a minute here
TIMING_MINUTES = 5
SIMULATION_MINUTES = 5
POWER_DECK_MINUTES = 20
WINDOWS = ["search", "idle"]
LARGEST = 5  # instances named for each window
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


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
    circuit = kit.from_signoff()
    work = circuit.folder / "flow"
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

    # ACTIVITY
    # The final netlist runs inside the model through one autotrim wake at 1 MHz, and each window's
    # dump gives every pin its own activity, the gated clocks' included.
    program = work / "activity.vvp"
    run(["iverilog", "-g2012", *kit.verilog_libraries("#1"), "-o", str(program), str(results / "6_final.v"),
         str(ROOT / "rtl" / "fukat_model.sv"), str(ROOT / "tb" / "fukat_activity_tb.sv")],
        work / "activity_compile.log", SIMULATION_MINUTES, work)
    logic_w = {}
    annotated = {}
    largest = {}
    for window in WINDOWS:
        dump = work / f"activity_{window}.vcd"
        run(["vvp", "-n", str(program), f"+window={window}", f"+vcd={dump}"], work / f"activity_{window}.log",
            SIMULATION_MINUTES, work)
        env = dict(os.environ, FUKAT_ODB=str(results / "6_final.odb"), FUKAT_SPEF=str(results / "6_final.spef"),
                   FUKAT_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                                     / POWER_LIBERTY),
                   FUKAT_SCOPE="fukat_activity_tb/dut/sequencer", FUKAT_VCD=str(dump))
        log = work / f"power_{window}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(ROOT / "flow" / "power.tcl")],
            log, TIMING_MINUTES, work, env)
        power = flow.power(flow.report_text(log))
        if power.unannotated or not power.annotated:
            raise SystemExit(f"flow: {power.unannotated} pins without activity from the {window} dump, see {log}")
        logic_w[window] = power.total_w
        annotated[window] = power.annotated
        largest[window] = power.largest(LARGEST)

    # ANALOG SUPPLY AFTER READY
    # The power deck with signoff's netlist, so that drawn leaves are extracted, beside the
    # sequencer compiled here.
    sequencer = work / "fukat_wake.vvp"
    run(["iverilog", "-g2012", *kit.verilog_libraries(), "-o", str(sequencer), str(ROOT / "rtl" / "fukat_wake.sv")],
        work / "sequencer_compile.log", SIMULATION_MINUTES, work)
    deck = (ROOT / "benches" / "power.sp").read_text().splitlines()
    body = "\n".join(deck[1:]).replace("$ROOT/build/rtl/fukat_wake.vvp", str(sequencer))
    body = body.replace(".include netlist/", f".include {ROOT / 'netlist'}/")
    (work / "power.sp").write_text(f"{deck[0]}\n.include {circuit.header}\n.include {circuit.netlist}\n{body}\n")
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run(["ngspice", "-b", str(work / "power.sp")], work / "power_deck.log", POWER_DECK_MINUTES, work)
    deck_log = flow.report_text(work / "power_deck.log")
    analog_uw = flow.deck_figure(deck_log, "active_uw")
    buffer_uw = flow.deck_figure(deck_log, "buffer_uw")

    # SUPPLIES WHILE SEARCHING
    # One autotrim wake of the whole macro on transistors, zero input noise, the same edges as the
    # logic's search window.
    try:
        search, blocks, changes, per_change = search_power.measure(circuit, work / "search_power.log")
    except (search_power.MeasurementError, search_power.SimulationError) as error:
        raise SystemExit(f"flow: search power: {error}")

    for corner in CORNERS:
        print(f"note: {corner} Liberty {' '.join(Path(path).name for path in liberty[corner])}")
    for name, count in counts.items():
        print(f"note: {name} {count}")
    for corner in CORNERS:
        print(f"note: {corner} setup {timing[corner].setup_ns:.4f} ns, hold {timing[corner].hold_ns:.4f} ns")
    print(f"violations = {sum(counts.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {timing[corner].worst_ns:.4f}")

    print("note: logic activity from a gate-level run of the final netlist inside the model, one autotrim wake at "
          f"1 MHz (tb/fukat_activity_tb.sv), read with read_vcd; {annotated['search']} and {annotated['idle']} pins "
          f"annotated; {POWER_LIBERTY}")
    print("note: the search window runs from edge 2 to edge 21, the idle one over 20 periods after ready")
    for window in WINDOWS:
        print(f"note: logic {window} window {logic_w[window] * 1e6:.4f} uW")
        for name, power_w in largest[window]:
            print(f"note: logic {window} window instance {name.replace(chr(92), '')} {power_w * 1e6:.4f} uW")
    print(f"logic_search_uw = {logic_w['search'] * 1e6:.4f}")
    print(f"logic_idle_uw = {logic_w['idle'] * 1e6:.4f}")
    print(f"analog_uw = {analog_uw:.4f}")
    print(f"buffer_uw = {buffer_uw:.4f}")
    print(f"total_uw = {analog_uw + buffer_uw + logic_w['idle'] * 1e6:.4f}")
    print(f"note: total_uw is an estimate: the power deck's analog supply at {circuit.corner}, the same deck's "
          "digital supply into the kit-device buffers, and the logic's power after ready from the flow")
    for (block, window), current in blocks.items():
        if window != "trials":
            print(f"note: {block} draws {current * circuit.vdd * 1e6:.4f} uW in the {window} window")
    print(f"note: the level in force changed {changes} times in the search, {per_change * 1e12:.3f} pC a change "
          "above the settled preamp vdda current")
    print(f"analog_search_uw = {search['analog_search_uw']:.4f}")
    print(f"digital_search_uw = {search['digital_search_uw']:.4f}")
    print(f"analog_settled_uw = {search['analog_settled_uw']:.4f}")
    total = search["analog_search_uw"] + search["digital_search_uw"] + logic_w["search"] * 1e6
    print(f"search_total_uw = {total:.4f}")
    print("note: search_total_uw is an estimate: vdda and vddd averaged over edges 2 to 21 of an autotrim wake on "
          "transistors at zero mismatch, plus the flow's logic power over the same edges")


if __name__ == "__main__":
    try:
        main()
    except flow.ReportError as error:
        raise SystemExit(f"flow: {error}")
