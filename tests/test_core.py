import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fukat import core, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SCRIPT = """
import sys
sys.path.insert(0, {root!r})
from fukat.ngspice import Session
session = Session({deck!r})
wave = session.transient("0.5n", "250n", ["v(middle)"])
print(" ".join(repr(float(time)) for time in wave["time"]))
"""


def corners(text):
    body = text[text.index("pwl(") + 4:text.index(")")].replace("+", " ")
    values = [float(value) for value in body.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_grid_spans_the_strobe_edge_at_its_pitch():
    times, levels = corners(core.grid_source())
    grid = times[1:]
    assert not levels.any()
    assert grid[0] <= core.STROBE_AT - 0.5e-9
    assert grid[-1] >= core.STROBE_AT + 5e-9
    assert np.diff(grid) == pytest.approx(np.full(len(grid) - 1, 0.2e-9), rel=1e-3)


def test_grid_is_in_the_deck(tmp_path):
    run = kit.Run(Path("header.spice"), Path("cells.spice"), tmp_path, "tt", 1.8, 27.0, None)
    deck = core.write_deck(tmp_path / "bench.sp", run).read_text()
    assert len(re.findall(r"^Vgrid grid 0 pwl", deck, re.M)) == 1


def test_ngspice_steps_through_the_grid(tmp_path):
    deck = tmp_path / "divider.sp"
    text = (CASES / "divider.sp").read_text().replace(".end", core.grid_source() + "\n.end")
    deck.write_text(text)
    done = subprocess.run([sys.executable, "-c", SCRIPT.format(root=str(ROOT), deck=str(deck))],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    time = np.array([float(value) for value in done.stdout.split()])
    inside = time[(time >= core.GRID_FROM) & (time <= core.GRID_TO)]
    outside = time[time >= 150e-9]
    assert np.diff(inside).max() <= 0.2e-9 * 1.001
    assert np.diff(outside).max() >= 0.4e-9
