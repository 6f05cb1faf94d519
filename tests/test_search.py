import re

import numpy as np
import pytest

from fukat import search
from fukat.core import Core
from fukat.ngspice import SimulationError
from fukat.offset import MeasurementError

VDD = 1.8
STEP = 0.007


# SCHEDULE
def test_schedule_known_times():
    steps = search.schedule(3, wait=4, votes=7, first_edge=0.1e-6, period=1e-6)
    assert steps[0].change == pytest.approx(0.7e-6)
    assert steps[0].edges == pytest.approx([(0.1 + k) * 1e-6 for k in range(4, 11)])
    assert steps[0].reads == pytest.approx([(0.4 + k) * 1e-6 for k in range(4, 11)])
    assert steps[0].pause == pytest.approx(10.42e-6)
    assert steps[1].change == pytest.approx(10.7e-6)
    assert steps[1].edges[0] == pytest.approx(14.1e-6)
    assert steps[2].edges[-1] == pytest.approx(30.1e-6)
    assert search.search_end(steps) == pytest.approx(30.44e-6)
    assert search.noise_periods(steps) == 32


def test_schedule_counts_from_the_first_edge_after_a_change_when_wait_is_one():
    step = search.schedule(1, wait=1, votes=3, first_edge=0.1e-6, period=1e-6)[0]
    assert step.change < step.edges[0] < step.change + 1e-6
    assert step.edges == pytest.approx([1.1e-6, 2.1e-6, 3.1e-6])


@pytest.mark.parametrize("arguments", [dict(steps=0), dict(steps=3, wait=0), dict(steps=3, votes=0),
                                       dict(steps=3, period=0.5e-6)])
def test_schedule_refuses_bad_settings(arguments):
    with pytest.raises(MeasurementError):
        search.schedule(**arguments)


# VOTES
@pytest.mark.parametrize("decisions, kept", [
    ([True] * 4 + [False] * 3, True),
    ([False] * 3 + [True] * 4, True),
    ([True] * 3 + [False] * 4, False),
    ([False] * 4 + [True] * 3, False),
    ([True, False, True, False, True, False, False], False),
    ([False, True, False, True, False, True, True], True),
])
def test_majority_in_either_order(decisions, kept):
    assert search.majority(decisions) is kept


@pytest.mark.parametrize("decisions", [[], [True, False], [True, None, False], [1, 0, 1], ["1", "0", "1"]])
def test_majority_refuses_a_tie_or_garbled_decisions(decisions):
    with pytest.raises(MeasurementError):
        search.majority(decisions)


def held_dout(time, edges, bits, delay=5e-9):
    wave = np.zeros_like(time)
    for edge, bit in zip(edges, bits):
        wave[time >= edge + delay] = VDD * bit
    return wave


TIME = np.arange(0, 5e-6, 5e-9)
EDGES = [0.1e-6 + k * 1e-6 for k in range(5)]


def test_read_decisions_known_answer():
    dout = held_dout(TIME, EDGES, [1, 0, 0, 1, 1])
    reads = [edge + 0.3e-6 for edge in EDGES]
    assert search.read_decisions(TIME, dout, reads, VDD) == [True, False, False, True, True]


def test_read_decisions_before_the_edge_sees_the_previous_bit():
    dout = held_dout(TIME, EDGES, [1, 0, 0, 1, 1])
    assert search.read_decisions(TIME, dout, [edge - 0.1e-6 for edge in EDGES[1:]], VDD) == [True, False, False, True]


@pytest.mark.parametrize("time, dout, reads", [
    (TIME, np.full_like(TIME, 0.9), [1e-6]),
    (TIME, np.zeros_like(TIME), [6e-6]),
    (TIME, np.zeros(10), [1e-6]),
    (TIME, np.where(TIME > 1e-6, np.nan, 0.0), [0.5e-6]),
    (TIME[::-1], np.zeros_like(TIME), [1e-6]),
])
def test_read_decisions_refuses_unresolved_missing_or_garbled_dout(time, dout, reads):
    with pytest.raises(MeasurementError):
        search.read_decisions(time, dout, reads, VDD)


