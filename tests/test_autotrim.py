import numpy as np
import pytest

from fukat import autotrim, patterns
from fukat.offset import MeasurementError, bisect_offset

VDD = 1.8
PERIOD = autotrim.PERIOD


def square(time, edges, width=1e-9):
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / width + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / width + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def dout_for(time, edges, bits, delay=4e-9):
    wave = np.zeros_like(time)
    level = 0.0
    for edge, bit in zip(edges, bits):
        ramp = np.clip((time - edge - delay) / 0.5e-9 + 0.5, 0, 1)
        wave = np.where(time >= edge + delay - 0.25e-9, level + (bit * VDD - level) * ramp, wave)
        level = bit * VDD
    return wave


TIME = np.arange(0, 14e-6, 0.05e-9)
EDGES = [autotrim.edge_time(index) for index in range(14)]
BITS = autotrim.pattern_bits(14)


def test_edges_and_pattern_repeat():
    assert autotrim.edge_time(0) == pytest.approx(0.5e-6)
    assert autotrim.edge_time(48) == pytest.approx(48.5e-6)
    bits = autotrim.pattern_bits(70)
    assert bits[:32] == patterns.wake_bits()
    assert bits[32:64] == patterns.wake_bits()
    assert bits[0] == 1


def test_pattern_points_change_half_a_period_before_each_edge():
    points = autotrim.pattern_points([1, 0, 0, 1])
    assert points[0] == (0.0, pytest.approx(0.010))
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1][0] == pytest.approx(autotrim.edge_time(1) - PERIOD / 2)
    assert points[2][1] == pytest.approx(-0.010)
    assert points[3][0] == pytest.approx(autotrim.edge_time(3) - PERIOD / 2)
    assert points[4][1] == pytest.approx(0.010)
    with pytest.raises(MeasurementError):
        autotrim.pattern_points([])


def test_level_index_orders_the_sixteen_levels():
    assert autotrim.level_index(4, 1) == 8
    assert autotrim.level_index(4, 0) == 9
    assert autotrim.level_index(3, 0) == 7
    assert autotrim.level_index(0, 1) == 0
    assert autotrim.level_index(7, 0) == 15
    # the fine bit lowers the level, so it sits below the same code without it
    assert autotrim.level_index(5, 1) < autotrim.level_index(5, 0)
    with pytest.raises(MeasurementError):
        autotrim.level_index(8, 0)
    with pytest.raises(MeasurementError):
        autotrim.level_index(2, 2)


def test_read_bits_refuses_an_unresolved_pin():
    assert autotrim.read_bits([1.79, 0.01, 1.6], VDD) == [1, 0, 1]
    with pytest.raises(MeasurementError):
        autotrim.read_bits([1.79, 0.9], VDD)
    with pytest.raises(MeasurementError):
        autotrim.read_bits([float("nan")], VDD)


def test_judge_after_counts_only_bits_after_ready():
    strobe = square(TIME, EDGES)
    dout = dout_for(TIME, EDGES, BITS)
    ready = autotrim.edge_time(3) + 10e-9
    correct, valid = autotrim.judge_after(TIME, strobe, dout, VDD, ready, BITS)
    assert correct == 8
    assert valid == pytest.approx(4e-9, abs=0.2e-9)

    # a wrong bit before ready does not count, one after it does
    early = list(BITS)
    early[2] = 1 - early[2]
    assert autotrim.judge_after(TIME, strobe, dout_for(TIME, EDGES, early), VDD, ready, BITS)[0] == 8
    late = list(BITS)
    late[6] = 1 - late[6]
    assert autotrim.judge_after(TIME, strobe, dout_for(TIME, EDGES, late), VDD, ready, BITS)[0] == 7


def test_first_correct_is_the_first_decision_after_ready_with_every_later_bit_right():
    strobe = square(TIME, EDGES)
    ready = autotrim.edge_time(3) + 10e-9
    first = EDGES.index(min(edge for edge in EDGES if edge > ready))
    delay = 4e-9 if BITS[first] != BITS[first - 1] else 0.0

    dout = dout_for(TIME, EDGES, BITS)
    assert autotrim.first_correct(TIME, strobe, dout, VDD, ready, BITS) == pytest.approx(
        EDGES[first] + delay, abs=0.2e-9)

    # twice the decision time shows, and a wrong bit before ready does not count
    slow = dout_for(TIME, EDGES, BITS, delay=8e-9)
    assert autotrim.first_correct(TIME, strobe, slow, VDD, ready, BITS) == pytest.approx(
        EDGES[first] + 2 * delay, abs=0.2e-9)
    early = list(BITS)
    early[first - 2] = 1 - early[first - 2]
    assert autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, early), VDD, ready, BITS) == \
        pytest.approx(EDGES[first] + delay, abs=0.2e-9)

    # a wrong first decision after ready moves the figure to the edge after it
    wrong = list(BITS)
    wrong[first] = 1 - wrong[first]
    later = autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, wrong), VDD, ready, BITS)
    assert EDGES[first + 1] <= later < EDGES[first + 1] + 10e-9

    # a wrong decision among the later ones moves it past that one
    gap = list(BITS)
    gap[first + 4] = 1 - gap[first + 4]
    past = autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, gap), VDD, ready, BITS)
    assert EDGES[first + 5] <= past < EDGES[first + 5] + 10e-9


