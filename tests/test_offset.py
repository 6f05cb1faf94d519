import pytest

from fukat import offset


def comparator(true_offset):
    def decide(volts):
        return volts > true_offset
    return decide


@pytest.mark.parametrize("true_offset", [-0.0314, 0.0, 0.0127, 0.0795])
def test_bisection_finds_known_offset(true_offset):
    calls = []

    def decide(volts):
        calls.append(volts)
        return volts > true_offset

    found = offset.bisect_offset(decide)
    assert found == pytest.approx(true_offset, abs=0.08e-3)
    assert len(calls) == 13


def test_bisection_refuses_offset_outside_window():
    with pytest.raises(offset.MeasurementError):
        offset.bisect_offset(comparator(-0.066), window=0.040)
    with pytest.raises(offset.MeasurementError):
        offset.bisect_offset(comparator(0.090))


def test_bisection_refuses_swapped_polarity():
    with pytest.raises(offset.MeasurementError):
        offset.bisect_offset(lambda volts: volts < 0.01)


def code_law(mismatch, step=0.007):
    """Offset of an ideal CAT: a higher code raises it by one step."""
    return lambda code: mismatch + step * (code - 3.5)


@pytest.mark.parametrize("mismatch", [-0.0150, -0.0039, 0.0, 0.0061, 0.0149])
def test_search_rounds_to_window(mismatch):
    law = code_law(mismatch)
    dither = offset.dither_v(27.0)
    code = offset.search_code(lambda code, volts: volts > law(code), dither)
    assert dither - 0.007 <= law(code) < dither or code in (0, 7)
    assert abs(law(code)) <= 0.0045


def test_search_is_monotonic_in_mismatch():
    dither = offset.dither_v(27.0)
    codes = [offset.search_code(lambda code, volts: volts > code_law(m / 1000)(code), dither)
             for m in range(-25, 26)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] == 7 and codes[-1] == 0


def test_dither_is_ptat():
    assert offset.dither_v(26.85) == pytest.approx(3.9e-3, rel=1e-6)
    assert offset.dither_v(70.0) == pytest.approx(4.46e-3, abs=0.01e-3)
    assert offset.dither_v(0.0) == pytest.approx(3.55e-3, abs=0.01e-3)


def test_local_steps():
    steps = offset.local_steps([0.001 * code for code in range(8)])
    assert steps == pytest.approx([0.001] * 7)
    with pytest.raises(offset.MeasurementError):
        offset.local_steps([0.0] * 7)