# PINS AND NOISE
def test_pin_points_ramp_at_each_change():
    points = search.pin_points(0.0, [(1e-6, 1.8), (3e-6, 0.0)], edge=1e-9)
    assert np.ravel(points) == pytest.approx(np.ravel([(0, 0), (1e-6, 0), (1.001e-6, 1.8), (3e-6, 1.8),
                                                       (3.001e-6, 0)]))
    assert search.pwl_text(points[:2]) == "[ 0 0 1e-06 0 ]"


def test_pin_points_refuse_changes_out_of_order():
    with pytest.raises(MeasurementError):
        search.pin_points(0.0, [(3e-6, 1.8), (1e-6, 0.0)])


def test_noise_is_repeatable_per_seed_and_of_the_given_rms():
    first = search.noise_values(5, 4000, 0.4e-3)
    assert np.array_equal(first, search.noise_values(5, 4000, 0.4e-3))
    assert not np.array_equal(first, search.noise_values(6, 4000, 0.4e-3))
    assert first.std() == pytest.approx(0.4e-3, rel=0.05)
    assert abs(first.mean()) < 0.05e-3


@pytest.mark.parametrize("arguments", [(None, 10), (1, 0), (1, 10, 0.0), (1, 10, float("nan"))])
def test_noise_refuses_missing_settings(arguments):
    with pytest.raises(MeasurementError):
        search.noise_values(*arguments)


def test_each_strobe_edge_sees_its_own_noise_value():
    values = np.array([1e-3, -2e-3, 3e-3, -4e-3])
    points = search.noise_points(values, first_edge=0.1e-6, period=1e-6)
    times, levels = zip(*points)
    edges = [0.1e-6 + k * 1e-6 for k in range(4)]
    assert np.interp(edges, times, levels) == pytest.approx(values)
    assert np.interp([edge + 0.3e-6 for edge in edges], times, levels) == pytest.approx(values)


# BIAS LINE
def test_departure_keeps_the_sign_of_the_largest_in_either_order():
    time = np.linspace(0, 4e-6, 401)
    rising = np.where(time < 2e-6, 0.70 + 0.05 * (time > 1e-6), 0.70 - 0.02)
    assert search.departure(time, rising, 0.70, [1.5e-6, 2.5e-6]) == pytest.approx(0.05)
    falling = np.where(time < 2e-6, 0.70 - 0.05 * (time > 1e-6), 0.70 + 0.02)
    assert search.departure(time, falling, 0.70, [1.5e-6, 2.5e-6]) == pytest.approx(-0.05)
    assert search.departure(time, falling, 0.70, [2.5e-6, 1.5e-6]) == pytest.approx(-0.05)


@pytest.mark.parametrize("value, at", [
    (np.zeros(10), [1e-6]),
    (np.full(401, np.nan), [1e-6]),
    (np.zeros(401), []),
    (np.zeros(401), [5e-6]),
])
def test_departure_refuses_missing_or_garbled_input(value, at):
    with pytest.raises(MeasurementError):
        search.departure(np.linspace(0, 4e-6, 401), value, 0.7, at)


