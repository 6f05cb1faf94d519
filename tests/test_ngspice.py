import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SCRIPT = """
import sys
sys.path.insert(0, {root!r})
from fukat.ngspice import Session, SimulationError
try:
    session = Session({deck!r})
    session.command("op")
    print("middle", session.vector("v(middle)")[0])
    wave = session.transient("1n", "100n", ["v(middle)"])
    print("final", wave["v(middle)"][-1], len(wave["time"]))
except SimulationError as error:
    print("error", error)
    sys.exit(3)
"""


def run(deck):
    return subprocess.run([sys.executable, "-c", SCRIPT.format(root=str(ROOT), deck=str(deck))],
                          capture_output=True, text=True, timeout=120)


def test_divider_known_answer():
    done = run(CASES / "divider.sp")
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(line.split(" ", 1) for line in done.stdout.splitlines())
    assert float(values["middle"]) == __import__("pytest").approx(0.45, abs=1e-6)
    assert float(values["final"].split()[0]) == __import__("pytest").approx(0.45, abs=1e-3)


def test_unknown_model_fails():
    done = run(CASES / "broken.sp")
    assert done.returncode == 3, done.stdout + done.stderr


def test_post_script_refuses_a_garbled_waveform():
    environment = {"SIGNOFF_DIR": str(CASES / "garbled"), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "decide_post.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "correct =" not in done.stdout


def test_post_script_refuses_a_missing_waveform(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "macro_post.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "pattern_correct" not in done.stdout


PAUSED = """
import sys
sys.path.insert(0, {root!r})
import numpy as np
from fukat.ngspice import Session, SimulationError
session = Session({deck!r})
session.pause_at(1e-6)
session.start("1n", "4u", "50n")
print("halted", session.now())
first = "0 1.8 1.5e-06 1.8 1.501e-06 0.9"
session.command(f"alter vsupply pwl = [ {{first}} ]")
session.pause_at(2.5e-6)
session.resume()
print("halted", session.now())
session.command(f"alter vsupply pwl = [ {{first}} 3.1234e-06 0.9 3.1244e-06 0 ]")
if "--breakpoints" in sys.argv:
    session.breakpoint(3.1234e-6)
    session.breakpoint(3.1244e-6)
session.finish()
time, middle = session.vector("time"), session.vector("v(middle)")
print("end", time[-1])
print("corner", int(np.any(np.isclose(time, 3.1234e-6, rtol=0, atol=1e-15))))
print("before", np.interp(3.12e-6, time, middle))
print("after", middle[-1])
try:
    session.command("echo " + "x" * 1200)
except SimulationError:
    print("refused")
"""


def paused(*options):
    done = subprocess.run([sys.executable, "-c", PAUSED.format(root=str(ROOT), deck=str(CASES / "divider.sp")),
                           *options], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.split() for line in done.stdout.splitlines()]
    halts = [float(fields[1]) for fields in lines if fields[0] == "halted"]
    values = {fields[0]: fields[1] for fields in lines if fields[0] != "halted" and len(fields) == 2}
    return halts, values, lines


def test_paused_transient_takes_new_corners_and_runs_on():
    halts, values, lines = paused("--breakpoints")
    assert 1e-6 < halts[0] < 1.06e-6 and 2.5e-6 < halts[1] < 2.56e-6
    assert float(values["end"]) == __import__("pytest").approx(4e-6)
    assert values["corner"] == "1"
    assert float(values["before"]) == __import__("pytest").approx(0.225, abs=1e-3)
    assert abs(float(values["after"])) < 1e-3
    assert ["refused"] in lines


def test_corner_added_while_halted_is_skipped_without_a_breakpoint():
    _, values, _ = paused()
    assert values["corner"] == "0"
