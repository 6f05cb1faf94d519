from pathlib import Path

import numpy as np

from . import bias, decisions, patterns
from .kit import MACRO, ROOT
from .ngspice import SimulationError
from .offset import MeasurementError, bisect_offset
from .search import CHANGE_AFTER, PIN_EDGE, READ_AFTER, PAUSE_MARGIN, RunningDecisions, pin_points, pwl_text

PERIOD = patterns.PERIOD
FIRST_STROBE = patterns.FIRST_STROBE
ENABLE_AT = patterns.ENABLE_AT
SOURCE_OHMS = 5e3
COMMON_MODE = 0.9
PATTERN_V = patterns.DIFFERENCE_V
JUDGED_BITS = 8
CODE_PINS = ["code0", "code1", "code2"]
# The strobe's corners and the error control set the step at every edge. A 40 ns ceiling between
# edges gave the same figures as 10 ns (two ss_cold samples, within 0.0001 mV on the gates) in
# 12% less time.
MAX_STEP = "40n"
# The search's votes, one a trial, counted from the first strobe edge after en.
VOTE_EDGES = [6 + 4 * slot for slot in range(4)]
SAVED = ["v(strobe)", "v(en)", "v(ready)", "v(dout)", "v(code0)", "v(code1)", "v(code2)", "v(fine)",
         "v(x1.quarter)", "v(x1.isolate)", "v(x1.xcore.nbias)", "v(x1.xcore.xpreamp.pbleed)",
         "v(inp)", "v(inn)", "v(x1.xcore.xpreamp.gatep)", "v(x1.xcore.xpreamp.gaten)", "i(vanalog)"]


def edge_time(index):
    """Rising strobe edge number index, counted from the first edge of the run (index 0)."""
    return FIRST_STROBE + index * PERIOD


def pattern_bits(count):
    """The wake pattern repeated, one bit for each strobe edge from the first."""
    bits = patterns.wake_bits()
    return [bits[index % len(bits)] for index in range(count)]


def pattern_points(bits, level=PATTERN_V, edge=PIN_EDGE):
    """PWL corners of the pattern: each bit is applied half a period before its strobe edge and
    holds until the next bit, from time zero."""
    if not bits:
        raise MeasurementError("no pattern bits")
    changes = []
    current = level if bits[0] else -level
    for index, bit in enumerate(bits[1:], start=1):
        target = level if bit else -level
        if target != current:
            changes.append((edge_time(index) - PERIOD / 2, target))
            current = target
    return pin_points(level if bits[0] else -level, changes, edge)


def level_index(code, fine):
    """Position of a code and fine setting among the sixteen levels, lowest first."""
    if not 0 <= code <= 7 or fine not in (0, 1):
        raise MeasurementError(f"no level for code {code}, fine {fine}")
    return 2 * code + 1 - fine


def read_bits(levels, vdd):
    """Logic values of pins read as voltages; a pin between 20% and 80% of vdd is unresolved."""
    values = []
    for level in levels:
        if not np.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"pin unresolved at {level:.3f} V")
        values.append(int(level > 0.5 * vdd))
    return values


def first_rise(time, value, vdd, after=0.0):
    rises = [t for t in decisions.crossings(time, value, 0.5 * vdd, True) if t > after]
    if not rises:
        raise MeasurementError("no rising edge")
    return float(rises[0])


def judged_after(time, strobe, dout, vdd, ready, bits, count=JUDGED_BITS, window=patterns.WINDOW):
    """The first count strobe edges after ready, each with (correct, valid time) for the pattern
    bit it decides. bits[k] is the bit that strobe edge k of the run decides."""
    edges = [edge for edge in decisions.strobe_edges(time, strobe, vdd) if edge > ready]
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} strobe edges after ready, {count} needed")
    edges = edges[:count]
    expected = []
    for edge in edges:
        index = int(round((edge - FIRST_STROBE) / PERIOD))
        if index >= len(bits):
            raise MeasurementError(f"no pattern bit for strobe edge {index}")
        expected.append(bits[index])
    return edges, decisions.judge(time, strobe, dout, vdd, edges, expected, window)


def judge_after(time, strobe, dout, vdd, ready, bits, count=JUDGED_BITS, window=patterns.WINDOW):
    """The first count pattern bits decided after ready: correct count and slowest valid time."""
    _, results = judged_after(time, strobe, dout, vdd, ready, bits, count, window)
    return sum(correct for correct, _ in results), max(valid for _, valid in results)


def first_correct(time, strobe, dout, vdd, ready, bits, count=JUDGED_BITS, window=patterns.WINDOW):
    """Time at which the first decision after ready from which every judged bit is right is
    valid: its strobe edge plus its valid time, as dout's rise for a 1."""
    edges, results = judged_after(time, strobe, dout, vdd, ready, bits, count, window)
    if not results[-1][0]:
        raise MeasurementError(f"the last of the {count} judged decisions after ready is wrong")
    first = len(results) - 1
    while first > 0 and results[first - 1][0]:
        first -= 1
    return float(edges[first] + results[first][1])