# SEARCH ON A STAND-IN FOR NGSPICE
class Comparator:
    """A running comparator: its offset follows the pins, and its decisions are inverted on the
    first edges after a pin change, as if the bias line were still settling."""

    def __init__(self, mismatch, disturbed=search.WAIT_PERIODS - 1, end_cap=None):
        self.mismatch = mismatch
        self.disturbed = disturbed
        self.end_cap = end_cap
        self.pwl = {}
        self.pause = None
        self.end = 0.0
        self.time = 0.0
        self.commands = []

    def command(self, text, check_errors=True):
        self.commands.append(text)
        altered = re.match(r"alter (\w+) pwl = \[(.*)\]", text)
        if altered:
            numbers = [float(value) for value in altered.group(2).split()]
            self.pwl[altered.group(1)] = (numbers[0::2], numbers[1::2])
        return []

    def start(self, step, stop, maximum):
        self.commands.append("tran")
        self.end = float(stop)
        self.advance()

    def pause_at(self, time):
        self.pause = time

    def resume(self):
        self.advance()

    def finish(self):
        self.pause = None
        self.advance()

    def advance(self):
        stop = self.end if self.pause is None else min(self.pause + 5e-9, self.end)
        self.time = min(stop, self.end_cap) if self.end_cap else stop

    def breakpoint(self, time):
        pass

    def now(self):
        return self.time

    def level(self, source, time):
        times, levels = self.pwl[source]
        return float(np.interp(time, times, levels))

    def offset(self, time):
        code = sum(1 << bit for bit in range(3) if self.level(f"vtrim{bit}", time) > VDD / 2)
        cal = self.level("vcal", time) > VDD / 2
        return self.mismatch + STEP * (code - 3.5) - (STEP / 2 if cal else 0.0)

    def vector(self, name):
        time = np.append(np.arange(0, self.time, 5e-9), self.time)
        if name == "time":
            return time
        if name == search.BIAS_LINE:
            return 0.7 + 0.05 * (time > 0.7e-6) - 0.08 * (time > 20.7e-6)
        if name != "v(dout)":
            return np.full_like(time, 0.7)
        changes = sorted({corner for times, _ in self.pwl.values() for corner in times if 0 < corner < 1.0})
        dout = np.zeros_like(time)
        edge = search.STROBE_AT
        while edge < self.time:
            decision = self.offset(edge) < 0
            earlier = [change for change in changes if change < edge]
            if earlier and (edge - earlier[-1]) // search.PERIOD < self.disturbed:
                decision = not decision
            dout[time >= edge + 5e-9] = VDD * decision
            edge += search.PERIOD
        return dout


def run_search(comparator):
    core = Core(None, VDD, session=comparator)
    runner = search.RunningSearch(core, np.zeros(40))
    return runner, runner.run()


@pytest.mark.parametrize("mismatch", [-0.0300, -0.0152, -0.0041, 0.0, 0.0033, 0.0118, 0.0300])
def test_search_rounds_to_the_nearest_code(mismatch):
    runner, code = run_search(Comparator(mismatch))
    residual = mismatch + STEP * (code - 3.5)
    assert -STEP / 2 <= residual < STEP / 2 or (code == 0 and residual >= STEP / 2) or \
        (code == 7 and residual < -STEP / 2)
    assert [trial for trial, _ in runner.votes][0] == 4
    for _, decisions in runner.votes:
        assert len(set(decisions)) == 1, "a decision inside the wait was counted"


def test_search_runs_one_transient_without_a_fresh_operating_point():
    runner, code = run_search(Comparator(0.0033))
    transients = [text for text in runner.session.commands if text == "tran"]
    assert len(transients) == 1
    assert not any(text == "op" or text.startswith("reset") for text in runner.session.commands)
    assert code == 3
    assert [trial for trial, _ in runner.votes] == [4, 2, 3]


def test_search_leaves_code_4_and_cal_low():
    runner, _ = run_search(Comparator(-0.0152))
    for source, level in {"vtrim0": 0.0, "vtrim1": 0.0, "vtrim2": VDD, "vcal": 0.0, "vnoise": 0.0}.items():
        assert runner.session.level(source, 2e-6) == level


def test_search_counting_inside_the_wait_is_seen():
    runner, _ = run_search(Comparator(0.0033, disturbed=search.WAIT_PERIODS))
    assert any(len(set(decisions)) > 1 for _, decisions in runner.votes)


def test_search_that_stops_early_fails():
    with pytest.raises(SimulationError):
        run_search(Comparator(0.0, end_cap=15e-6))


def test_search_refuses_too_little_noise():
    with pytest.raises(MeasurementError):
        search.RunningSearch(Core(None, VDD, session=Comparator(0.0)), np.zeros(10))


def test_bias_line_departures_per_step_from_its_starting_level():
    runner, _ = run_search(Comparator(0.0033))
    steps, peak = runner.bias_departures()
    assert steps == pytest.approx([0.05, 0.05, -0.03])
    assert peak == pytest.approx(0.05)
