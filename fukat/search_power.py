import re
from pathlib import Path

import numpy as np

from . import autotrim, decisions
from .kit import MACRO
from .ngspice import Session, SimulationError
from .offset import MeasurementError
from .waves import checked

# Supply pins of the core's leaves, each given an ammeter in the measurement copy of the macro.
# Each group is a line of the block table; a leaf's other supply pins stay on the rails.
PROBED = {
    "xheader_ref": "reference", "xbias": "reference",
    "xheader_pre": "preamp rail", "xpreamp": "preamp vdda",
    "xheader_lat": "latch", "xlatch": "latch", "xsrlatch": "latch",
}
BLOCKS = ["reference", "preamp rail", "preamp vdda", "latch"]
# Edges counted from the first rising strobe edge after en: the search window is the flow's,
# and the settled window starts four edges after ready, past the quarter's release.
SEARCH_EDGES = (2, 21)
SETTLED_EDGES = (25, 33)
TRIAL_EDGES = (6, 21)
READY_EDGE = 21
LAST_EDGE = SETTLED_EDGES[1] + 1


def probed_macro(text, probed=PROBED):
    """The macro with a zero-volt source between vdda and each probed leaf inside fukat_core, so
    that the deck reads each block's own supply current. Nothing else in the text changes."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt fukat_core "))
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise MeasurementError("no fukat_core subcircuit in the macro") from None
    found = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].lower() not in probed:
            continue
        name = words[0].lower()
        if len(words) < 3 or words[1] != "vdda":
            raise MeasurementError(f"{words[0]} does not take vdda on its first pin")
        words[1] = f"vdda_{name}"
        lines[index] = " ".join(words) + f"\nVprobe_{name} vdda vdda_{name} 0"
        found.add(name)
    missing = sorted(set(probed) - found)
    if missing:
        raise MeasurementError("leaves not found in fukat_core: " + ", ".join(missing))
    body = "\n".join(lines) + "\n"
    return re.sub(r"^\.include (?!/)", f".include {MACRO.parent}/", body, flags=re.MULTILINE)


def probe_vectors(probed=PROBED):
    return [f"i(v.x1.xcore.vprobe_{name})" for name in probed]


def window(edges, first, last):
    """Times of strobe edges first and last, counted from the first edge after en (1)."""
    if not 1 <= first < last <= len(edges):
        raise MeasurementError(f"edges {first} to {last} after en, {len(edges)} in the run")
    return edges[first - 1], edges[last - 1]


def mean(time, value, start, stop):
    """Time average of a waveform from start to stop."""
    time, value = checked(time, value, "supply current")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, value), value[inside], np.interp([stop], time, value)))
    return float(np.trapezoid(values, points) / (stop - start))


def level_changes(time, pins, vdd, start, stop):
    """How often the level in force (code and fine pins) changes between start and stop."""
    if not pins:
        raise MeasurementError("no code pins")
    states = None
    for pin in pins:
        _, value = checked(time, pin, "code pin")
        bit = (np.asarray(value) > 0.5 * vdd).astype(int)
        states = bit if states is None else states * 2 + bit
    chosen = states[(np.asarray(time) >= start) & (np.asarray(time) <= stop)]
    return int(np.count_nonzero(np.diff(chosen)))


def write_deck(folder, run):
    macro = Path(folder) / "fukat_probed.spice"
    macro.write_text(probed_macro(MACRO.read_text()))
    deck = Path(folder) / "search_power.sp"
    autotrim.write_deck(deck, run, LAST_EDGE + 1, macro=macro,
                        saved=autotrim.SAVED + ["i(vdigital)"] + probe_vectors())
    return deck


def measure(run, log=None):
    """Supply power of the whole macro at zero input noise through one autotrim wake: the analog
    and digital supplies over the search window, and each block over both windows."""
    deck = write_deck(run.folder, run)
    session = Session(deck, log or run.folder / "search_power.log")
    stop = autotrim.edge_time(LAST_EDGE + 1)
    waves = session.transient("1n", f"{stop:.9g}", ["v(strobe)", "v(en)", "v(ready)", "v(code0)", "v(code1)",
                                                    "v(code2)", "v(fine)", "i(vanalog)", "i(vdigital)"]
                              + probe_vectors(), maximum="10n")
    time = waves["time"]
    enable = autotrim.first_rise(time, waves["v(en)"], run.vdd)
    edges = [edge for edge in decisions.strobe_edges(time, waves["v(strobe)"], run.vdd) if edge > enable]
    ready = autotrim.first_rise(time, waves["v(ready)"], run.vdd, enable)
    due = edges[READY_EDGE - 1]
    if abs(ready - due) > 20e-9:
        raise MeasurementError(f"ready rose at {ready * 1e6:.3f} us, not on edge {READY_EDGE} after en")
    search = window(edges, *SEARCH_EDGES)
    settled = window(edges, *SETTLED_EDGES)

    figures = {}
    for name, supply in (("analog", "i(vanalog)"), ("digital", "i(vdigital)")):
        figures[f"{name}_search_uw"] = -run.vdd * mean(time, waves[supply], *search) * 1e6
        figures[f"{name}_settled_uw"] = -run.vdd * mean(time, waves[supply], *settled) * 1e6
    blocks = {}
    trials = window(edges, *TRIAL_EDGES)
    for name, group in PROBED.items():
        current = waves[f"i(v.x1.xcore.vprobe_{name})"]
        for label, span in (("search", search), ("settled", settled), ("trials", trials)):
            key = (group, label)
            blocks[key] = blocks.get(key, 0.0) + mean(time, current, *span)

    # CHARGE PER LEVEL CHANGE
    # The preamp's vdda pin carries the bleeds, the bleed line and its clamp. What it draws over
    # the trials above its settled level is charged to the level changes.
    pins = [waves[f"v({pin})"] for pin in ["code2", "code1", "code0", "fine"]]
    changes = level_changes(time, pins, run.vdd, *trials)
    if changes < 1:
        raise MeasurementError("the level in force never changed during the search")
    excess = blocks[("preamp vdda", "trials")] - blocks[("preamp vdda", "settled")]
    per_change = excess * (trials[1] - trials[0]) / changes
    return figures, blocks, changes, per_change
