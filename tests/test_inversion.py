# ----------------------------------------------------------------------------
# test_inversion.py  Temperature slopes and the inversion finder
# ----------------------------------------------------------------------------

import math

import pytest

from judro.ring import inversion
from judro.ring.inversion import InversionError

SWEPT = (-40, -15, 10, 25, 50, 75, 100, 125)
SUPPLIES = (1.00, 1.10, 1.20, 1.30)
TIGHT = 1e-3


# ----------------------------------------------------------------------------
# Slope and standard error
# ----------------------------------------------------------------------------

def test_slope_and_error_by_hand():
    # centred t = -1.5 -0.5 0.5 1.5, sum t^2 = 5, sum t d = 4.5, so b = 0.9;
    # residuals 0.1 0.2 -0.7 0.4 give sqrt(0.70 / 2 / 5) = 0.264575
    slope, error = inversion.temperature_slope([0, 1, 2, 3], [1, 2, 2, 4])
    assert slope == pytest.approx(0.9, rel=1e-12)
    assert error == pytest.approx(math.sqrt(0.07), rel=1e-12)


def test_parabola_of_the_review_case():
    # d0 + a (T - Tm)^2 over the eight swept temperatures
    for middle, expected in ((60, -33.967), (38, 10.033)):
        slope, error = inversion.temperature_slope(SWEPT, [(temp - middle) ** 2 for temp in SWEPT])
        assert slope == pytest.approx(expected, abs=1e-3)
        assert error == pytest.approx(19.621, abs=1e-3)


@pytest.mark.parametrize("temps, delays", [
    ([0, 1], [1, 2]),
    ([0, 1, 2], [1, 2]),
    ([0, 1, 1], [1, 2, 3]),
    ([0, 1, 2], [1, float("nan"), 3]),
    ([], []),
])
def test_bad_slope_inputs_fail(temps, delays):
    with pytest.raises(InversionError):
        inversion.temperature_slope(temps, delays)


# ----------------------------------------------------------------------------
# Zero rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope, expected", [
    (0.999999, 0), (-0.999999, 0), (1.000001, 1), (-1.000001, -1), (1.0, 1), (0.0, 0),
])
def test_slope_just_inside_and_past_its_error(slope, expected):
    assert inversion.sign(slope, 1.0) == expected


# ----------------------------------------------------------------------------
# Finder
# ----------------------------------------------------------------------------

def find(slopes, supplies=SUPPLIES, errors=None):
    return inversion.find(supplies, slopes, errors or [TIGHT] * len(slopes))


@pytest.mark.parametrize("slopes", [(-3.0, 1.0, 2.0, 4.0), (3.0, -1.0, -2.0, -4.0)])
def test_unequal_slopes_in_both_orders(slopes):
    # 1.00 + 0.10 * 3 / (3 + 1)
    found = find(slopes)
    assert found["inversions"] == pytest.approx([1.075])
    assert found["unresolved"] == []


def test_supplies_given_high_to_low():
    found = inversion.find(SUPPLIES[::-1], (4.0, 2.0, 1.0, -3.0), [TIGHT] * 4)
    assert found["inversions"] == pytest.approx([1.075])


def test_zero_on_a_grid_point_between_opposite_signs():
    found = find((-2.0, -1.0, 0.0005, 3.0))
    assert found["signs"] == [-1, -1, 0, 1]
    assert found["inversions"] == pytest.approx([1.20])


def test_zero_on_a_grid_point_between_like_signs():
    found = find((-2.0, 0.0005, -1.0, -3.0))
    assert found["inversions"] == []
    assert inversion.describe(found, 1.0, 1.3) == "no inversion between 1.00 V and 1.30 V"


def test_run_of_zeros_between_opposite_signs_is_one_inversion():
    found = find((-2.0, 0.0002, -0.0004, 3.0))
    assert found["inversions"] == pytest.approx([1.15])


def test_two_sign_changes():
    found = find((-1.0, 1.0, 3.0, -1.0))
    assert found["inversions"] == pytest.approx([1.05, 1.275])
    assert inversion.describe(found, 1.0, 1.3) == "1.050 V; 1.275 V"


def test_no_sign_change():
    found = find((1.0, 2.0, 0.5, 4.0))
    assert found["inversions"] == [] and found["unresolved"] == []


def test_zeros_at_the_high_end_are_unresolved():
    found = find((-2.0, -1.0, 0.0002, -0.0001))
    assert found["inversions"] == []
    assert found["unresolved"] == [(1.20, 1.30, "high")]
    assert inversion.describe(found, 1.0, 1.3) == "inversion possible from 1.20 V, unresolved"


def test_zeros_at_the_low_end_are_unresolved():
    found = find((0.0001, 2.0, 1.0, 3.0))
    assert found["unresolved"] == [(1.00, 1.00, "low")]
    assert inversion.describe(found, 1.0, 1.3) == "inversion possible up to 1.00 V, unresolved"


def test_every_slope_zero_is_unresolved():
    found = find((0.0001, -0.0002, 0.0, 0.0003))
    assert found["unresolved"] == [(1.00, 1.30, "both")]
    assert "unresolved" in inversion.describe(found, 1.0, 1.3)


def test_review_case_slopes_read_as_unresolved():
    # The slopes of design review case S3 at the top of the range
    supplies = (1.80, 1.85, 1.90, 1.95)
    found = inversion.find(supplies, (-50.0, -33.97, 10.03, 0.0), (19.62, 19.62, 19.62, 19.62))
    assert found["signs"] == [-1, -1, 0, 0]
    assert found["unresolved"] == [(1.90, 1.95, "high")]


@pytest.mark.parametrize("supplies, slopes, errors", [
    ((1.0,), (1.0,), (0.1,)),
    ((1.0, 1.1), (1.0,), (0.1, 0.1)),
    ((1.0, 1.0), (1.0, -1.0), (0.1, 0.1)),
    ((1.0, 1.1), (1.0, float("nan")), (0.1, 0.1)),
    ((1.0, 1.1), (1.0, -1.0), (0.1, -0.1)),
])
def test_bad_finder_inputs_fail(supplies, slopes, errors):
    with pytest.raises(InversionError):
        inversion.find(supplies, slopes, errors)
