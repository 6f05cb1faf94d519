import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def strobe(time):
    return np.where(np.mod(time - 0.5e-6, 1e-6) < 0.5e-6, VDD, 0.0) * (time >= 0.5e-6)


def kicked(time, level, kicks):
    """A line at level, kicked by (time, step, tau) and settling back exponentially."""
    wave = np.full_like(time, level)
    for at, step, tau in kicks:
        after = time >= at
        wave[after] += step * np.exp(-(time[after] - at) / tau)
    return wave


def write_retrim(folder, first, second, gain=2.5, offset_kick=(0.004, 1e-6)):
    """Lines kicked at each change; the preamp's output difference kicked by offset_kick (input
    referred, volts and tau) at the cal change, and stepping by gain times -10 mV at 80.45 us."""
    time = np.arange(0, 85.45e-6, 2e-9)
    difference = gain * (-0.010 * (time >= 80.46e-6))
    difference += gain * kicked(time, 0.0, [(50.45e-6, *offset_kick)])
    columns = [strobe(time), kicked(time, 0.7167, [(20.45e-6, 0.02, 0.5e-6)]),
               kicked(time, 0.684, [(20.45e-6, *first), (35.45e-6, *second), (50.45e-6, 0.05, 0.3e-6),
                                    (65.45e-6, -0.05, 0.3e-6)]),
               0.85 + difference / 2, 0.85 - difference / 2]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "retrim.txt", data)


def run_retrim(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "retrim_post.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("first, second", [((0.6, 0.5e-6), (-0.3, 0.4e-6)), ((-0.3, 0.4e-6), (0.6, 0.5e-6))])
def test_retrim_error_four_periods_after_the_worse_change(tmp_path, first, second):
    write_retrim(tmp_path, first, second)
    code, figures = run_retrim(tmp_path)
    assert code == 0
    # The fourth edge after a change at 20.45 us is 23.5 us, 3.05 us on.
    assert figures["pbleed_mv"] == pytest.approx(600 * np.exp(-3.05 / 0.5), rel=0.02)
    assert figures["error_mv"] == pytest.approx(figures["pbleed_mv"])
    assert figures["nbias_mv"] == pytest.approx(20 * np.exp(-3.05 / 0.5), rel=0.02)
    assert figures["periods"] == 4
    assert figures["error_n1_mv"] == pytest.approx(600 * np.exp(-0.05 / 0.5), rel=0.02)
    # Read 2 ns before the fourth edge after the cal change at 50.45 us.
    assert figures["gain"] == pytest.approx(2.5, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(4 * np.exp(-3.048), rel=0.02)


@pytest.mark.parametrize("gain", [1.25, 5.0])
def test_retrim_offset_is_referred_through_the_measured_gain(tmp_path, gain):
    write_retrim(tmp_path, (0.6, 0.5e-6), (-0.3, 0.4e-6), gain=gain)
    code, figures = run_retrim(tmp_path)
    assert code == 0
    assert figures["gain"] == pytest.approx(gain, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(4 * np.exp(-3.048), rel=0.02)


def test_retrim_refuses_missing_and_garbled_waveforms(tmp_path):
    code, figures = run_retrim(tmp_path)
    assert code != 0 and not figures
    write_retrim(tmp_path, (0.6, 0.5e-6), (-0.3, 0.4e-6))
    lines = (tmp_path / "retrim.txt").read_text().splitlines()
    (tmp_path / "retrim.txt").write_text("\n".join(lines[:5000] + ["1e-5 nan"] + lines[5001:]))
    code, figures = run_retrim(tmp_path)
    assert code != 0 and "error_mv" not in figures


def test_macro_bias_at_the_first_decision_after_ready():
    macro = load("macro_post")
    time = np.arange(0, 48e-6, 2e-9)
    wave = {"nbias": kicked(time, 0.7167, [(4.5e-6, 0.02, 1e-6)]),
            "pbleed": kicked(time, 0.684, [(4.5e-6, 0.8, 0.5e-6)])}
    edges = [0.5e-6 + k * 1e-6 for k in range(48)]
    figures = macro.bias_at_first_decision(time, wave, edges, 7.51e-6)
    # First edge after ready is 8.5 us, 4 us after the kick.
    assert figures["pbleed"][0] == pytest.approx(0.8 * np.exp(-8), rel=0.02)
    assert figures["nbias"][0] == pytest.approx(0.02 * np.exp(-4), rel=0.02)
    assert figures["pbleed"][1] < 1e-6


def test_macro_bias_needs_a_settled_window_after_ready():
    macro = load("macro_post")
    time = np.arange(0, 12e-6, 2e-9)
    wave = {"nbias": np.full_like(time, 0.7), "pbleed": np.full_like(time, 0.68)}
    edges = [0.5e-6 + k * 1e-6 for k in range(12)]
    with pytest.raises(SystemExit):
        macro.bias_at_first_decision(time, wave, edges, 7.51e-6)


# OFFSET AT THE FIRST DECISION
def preamp_output(time, edges, bits, gain, offset_kick):
    """gain times +-10 mV per bit, held from half a period before its edge, plus an input-referred
    offset (volts) at time zero decaying with tau."""
    output = np.full_like(time, -gain * 0.010)
    for edge, bit in zip(edges, bits):
        output[time >= edge - 0.5e-6] = gain * (0.010 if bit else -0.010)
    size, tau = offset_kick
    return output + gain * size * np.exp(-time / tau)


@pytest.mark.parametrize("gain, bits", [(2.4, [1, 0, 1, 1, 0, 0, 1, 0] * 5), (4.8, [0, 1, 0, 0, 1, 1, 0, 1] * 5)])
def test_macro_offset_at_ready_is_referred_through_the_settled_gain(gain, bits):
    macro = load("macro_post")
    time = np.arange(0, 48e-6, 2e-9)
    edges = [8.5e-6 + k * 1e-6 for k in range(len(bits))]
    output = preamp_output(time, edges, bits, gain, (0.002, 2e-6))
    error, found = macro.offset_at_first_decision(time, output, edges, bits, edges[0], 0.010)
    assert found == pytest.approx(gain, rel=0.01)
    # read 2 ns before 8.5 us
    assert error == pytest.approx(0.002 * np.exp(-(8.5e-6 - 2e-9) / 2e-6), rel=0.02)


def test_macro_offset_at_ready_refuses_a_run_without_settled_decisions():
    macro = load("macro_post")
    time = np.arange(0, 20e-6, 2e-9)
    edges = [8.5e-6 + k * 1e-6 for k in range(4)]
    output = preamp_output(time, edges, [1, 1, 1, 0], 2.4, (0.0, 1e-6))
    with pytest.raises(SystemExit):
        macro.offset_at_first_decision(time, output, edges, [1, 1, 1, 0], edges[0], 0.010)
