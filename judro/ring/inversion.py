# ----------------------------------------------------------------------------
# inversion.py  Temperature-inversion supply from swept slopes
# ----------------------------------------------------------------------------

import math

import numpy as np


class InversionError(Exception):
    pass


def temperature_slope(temperatures, delays):
    """Least-squares slope of delay over temperature and its standard error."""
    temps = np.asarray(temperatures, dtype=float)
    values = np.asarray(delays, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise InversionError("temperatures and delays must be lists of one length")
    if len(temps) < 3:
        raise InversionError("a slope with its standard error needs three temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise InversionError("temperatures and delays must be finite")
    if len(set(temps.tolist())) != len(temps):
        raise InversionError("temperatures repeat")
    centred = temps - temps.mean()
    spread = float(np.sum(centred ** 2))
    slope = float(np.sum(centred * values) / spread)
    residual = values - values.mean() - slope * centred
    error = math.sqrt(float(np.sum(residual ** 2)) / (len(temps) - 2) / spread)
    return slope, error


def sign(slope, error):
    """+1, -1, or 0 for a slope smaller than its own standard error."""
    if abs(slope) < error:
        return 0
    return int(np.sign(slope))


def find(supplies, slopes, errors):
    """Inversion supplies from the temperature slopes at each supply.

    Returns inversions (supplies where the slope changes sign) and unresolved
    runs of zero slopes at either end of the range, each as (first supply,
    last supply, end).
    """
    if not (len(supplies) == len(slopes) == len(errors)) or len(supplies) < 2:
        raise InversionError("the finder needs a slope and an error at two supplies or more")
    rows = sorted(zip(supplies, slopes, errors))
    for vdd, slope, error in rows:
        if not (math.isfinite(vdd) and math.isfinite(slope) and math.isfinite(error) and error >= 0):
            raise InversionError(f"slope {slope!r} with error {error!r} at {vdd!r} V is not valid")
    if len({row[0] for row in rows}) != len(rows):
        raise InversionError("supplies repeat")
    volts = [row[0] for row in rows]
    values = [row[1] for row in rows]
    signs = [sign(slope, error) for _, slope, error in rows]

    inversions = []
    unresolved = []
    k = 0
    while k < len(rows):
        if signs[k] != 0:
            following = k + 1
            if following < len(rows) and signs[following] == -signs[k]:
                share = values[k] / (values[k] - values[following])
                inversions.append(volts[k] + share * (volts[following] - volts[k]))
            k += 1
            continue

        # A run of zeros
        last = k
        while last + 1 < len(rows) and signs[last + 1] == 0:
            last += 1
        before = signs[k - 1] if k > 0 else None
        after = signs[last + 1] if last + 1 < len(rows) else None
        if before is None or after is None:
            end = "both" if before is None and after is None else ("low" if before is None else "high")
            unresolved.append((volts[k], volts[last], end))
        elif before == -after:
            inversions.append((volts[k] + volts[last]) / 2)
        k = last + 1

    return {"inversions": inversions, "unresolved": unresolved, "signs": signs, "supplies": volts}


def describe(found, low, high):
    """One line for the report."""
    parts = [f"{vdd:.3f} V" for vdd in found["inversions"]]
    for first, last, end in found["unresolved"]:
        if end == "high":
            parts.append(f"inversion possible from {first:.2f} V, unresolved")
        elif end == "low":
            parts.append(f"inversion possible up to {last:.2f} V, unresolved")
        else:
            parts.append("every slope is zero within its error, unresolved")
    if not parts:
        return f"no inversion between {low:.2f} V and {high:.2f} V"
    return "; ".join(parts)
