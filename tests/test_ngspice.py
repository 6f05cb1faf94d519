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