def gate_residual(time, strobe, isolate, gatep, gaten, vdd, enable, counted=None, before=2e-9):
    """Largest difference between the pair's gates just before the counted strobe edges, numbered
    from the first edge after en rises, in volts with its sign. isolate must be high at each.
    Without counted, every edge with isolate high is read instead."""
    edges = [edge for edge in decisions.strobe_edges(time, strobe, vdd) if edge > enable]
    if counted is None:
        chosen = [edge for edge in edges if np.interp(edge - before, time, isolate) > 0.5 * vdd]
    else:
        if max(counted) > len(edges):
            raise MeasurementError(f"strobe edge {max(counted)} after en is past the waveform")
        chosen = [edges[number - 1] for number in counted]
        open_edges = [edge for edge in chosen if np.interp(edge - before, time, isolate) <= 0.5 * vdd]
        if open_edges:
            raise MeasurementError(f"isolate low at the vote on {open_edges[0] * 1e6:.3f} us")
    if not chosen:
        raise MeasurementError("no strobe edge while isolate is high")
    differences = np.interp(np.array(chosen) - before, time, np.asarray(gatep) - np.asarray(gaten))
    return float(differences[np.argmax(np.abs(differences))]), len(chosen)


def lines_settled(time, strobe, lines, vdd, ready, stop, settled_from=2.5e-6):
    """Worst distance of the bias lines, at the first decision after ready, from the level they
    hold over the edges from settled_from after ready to stop. Returns the line's name and volts.
    The quarter and the isolation switch off four edges before that decision."""
    edges = decisions.strobe_edges(time, strobe, vdd)
    first = bias.next_edge(edges, ready)
    figures = {}
    for name, value in lines.items():
        level, _ = bias.settled(time, value, edges, ready + settled_from, stop)
        figures[name] = bias.distance(time, value, first, level)
    return bias.worst(figures)


def write_deck(path, run, stop_edge, macro=MACRO, saved=SAVED):
    """The whole macro from zero with autotrim high and the wake pattern at the pins from time
    zero. The difference at the TIA is the pattern while vgate is 1, plus vmeasure."""
    bits = pattern_bits(stop_edge + 1)
    points = [f"{time:.9g} {level:.9g}" for time, level in pattern_points(bits)]
    pattern = "\n".join("+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6))
    vvp = ROOT / "build" / "rtl" / "fukat_wake.vvp"
    if not vvp.is_file():
        raise SimulationError(f"no compiled sequencer {vvp}: run make rtl")
    text = f"""* fukat macro waking with autotrim high
.include {run.header}
.include {run.netlist}
.model fukat_wake_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"]
.include {macro}
.option num_threads=1
.save {" ".join(saved)}

Vanalog vdda 0 {{vdd}}
Vdigital vddd 0 {{vdd}}
Venable enable_source 0 pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + PIN_EDGE:.9g} {{vdd}})
Renable enable_source en 1k
Vstrobe strobe_source 0 pulse(0 {{vdd}} {FIRST_STROBE:g} 1n 1n 499n {PERIOD:g})
Rstrobe strobe_source strobe 200
Vautotrim autotrim 0 {{vdd}}
* trim pins set away from the search's start, so a search that used them would show
Vtrim0 trim0 0 {{vdd}}
Vtrim1 trim1 0 {{vdd}}
Vtrim2 trim2 0 0
Vcal cal 0 0
Cdout dout 0 10f
Cready ready 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cfine fine 0 10f

* TIA OUTPUT, 0.9 V COMMON MODE THROUGH 5 KOHM
Vpattern pattern 0 pwl(
{pattern} )
Vgate gate 0 1
Vmeasure measure 0 0
Bdifference difference 0 V=v(pattern)*v(gate)+v(measure)
Bpositive tia_p 0 V={COMMON_MODE}+0.5*v(difference)
Bnegative tia_n 0 V={COMMON_MODE}-0.5*v(difference)
Rpositive tia_p inp {SOURCE_OHMS:g}
Rnegative tia_n inn {SOURCE_OHMS:g}

X1 vdda 0 vddd 0 inp inn strobe en autotrim trim0 trim1 trim2 cal dout ready code0 code1 code2 fine fukat
.end
"""
    Path(path).write_text(text)
    return bits


class AutotrimWake:
    """One wake of the whole macro with autotrim high, then the offset at the held levels on the
    same transient: the pattern is gated off and each period gets a new differential input,
    one decision a period, as a bisection asks for it."""

    def __init__(self, session, vdd, bits, stop):
        self.session = session
        self.vdd = vdd
        self.bits = bits
        self.stop = stop
        self.last_edge = None
        self.decisions = 0
        self.gated = False
        self.waves = None

    def wake(self, until_edge):
        """Run to just past strobe edge until_edge and return the waveforms so far."""
        self.session.command("delete all", check_errors=False)
        self.session.pause_at(edge_time(until_edge) + READ_AFTER + PAUSE_MARGIN)
        self.session.start("1n", f"{self.stop:.9g}", MAX_STEP)
        self.last_edge = until_edge
        return self.snapshot()

    def snapshot(self):
        return {name: self.session.vector(name) for name in ["time"] + SAVED}

    def offset(self):
        running = RunningDecisions(self.session, self.vdd, "vmeasure", edge_time, self.last_edge, PATTERN_V, 0.0)
        running.before = self.gate_pattern
        value = bisect_offset(running.decide)
        self.last_edge = running.last_edge
        self.decisions = running.decisions
        self.waves = self.snapshot()
        return value

    def gate_pattern(self, change):
        """The pattern leaves the pins with the first change."""
        if not self.gated:
            points = [(0.0, 1.0), (change, 1.0), (change + PIN_EDGE, 0.0)]
            self.session.command(f"alter vgate pwl = {pwl_text(points)}")
            self.gated = True

    def save(self, path):
        names = ["time"] + SAVED
        np.savetxt(path, np.column_stack([self.waves[name] for name in names]), fmt="%.6e", header=" ".join(names))