def test_first_correct_refuses_a_wrong_last_bit_or_too_few_edges():
    strobe = square(TIME, EDGES)
    ready = autotrim.edge_time(3) + 10e-9
    last = list(BITS)
    last[11] = 1 - last[11]
    with pytest.raises(MeasurementError):
        autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, last), VDD, ready, BITS)
    with pytest.raises(MeasurementError):
        autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, BITS), VDD, autotrim.edge_time(8), BITS)
    with pytest.raises(MeasurementError):
        autotrim.first_correct(TIME, strobe, dout_for(TIME, EDGES, BITS), VDD, ready, BITS[:9])


def test_judge_after_needs_enough_edges_and_bits():
    strobe = square(TIME, EDGES)
    dout = dout_for(TIME, EDGES, BITS)
    with pytest.raises(MeasurementError):
        autotrim.judge_after(TIME, strobe, dout, VDD, autotrim.edge_time(8), BITS)
    with pytest.raises(MeasurementError):
        autotrim.judge_after(TIME, strobe, dout, VDD, autotrim.edge_time(3) + 10e-9, BITS[:9])


def test_first_rise_after_a_time():
    wave = square(TIME, EDGES)
    assert autotrim.first_rise(TIME, wave, VDD) == pytest.approx(EDGES[0], abs=0.1e-9)
    assert autotrim.first_rise(TIME, wave, VDD, EDGES[2] + 1e-9) == pytest.approx(EDGES[3], abs=0.1e-9)
    with pytest.raises(MeasurementError):
        autotrim.first_rise(TIME, np.zeros_like(TIME), VDD)


class FakeSession:
    """A comparator with a fixed offset behind the running-transient calls the bench makes."""

    def __init__(self, offset):
        self.offset = offset
        self.time = autotrim.edge_time(57) + 0.32e-6
        self.commands = []
        self.pending = None
        self.dout = []

    def command(self, text, check_errors=True):
        self.commands.append(text)
        if text.startswith("alter vmeasure pwl"):
            values = text.split("[")[1].split("]")[0].split()
            self.pending = float(values[-1])

    def breakpoint(self, time):
        pass

    def pause_at(self, time):
        self.stop = time

    def resume(self):
        self.time = self.stop + 1e-9
        self.dout.append(VDD if self.pending > self.offset else 0.0)

    def now(self):
        return self.time

    def vector(self, name):
        if name == "time":
            return np.array([0.0, self.time])
        if name == "v(dout)":
            return np.array([self.dout[-1], self.dout[-1]])
        raise KeyError(name)


@pytest.mark.parametrize("offset", [-2.31e-3, 2.31e-3, 0.47e-3])
def test_running_bisection_finds_a_known_offset(offset):
    session = FakeSession(offset)
    wake = autotrim.AutotrimWake(session, VDD, BITS, 80e-6)
    wake.last_edge = 57
    wake.snapshot = lambda: {}
    assert wake.offset() == pytest.approx(offset, abs=0.08e-3)
    assert wake.decisions == 13
    # a large step gets a spare period, so the decisions end later than one a period
    assert wake.last_edge > 57 + 13
    assert any(command.startswith("alter vgate pwl") for command in session.commands)


def test_running_bisection_refuses_a_swapped_polarity():
    session = FakeSession(0.0)
    session.resume = lambda: (setattr(session, "time", session.stop + 1e-9),
                              session.dout.append(0.0 if session.pending > 0 else VDD))
    wake = autotrim.AutotrimWake(session, VDD, BITS, 80e-6)
    wake.last_edge = 57
    wake.snapshot = lambda: {}
    with pytest.raises(MeasurementError):
        wake.offset()


def test_bisection_window_is_the_trim_benches():
    assert bisect_offset(lambda volts: volts > 1e-3) == pytest.approx(1e-3, abs=0.08e-3)


