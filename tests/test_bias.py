import numpy as np
import pytest

from fukat import bias
from fukat.offset import MeasurementError

PERIOD = 1e-6
TIME = np.arange(0, 20e-6, 1e-9)
EDGES = [0.5e-6 + k * PERIOD for k in range(19)]


def line(level=0.7, step=0.0, tau=1e-6, start=5e-6, ripple=0.0):
    """A line that settles exponentially from level+step at start, with a ripple locked to the strobe."""
    wave = np.full_like(TIME, level)
    after = TIME >= start
    wave[after] += step * np.exp(-(TIME[after] - start) / tau)
    wave[~after] += step
    phase = np.mod(TIME - 0.5e-6, PERIOD)
    return wave + ripple * np.exp(-phase / 50e-9)


def test_distance_from_a_known_exponential():
    wave = line(step=0.040, tau=1e-6, start=5e-6)
    level, drift = bias.settled(TIME, wave, EDGES, 13e-6, 19e-6)
    assert level == pytest.approx(0.7, abs=1e-5)
    edge = bias.next_edge(EDGES, 5e-6, 3)
    assert edge == pytest.approx(7.5e-6)
    assert bias.distance(TIME, wave, edge, level) == pytest.approx(0.040 * np.exp(-2.5), rel=0.01)


def test_sign_of_the_error_does_not_matter():
    high = line(step=0.010)
    low = line(step=-0.010)
    edge = bias.next_edge(EDGES, 5e-6, 2)
    for wave in (high, low):
        level, _ = bias.settled(TIME, wave, EDGES, 13e-6, 19e-6)
        assert bias.distance(TIME, wave, edge, level) == pytest.approx(0.010 * np.exp(-1.5), rel=0.01)


def test_ripple_at_the_decision_drops_out():
    wave = line(step=0.0, ripple=0.005)
    level, drift = bias.settled(TIME, wave, EDGES, 13e-6, 19e-6)
    assert level == pytest.approx(0.705, abs=1e-4)
    assert bias.distance(TIME, wave, EDGES[6], level) < 1e-5
    assert drift < 1e-6


def test_drift_of_a_line_still_moving():
    ramp = 0.7 + 1e3 * TIME  # 1 mV per us
    level, drift = bias.settled(TIME, ramp, EDGES, 13e-6, 19e-6)
    assert drift == pytest.approx(3e-3, rel=0.01)
    assert level == pytest.approx(0.7 + 1e3 * 16e-6, abs=1e-5)


def test_next_edge_counts_from_the_change():
    assert bias.next_edge(EDGES, 5.6e-6, 1) == pytest.approx(6.5e-6)
    assert bias.next_edge(EDGES, 5.6e-6, 4) == pytest.approx(9.5e-6)
    with pytest.raises(MeasurementError):
        bias.next_edge(EDGES, 18.6e-6, 2)


def test_worst_picks_the_largest_in_either_order():
    assert bias.worst({"nbias": 0.2e-3, "pbleed": 0.9e-3}) == ("pbleed", 0.9e-3)
    assert bias.worst({"nbias": 0.9e-3, "pbleed": 0.2e-3}) == ("nbias", 0.9e-3)
    with pytest.raises(MeasurementError):
        bias.worst({})


def test_short_window_fails():
    with pytest.raises(MeasurementError):
        bias.settled(TIME, line(), EDGES, 17e-6, 19e-6)


def test_missing_or_garbled_line_fails():
    with pytest.raises(MeasurementError):
        bias.samples(TIME, line()[:-5], EDGES)
    garbled = line()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        bias.samples(TIME, garbled, EDGES)
    with pytest.raises(MeasurementError):
        bias.samples(TIME, line(), EDGES + [25e-6])
