# ----------------------------------------------------------------------------
# test_fit.py  Cubic fit of log(d_stage)
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from judro.ring.fit import FitError, LogDelayFit

# The CI sample's fit axes, unevenly spaced
SUPPLIES = (1.20, 1.40, 1.60, 1.80, 1.95)
TEMPS = (-40.0, 25.0, 75.0, 125.0)


def log_delay(vdd, temp):
    """A cubic in each axis with a cross term, so every corner differs and a
    swapped axis shows."""
    return (-22.0 - 2.1 * vdd + 0.9 * vdd ** 2 - 0.15 * vdd ** 3
            - 4.5e-3 * temp + 2e-6 * temp ** 2 + 3e-9 * temp ** 3 + 2.8e-3 * vdd * temp)


def log_slope(vdd, temp):
    return -4.5e-3 + 4e-6 * temp + 9e-9 * temp ** 2 + 2.8e-3 * vdd


def table(supplies=SUPPLIES, temps=TEMPS):
    return [[math.exp(log_delay(vdd, temp)) for temp in temps] for vdd in supplies]


@pytest.fixture(scope="module")
def fit():
    return LogDelayFit(SUPPLIES, TEMPS, table())


def test_table_corners_all_differ():
    values = table()
    corners = {values[0][0], values[0][-1], values[-1][0], values[-1][-1]}
    assert len(corners) == 4


def test_fit_passes_through_the_fit_points(fit):
    for vdd, row in zip(SUPPLIES, table()):
        for temp, value in zip(TEMPS, row):
            assert fit.delay(vdd, temp) == pytest.approx(value, rel=1e-12)


# A cubic spline reproduces a cubic exactly, so the fit must return the
# function itself between the fit points.

@pytest.mark.parametrize("vdd, temp", [
    (1.875, 100.0),   # last interval of both axes
    (1.30, -7.5),     # first interval of both axes
    (1.50, 112.5),    # last interval of temperature only
    (1.95, 50.0),     # on the last supply, between temperatures
])
def test_fit_off_the_grid_in_both_axes(fit, vdd, temp):
    assert fit.delay(vdd, temp) == pytest.approx(math.exp(log_delay(vdd, temp)), rel=1e-9)


def test_fit_in_the_last_interval_by_hand(fit):
    # exp(log_delay(1.875, 100)) worked out separately:
    # -22 - 3.9375 + 3.1640625 - 0.98876953 - 0.45 + 0.02 + 0.003 + 0.525 = -23.66420703
    assert log_delay(1.875, 100.0) == pytest.approx(-23.66420703, abs=1e-8)
    assert fit.delay(1.875, 100.0) == pytest.approx(math.exp(-23.66420703), rel=1e-8)


def test_transposed_table_fails():
    transposed = np.array(table()).T
    with pytest.raises(FitError, match="delay table"):
        LogDelayFit(SUPPLIES, TEMPS, transposed)


def test_slope_is_the_derivative_of_the_delay(fit):
    vdd, temp = 1.7, 90.0
    expected = math.exp(log_delay(vdd, temp)) * log_slope(vdd, temp)
    assert fit.slope(vdd, temp) == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("temp, expected", [
    (-40.0, (4.5e-3 + 1.6e-4 - 1.44e-5) / 2.8e-3),
    (25.0, (4.5e-3 - 1e-4 - 5.625e-6) / 2.8e-3),
    (125.0, (4.5e-3 - 5e-4 - 1.40625e-4) / 2.8e-3),
])
def test_zero_slope_supply_at_each_temperature(fit, temp, expected):
    # dlog(d)/dT = -4.5e-3 + 4e-6 T + 9e-9 T^2 + 2.8e-3 V is zero at one supply
    assert fit.zero_slope_supplies(temp) == pytest.approx([expected], abs=1e-6)


def test_no_zero_slope_inside_the_grid():
    flat = [[math.exp(-23 + 1e-3 * temp) for temp in TEMPS] for _ in SUPPLIES]
    assert LogDelayFit(SUPPLIES, TEMPS, flat).zero_slope_supplies(25.0) == []


@pytest.mark.parametrize("vdd, temp", [(1.9500001, 25.0), (1.1999999, 25.0), (1.5, 125.0001), (1.5, -40.0001)])
def test_points_just_outside_the_grid_fail(fit, vdd, temp):
    with pytest.raises(FitError, match="outside the fit grid"):
        fit.delay(vdd, temp)


def test_points_on_the_edges_pass(fit):
    assert fit.delay(1.95, 125.0) > 0
    assert fit.delay(1.2, -40.0) > 0


@pytest.mark.parametrize("supplies, temps, values", [
    (SUPPLIES[:3], TEMPS, table(SUPPLIES[:3])),
    (SUPPLIES, TEMPS[:3], table(SUPPLIES, TEMPS[:3])),
    (SUPPLIES[::-1], TEMPS, table(SUPPLIES[::-1])),
    ((1.2, 1.4, 1.4, 1.8, 1.95), TEMPS, table()),
    ((1.2, float("nan"), 1.6, 1.8, 1.95), TEMPS, table()),
])
def test_bad_axes_fail(supplies, temps, values):
    with pytest.raises(FitError):
        LogDelayFit(supplies, temps, values)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf")])
def test_bad_delays_fail(bad):
    values = table()
    values[2][1] = bad
    with pytest.raises(FitError, match="finite and positive"):
        LogDelayFit(SUPPLIES, TEMPS, values)


def test_short_row_fails():
    values = table()
    values[1] = values[1][:3]
    with pytest.raises((FitError, ValueError)):
        LogDelayFit(SUPPLIES, TEMPS, values)


# ----------------------------------------------------------------------------
# Zero slope at the ends of the range and on flat data
# ----------------------------------------------------------------------------

def crossing_table(root):
    # dlog(d)/dT = 1e-3 (V - root) is zero at root for every temperature.
    return [[math.exp(-23 + 0.5 * vdd * vdd + 1e-3 * (vdd - root) * temp) for temp in TEMPS]
            for vdd in SUPPLIES]


@pytest.mark.parametrize("root, temp", [(1.20, 25.0), (1.20, 125.0), (1.95, 75.0), (1.95, 125.0),
                                        (1.6005, -40.0)])
def test_zero_slope_at_the_range_ends_and_between_scan_points(root, temp):
    fit = LogDelayFit(SUPPLIES, TEMPS, crossing_table(root))
    assert fit.zero_slope_supplies(temp) == pytest.approx([root], abs=1e-6)


def test_flat_fit_fails_instead_of_giving_roots():
    with pytest.raises(FitError, match="zero within"):
        LogDelayFit(SUPPLIES, TEMPS, [[3e-11] * len(TEMPS) for _ in SUPPLIES]).zero_slope_supplies(25.0)