def test_gate_residual_reads_only_while_isolated():
    strobe = square(TIME, EDGES)
    isolate = np.where((TIME > 2e-6) & (TIME < 6e-6), VDD, 0.0)
    gatep = 0.9 + 0.005 * (TIME > 6e-6)
    gaten = np.full_like(TIME, 0.9)
    gaten = np.where((TIME > 4e-6) & (TIME < 6e-6), 0.9 - 30e-6, gaten)
    gaten = np.where((TIME > 2e-6) & (TIME < 3e-6), 0.9 + 10e-6, gaten)
    residual, count = autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, 0.0)
    assert residual == pytest.approx(30e-6, rel=1e-6)
    assert count == 4
    # the same differences in the other order pick the same worst
    gaten_swapped = np.where((TIME > 2e-6) & (TIME < 3e-6), 0.9 - 30e-6, np.full_like(TIME, 0.9))
    gaten_swapped = np.where((TIME > 4e-6) & (TIME < 6e-6), 0.9 + 10e-6, gaten_swapped)
    assert autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten_swapped, VDD, 0.0)[0] == pytest.approx(30e-6)
    with pytest.raises(MeasurementError):
        autotrim.gate_residual(TIME, strobe, np.zeros_like(TIME), gatep, gaten, VDD, 0.0)


def test_gate_residual_counts_edges_from_en():
    strobe = square(TIME, EDGES)
    isolate = np.where(TIME > 1e-6, VDD, 0.0)
    gatep = np.full_like(TIME, 0.9)
    # 2 mV at the edge of 3.5 us, 40 uV at 5.5 us, -70 uV at 6.5 us
    gaten = np.where((TIME > 3.2e-6) & (TIME < 3.6e-6), 0.9 - 2e-3, gatep)
    gaten = np.where((TIME > 5.2e-6) & (TIME < 5.6e-6), 0.9 - 40e-6, gaten)
    gaten = np.where((TIME > 6.2e-6) & (TIME < 6.6e-6), 0.9 + 70e-6, gaten)
    enable = 1.2e-6  # edges after en: 1.5 us is 1, so 3.5 us is 3 and 5.5 us is 5
    assert autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, enable, [5])[0] == pytest.approx(40e-6)
    assert autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, enable, [5, 6])[0] == pytest.approx(-70e-6)
    assert autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, enable, [6, 5])[0] == pytest.approx(-70e-6)
    assert autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, enable, [3])[0] == pytest.approx(2e-3)
    with pytest.raises(MeasurementError):
        autotrim.gate_residual(TIME, strobe, isolate, gatep, gaten, VDD, enable, [40])
    late = np.where(TIME > 4e-6, VDD, 0.0)
    with pytest.raises(MeasurementError):
        autotrim.gate_residual(TIME, strobe, late, gatep, gaten, VDD, enable, [2, 5])


def test_vote_edges_are_one_a_trial_four_edges_apart():
    assert autotrim.VOTE_EDGES == [6, 10, 14, 18]


def test_lines_settled_reads_the_first_decision_after_ready():
    strobe = square(TIME, EDGES)
    ready = EDGES[3] + 1e-9
    # settles as exp(-t / 1 us) from 4 mV off after edge 2, so 4 mV * e**-1.5 at edge 4
    kick = np.where(TIME > EDGES[2] + 0.5e-6, 4e-3 * np.exp(-(TIME - EDGES[2] - 0.5e-6) / 1e-6), 0.0)
    slow = 0.7 + kick
    steady = np.full_like(TIME, 0.69)
    name, value = autotrim.lines_settled(TIME, strobe, {"nbias": steady, "pbleed": slow}, VDD, ready, EDGES[12])
    assert name == "pbleed"
    assert value == pytest.approx(4e-3 * np.exp(-1.5), rel=0.05)  # less the tail left in the settled window
    # the same lines in the other order pick the same worst
    name, value = autotrim.lines_settled(TIME, strobe, {"pbleed": steady, "nbias": slow}, VDD, ready, EDGES[12])
    assert name == "nbias" and value == pytest.approx(4e-3 * np.exp(-1.5), rel=0.05)
    with pytest.raises(MeasurementError):
        autotrim.lines_settled(TIME, strobe, {"pbleed": slow[:100]}, VDD, ready, EDGES[12])
    with pytest.raises(MeasurementError):
        autotrim.lines_settled(TIME, strobe, {"pbleed": slow}, VDD, EDGES[12], EDGES[13])

