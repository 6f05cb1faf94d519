import numpy as np
import pytest

from fukat import cdi

# Worked case of 'Critical device identification for configurable analogue transistors':
# the MP3 row of the sensitivity table and the MP3 column of the optimal sizing table.
MP3_ROW = [-0.0014, -0.0466, 0.0]


def test_weight_of_worked_case():
    assert cdi.weights([MP3_ROW]).max() == pytest.approx(0.971, abs=5e-4)


def test_weights_sum_to_one_and_zero_row_stays_zero():
    table = cdi.weights([[0.2, -0.6, 0.2], [0.0, 0.0, 0.0]])
    assert table[0].sum() == pytest.approx(1.0)
    assert table[0].tolist() == pytest.approx([0.2, 0.6, 0.2])
    assert table[1].tolist() == [0.0, 0.0, 0.0]


def test_weighted_keeps_sign():
    assert cdi.weighted([MP3_ROW])[0, 1] == pytest.approx(-0.0466 * 0.9708, abs=1e-4)


def test_main_device_of_worked_case():
    main, fingers = cdi.cat_widths(105.0, 11.64)
    assert main == pytest.approx(64.26, abs=0.005)
    assert fingers == pytest.approx((11.64, 23.28, 46.56))


def test_sensitivity_sign_and_scale():
    assert cdi.sensitivity(1.1, 0.9, 1.0) == pytest.approx(0.1)
    assert cdi.sensitivity(0.9, 1.1, 1.0) == pytest.approx(-0.1)
    assert cdi.sensitivity(0.006, -0.004, 0.005) == pytest.approx(1.0)


def test_pick_prefers_independent_device_in_either_order():
    names = ["pair", "bleed"]
    table = [[0.5, 0.5, 0.0], [0.45, 0.0, 0.01]]
    assert cdi.pick(names, table, 0) == "bleed"
    assert cdi.pick(names[::-1], table[::-1], 0) == "bleed"


def test_step_from_adjustment_and_window():
    rng = np.random.default_rng(3)
    adjustments = rng.normal(0.0, 1.0, 2000)
    step, wanted = cdi.step_from_adjustment(adjustments, 3.0, 0.1, 10.0)
    assert wanted == pytest.approx(3.0 / 3.5, rel=0.08)
    assert step == wanted
    assert cdi.step_from_adjustment(adjustments, 3.0, 2.0, 3.0)[0] == 2.0
    assert cdi.step_from_adjustment(adjustments, 3.0, 0.1, 0.5)[0] == 0.5


@pytest.mark.parametrize("bad", [[[np.nan, 0.1]], [0.1, 0.2], [[[0.1]]]])
def test_garbled_table_fails(bad):
    with pytest.raises(ValueError):
        cdi.weights(bad)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        cdi.sensitivity(1.0, 0.9, 0.0)
    with pytest.raises(ValueError):
        cdi.cat_widths(10.0, 3.0)
    with pytest.raises(ValueError):
        cdi.step_from_adjustment([1.0], 3.0, 0.1, 1.0)
    with pytest.raises(ValueError):
        cdi.pick(["a"], [[0.1], [0.2]], 0)
