# ----------------------------------------------------------------------------
# waveform.py  Crossings, periods, stage delays and mean currents
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    pass


class ShortRun(MeasureError):
    """Too few edges in the simulated time; a longer run may find them."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def checked(time, value, name="waveform"):
    if time is None or value is None:
        raise MeasureError(f"{name}: missing")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise MeasureError(f"{name}: time and value differ in shape")
    if len(time) < 3:
        raise MeasureError(f"{name}: {len(time)} samples, too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge, name="waveform"):
    """Interpolated times where the waveform crosses level; edge is rise or fall."""
    time, value = checked(time, value, name)
    if edge == "rise":
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, value, level, start, count, name="waveform"):
    """Mean period over count periods between rising crossings after start."""
    if count < 1:
        raise ValueError("count must be at least 1")
    rises = crossings(time, value, level, "rise", name)
    rises = rises[rises >= start]
    if len(rises) < count + 1:
        raise ShortRun(f"{name}: {len(rises)} rising edges after {start:.4g} s, "
                       f"{count + 1} needed")
    return (rises[count] - rises[0]) / count, rises[0], rises[count]


# ----------------------------------------------------------------------------
# Stage delay
# ----------------------------------------------------------------------------

def stage_delay(time, input_value, output_value, level, start, end, name="stage"):
    """Mean 50% delay of an inverting stage over the output edges in [start, end).

    Returns the mean over rising and falling output edges, each edge timed
    from the latest opposite input edge before it, with the counts of each.
    """
    rises_in = crossings(time, input_value, level, "rise", name + " input")
    falls_in = crossings(time, input_value, level, "fall", name + " input")
    rises_out = crossings(time, output_value, level, "rise", name + " output")
    falls_out = crossings(time, output_value, level, "fall", name + " output")

    delays = {}
    for edge, outputs, inputs in (("rise", rises_out, falls_in), ("fall", falls_out, rises_in)):
        outputs = outputs[(outputs >= start) & (outputs < end)]
        found = []
        for moment in outputs:
            before = inputs[inputs < moment]
            if len(before) == 0:
                raise MeasureError(f"{name}: output {edge} at {moment:.4g} s has no input edge before it")
            found.append(moment - before[-1])
        delays[edge] = found

    if not delays["rise"] or not delays["fall"]:
        raise ShortRun(f"{name}: {len(delays['rise'])} rising and {len(delays['fall'])} "
                       f"falling output edges in the window")
    if len(delays["rise"]) != len(delays["fall"]):
        raise MeasureError(f"{name}: {len(delays['rise'])} rising but "
                           f"{len(delays['fall'])} falling output edges in the window")
    rise = float(np.mean(delays["rise"]))
    fall = float(np.mean(delays["fall"]))
    return {"delay": (rise + fall) / 2, "rise": rise, "fall": fall, "edges": len(delays["rise"])}


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------

def mean_value(time, value, start, end, name="current"):
    time, value = checked(time, value, name)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{name}: window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))
