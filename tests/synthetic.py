# ----------------------------------------------------------------------------
# synthetic.py  Piecewise-linear ring and chain waveforms for tests
# ----------------------------------------------------------------------------

import numpy as np

STEP = 0.25e-12
RAMP = 4e-12


def edge_times(rise, fall, start, stop):
    """Crossing times of every ring node; node 0 falls first at start.

    rise[k] and fall[k] are the delays of stage k to a rising and a falling
    output, and stage k is driven by node k-1 (node N-1 for stage 0).
    """
    stages = len(rise)
    events = {k: [] for k in range(stages)}
    moment, node, level = start, 0, "fall"
    while moment < stop:
        events[node].append((moment, level))
        node = (node + 1) % stages
        level = "rise" if level == "fall" else "fall"
        moment += rise[node] if level == "rise" else fall[node]
    return events


def trace(time, crossings, vdd, initial_high):
    value = np.full_like(time, vdd if initial_high else 0.0)
    for moment, level in crossings:
        ramp = np.clip((time - (moment - RAMP / 2)) / RAMP, 0.0, 1.0)
        value = ramp * (vdd if level == "rise" else 0.0) + (1 - ramp) * value
    return value


def ring(rise, fall, vdd, start, stop, idda_mean, iddq, period):
    time = np.arange(0.0, stop, STEP)
    events = edge_times(rise, fall, start, stop)
    vectors = {"time": time}
    for node, crossings in events.items():
        high = not crossings or crossings[0][1] == "fall"
        vectors[f"v(r{node})"] = trace(time, crossings, vdd, high)
    ripple = (idda_mean - iddq) * (1 + np.sin(2 * np.pi * time / period))
    vectors["vddr#branch"] = -(iddq + ripple)
    return vectors


def chain(rise, fall, vdd, stages, start, width, stop, measured=None, extra=0.0):
    """Chain nodes c0..c<stages>; c0 is the shaping stage output, and stage
    measured is slower by extra on both edges."""
    time = np.arange(0.0, stop, STEP)
    vectors = {"time": time}
    input_edges = [(start, "rise"), (start + width, "fall")]
    previous = input_edges
    for k in range(stages + 1):
        crossings = []
        slower = extra if k == measured else 0.0
        for moment, level in previous:
            out = "fall" if level == "rise" else "rise"
            crossings.append((moment + (rise if out == "rise" else fall) + slower, out))
        high = crossings[0][1] == "fall"
        vectors[f"v(c{k})"] = trace(time, crossings, vdd, high)
        previous = crossings
    return vectors
