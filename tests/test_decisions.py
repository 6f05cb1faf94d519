import numpy as np
import pytest

from fukat import decisions
from fukat.offset import MeasurementError

VDD = 1.8
PERIOD = 1e-6


def square(time, edges, width=1e-9):
    """Rising ramps of 1 ns at each edge, high for half a period."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / width + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / width + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def dout_for(time, edges, bits, delays):
    """dout steps to each bit at its edge plus delay (a 0.5 ns ramp through vdd/2)."""
    wave = np.zeros_like(time)
    level = 0.0
    for edge, bit, delay in zip(edges, bits, delays):
        ramp = np.clip((time - edge - delay) / 0.5e-9 + 0.5, 0, 1)
        wave = np.where(time >= edge + delay - 0.25e-9, level + (bit * VDD - level) * ramp, wave)
        level = bit * VDD
    return wave


TIME = np.arange(0, 6e-6, 0.05e-9)
EDGES = [0.5e-6 + k * PERIOD for k in range(5)]


def test_crossings_known_times():
    strobe = square(TIME, EDGES)
    found = decisions.strobe_edges(TIME, strobe, VDD)
    assert found == pytest.approx(EDGES, abs=0.05e-9)
    falls = decisions.crossings(TIME, strobe, VDD / 2, rising=False)
    assert falls == pytest.approx([edge + PERIOD / 2 for edge in EDGES], abs=0.05e-9)


def test_valid_time_is_the_slowest_decision():
    bits = [1, 0, 1, 0, 1]
    delays = [4e-9, 6e-9, 15e-9, 5e-9, 3e-9]
    results = decisions.judge(TIME, None, dout_for(TIME, EDGES, bits, delays), VDD, EDGES, bits, 20e-9)
    assert all(correct for correct, _ in results)
    assert max(valid for _, valid in results) == pytest.approx(15e-9, abs=0.1e-9)
    reversed_delays = delays[::-1]
    results = decisions.judge(TIME, None, dout_for(TIME, EDGES, bits, reversed_delays), VDD, EDGES, bits, 20e-9)
    assert max(valid for _, valid in results) == pytest.approx(15e-9, abs=0.1e-9)


def test_late_or_wrong_decision_is_not_correct():
    bits = [1, 0, 1, 0, 1]
    late = decisions.judge(TIME, None, dout_for(TIME, EDGES, bits, [4e-9, 25e-9, 4e-9, 4e-9, 4e-9]), VDD,
                           EDGES, bits, 20e-9)
    assert [correct for correct, _ in late] == [True, False, True, True, True]
    wrong = decisions.judge(TIME, None, dout_for(TIME, EDGES, [1, 1, 1, 0, 1], [4e-9] * 5), VDD, EDGES, bits,
                            20e-9)
    assert sum(correct for correct, _ in wrong) == 4


def test_first_correct_needs_a_rise_on_the_pattern():
    bits = [1, 0, 1, 1, 0]
    dout = dout_for(TIME, EDGES, bits, [5e-9] * 5)
    results = decisions.judge(TIME, None, dout, VDD, EDGES, bits, 20e-9)
    first = decisions.first_correct(TIME, dout, VDD, EDGES, EDGES, results, 20e-9)
    assert first == pytest.approx(EDGES[0] + 5e-9, abs=0.1e-9)


def test_dout_that_never_rises_gives_no_first_decision():
    dout = np.zeros_like(TIME)
    bits = [1, 0, 1, 1, 0]
    results = decisions.judge(TIME, None, dout, VDD, EDGES, bits, 20e-9)
    assert sum(correct for correct, _ in results) == 2
    assert decisions.first_correct(TIME, dout, VDD, EDGES, EDGES, results, 20e-9) is None


def test_early_rise_before_the_pattern_gives_no_first_decision():
    bits = [0, 1, 0, 1, 1]
    dout = dout_for(TIME, EDGES, [1, 1, 0, 1, 1], [5e-9] * 5)
    results = decisions.judge(TIME, None, dout, VDD, EDGES[1:], bits[1:], 20e-9)
    assert decisions.first_correct(TIME, dout, VDD, EDGES, EDGES[1:], results, 20e-9) is None


@pytest.mark.parametrize("time, value", [
    (np.arange(5.0), np.arange(4.0)),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0])),
    (np.array([0, 2, 1, 3, 4.0]), np.arange(5.0)),
    (np.array([]), np.array([])),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        decisions.crossings(time, value, 0.5)


def test_last_bit_is_judged_up_to_one_period_only():
    bits = [1, 0, 1, 0, 1]
    dout = dout_for(TIME, EDGES + [EDGES[-1] + PERIOD], bits + [0], [4e-9] * 6)
    results = decisions.judge(TIME, None, dout, VDD, EDGES, bits, 20e-9)
    assert all(correct for correct, _ in results)


def test_edges_and_bits_must_pair():
    with pytest.raises(MeasurementError):
        decisions.judge(TIME, None, np.zeros_like(TIME), VDD, EDGES, [1, 0], 20e-9)


# KICKBACK
KICK_TIME = np.arange(0, 3e-6, 0.1e-9)
KICK_EDGES = [0.5e-6, 1.5e-6, 2.5e-6]


def spike(time, at, height, width=2e-9):
    return height * np.exp(-((time - at) / width) ** 2)


def test_kickback_peak_per_edge_with_sign():
    disturbance = spike(KICK_TIME, 0.503e-6, 0.4e-3) + spike(KICK_TIME, 1.504e-6, -0.9e-3)
    peaks = decisions.kickback(KICK_TIME, disturbance, KICK_EDGES)
    assert peaks == pytest.approx([0.4e-3, 0.9e-3, 0.0], abs=0.01e-3)


def test_kickback_worst_in_both_orders():
    first = spike(KICK_TIME, 0.51e-6, 0.3e-3) + spike(KICK_TIME, 2.51e-6, 0.7e-3)
    second = spike(KICK_TIME, 0.51e-6, 0.7e-3) + spike(KICK_TIME, 2.51e-6, 0.3e-3)
    assert max(decisions.kickback(KICK_TIME, first, KICK_EDGES)) == pytest.approx(0.7e-3, abs=0.01e-3)
    assert max(decisions.kickback(KICK_TIME, second, KICK_EDGES)) == pytest.approx(0.7e-3, abs=0.01e-3)


def test_kickback_ignores_steps_outside_the_windows():
    disturbance = spike(KICK_TIME, 1.0e-6, 5e-3) + spike(KICK_TIME, 0.6e-6, 0.2e-3)
    peaks = decisions.kickback(KICK_TIME, disturbance, KICK_EDGES, after=200e-9)
    assert peaks[0] == pytest.approx(0.2e-3, abs=0.01e-3)
    assert peaks[1] < 1e-6


def test_kickback_garbled_or_missing_input_fails():
    disturbance = spike(KICK_TIME, 0.503e-6, 0.4e-3)
    with pytest.raises(MeasurementError):
        decisions.kickback(KICK_TIME[:-1], disturbance, KICK_EDGES)
    broken = disturbance.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        decisions.kickback(KICK_TIME, broken, KICK_EDGES)
    with pytest.raises(MeasurementError):
        decisions.kickback(KICK_TIME, disturbance, [])
    with pytest.raises(MeasurementError):
        decisions.kickback(KICK_TIME, disturbance, [2.9e-6])
