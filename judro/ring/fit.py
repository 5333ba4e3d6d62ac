# ----------------------------------------------------------------------------
# fit.py  Cubic fit of log(d_stage) over supply and temperature
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

# Points off the fit box by less than this count as inside it
EDGE = 1e-9

# Supply step of the search for zero dd/dT
SEARCH_STEP = 1e-3

# dlog(d)/dT below this counts as zero (a delay change of 1e-5 % per kelvin),
# so the spline's rounding noise makes no roots.
ZERO_LOG_SLOPE = 1e-7


class FitError(Exception):
    pass


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 4:
        raise FitError(f"{name}: the cubic fit needs at least four points")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise FitError(f"{name}: values must be finite and rise strictly")
    return axis


class LogDelayFit:
    """Tensor-product cubic interpolation of log(delay) on a grid of fit
    points, delays[i][j] being the delay at supplies[i] and temperatures[j]."""

    def __init__(self, supplies, temperatures, delays):
        self.supplies = _axis(supplies, "supplies")
        self.temperatures = _axis(temperatures, "temperatures")
        delays = np.asarray(delays, dtype=float)
        if delays.shape != (len(self.supplies), len(self.temperatures)):
            raise FitError(f"delay table is {delays.shape}, the grid "
                           f"{(len(self.supplies), len(self.temperatures))}")
        if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
            raise FitError("every delay of the fit grid must be finite and positive")
        self.spline = RectBivariateSpline(self.supplies, self.temperatures, np.log(delays),
                                          kx=3, ky=3, s=0)

    def _check(self, vdd, temp):
        low_v, high_v = self.supplies[[0, -1]]
        low_t, high_t = self.temperatures[[0, -1]]
        if not (low_v - EDGE <= vdd <= high_v + EDGE and low_t - EDGE <= temp <= high_t + EDGE):
            raise FitError(f"({vdd:g} V, {temp:g} C) lies outside the fit grid "
                           f"({low_v:g} to {high_v:g} V, {low_t:g} to {high_t:g} C)")

    def delay(self, vdd, temp):
        self._check(vdd, temp)
        return float(np.exp(self.spline.ev(vdd, temp)))

    def slope(self, vdd, temp):
        """dd/dT at one point."""
        self._check(vdd, temp)
        return self.delay(vdd, temp) * float(self.spline.ev(vdd, temp, dy=1))

    def zero_slope_supplies(self, temp):
        """Supplies inside the fit grid at which dd/dT changes sign at temp.

        A run of zero slopes between opposite signs counts once, and one at
        an end of the grid gives that end. A touch of zero without a change of
        sign, and two roots closer than the scan step, are not found.
        """
        self._check(self.supplies[0], temp)
        low, high = self.supplies[[0, -1]]
        count = int(np.ceil((high - low) / SEARCH_STEP))
        grid = np.linspace(low, high, count + 1)

        # d is positive, so dd/dT and dlog(d)/dT share their sign.
        def log_slope(vdd):
            return float(self.spline.ev(vdd, temp, dy=1))

        signs = [0 if abs(value) <= ZERO_LOG_SLOPE else (1 if value > 0 else -1)
                 for value in (log_slope(vdd) for vdd in grid)]
        signed = [k for k, sign in enumerate(signs) if sign]
        if not signed:
            raise FitError(f"dd/dT is zero within {ZERO_LOG_SLOPE:g} per kelvin over the whole "
                           f"supply range at {temp:g} C")
        found = []
        if signed[0] > 0:
            found.append(float(grid[0] + grid[signed[0] - 1]) / 2)
        for first, second in zip(signed, signed[1:]):
            if signs[first] == -signs[second]:
                found.append(brentq(log_slope, grid[first], grid[second], xtol=1e-9))
        if signed[-1] < count:
            found.append(float(grid[signed[-1] + 1] + grid[-1]) / 2)
        return found
