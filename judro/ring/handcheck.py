# ----------------------------------------------------------------------------
# handcheck.py  Hand sum of the ring's switched capacitance
# ----------------------------------------------------------------------------

import re

from judro.core import deck, extract
from judro.core.session import SimulationError
from judro.ring import rings

RAILS = deck.GROUND_PINS + deck.SUPPLY_PINS

# A capacitor between a stage's input and output draws 3 C Vdd per period.
# The input node is pulled up while the output falls from Vdd to 0, which
# gives 2 C. The output node is pulled up between two crossings of the pull-up
# threshold by its input, so the input adds nothing and the output side gives C.
INPUT_SIDE = 2
OUTPUT_SIDE = 1

# A stage state is accepted when its input and output sit this close to the rails.
RAIL_MARGIN = 0.05

QUANTITIES = ("cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)f?", re.IGNORECASE)
PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Extracted parasitics
# ----------------------------------------------------------------------------

def capacitance(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise extract.ExtractError(f"capacitor value '{text}' not understood")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parasitics(text, cell, input_pin="A", output_pin="Y", rails=RAILS):
    """Extracted capacitance from each pin to the rails and between the pins, in farads."""
    found = {"input": 0.0, "output": 0.0, "coupling": 0.0}
    pins = {input_pin: "input", output_pin: "output"}
    for line in extract.subckt_body(text, cell):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise extract.ExtractError(f"{cell}: capacitor line not understood: {line}")
        first, second, value = words[1], words[2], capacitance(words[3])
        if {first, second} == {input_pin, output_pin}:
            found["coupling"] += value
            continue
        for pin, other in ((first, second), (second, first)):
            if pin not in pins:
                continue
            if other not in rails:
                raise extract.ExtractError(f"{cell}: {line.strip()} couples {pin} to {other}, "
                                           "which is neither a rail nor the other pin")
            found[pins[pin]] += value
    return found


# ----------------------------------------------------------------------------
# Device capacitances at the operating point
# ----------------------------------------------------------------------------

def device_name(stage, device):
    # Every kit transistor is a subcircuit holding one BSIM4 instance named
    # m<model>, so ngspice calls it m.<stage>.<device>.m<model>.
    return f"m.{stage}.{device['name']}.m{device['model']}".lower()


def read_device(session, name):
    lines = session.command("print " + " ".join(f"@{name}[{quantity}]" for quantity in QUANTITIES))
    values = {}
    for line in lines:
        match = PRINTED.match(line.strip())
        if match and match.group(1).lower() == name:
            values[match.group(2).lower()] = float(match.group(3))
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    if missing:
        raise SimulationError(f"ngspice gave no {missing} for {name}", session.log_path)
    return values


def stage_sums(session, stage, devices, input_pin, output_pin):
    sums = {"gate": 0.0, "overlap": 0.0, "junction": 0.0}
    for device in devices:
        on_input = device["gate"] == input_pin
        on_output = output_pin in (device["drain"], device["source"])
        if not (on_input or on_output):
            continue
        values = read_device(session, device_name(stage, device))
        output_is_drain = device["drain"] == output_pin
        if on_input:
            sums["gate"] += values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        if on_output:
            sums["junction"] += values["capbd"] if output_is_drain else values["capbs"]
        if on_input and on_output:
            sums["overlap"] += values["cgdo"] if output_is_drain else values["cgso"]
    return sums


def stage_capacitances(session, config, text, cell, point, input_pin="A", output_pin="Y"):
    """Device capacitances of one like stage, the mean of its two static states.

    The session must hold the ring deck. Two adjacent stages from the middle
    of the ring are read, one with its input high and one with it low.
    """
    lines, temp = session.analysis(rings.quiescent_commands(config, point))
    if abs(temp - point.temp) > 1e-9:
        raise SimulationError(f"ngspice ran at {temp} C, {point.temp} C asked", session.log_path)

    middle = config.ring.like_stages // 2
    nodes = rings.ring_nodes(config.ring.stages)[middle - 1:middle + 2]
    found = session.vectors([f"v({node})" for node in nodes])
    levels = [float(found[f"v({node})"][0]) / point.vdd for node in nodes]
    alternating = round(levels[0]) != round(levels[1]) != round(levels[2])
    if not alternating or any(min(level, 1 - level) > RAIL_MARGIN for level in levels):
        shown = ", ".join(f"{node} {level:.3f}" for node, level in zip(nodes, levels))
        raise deck.BenchError(f"ring nodes not at alternating rails ({shown} of the supply)")

    devices = extract.devices(text, cell)
    states = {}
    for offset, label in enumerate((middle, middle + 1)):
        stage = f"xr{label}"
        states[stage] = stage_sums(session, stage, devices, input_pin, output_pin)
        states[stage]["input_high"] = levels[offset] > 0.5
    mean = {key: (states[f"xr{middle}"][key] + states[f"xr{middle + 1}"][key]) / 2
            for key in ("gate", "overlap", "junction")}
    mean["states"] = states
    return mean


# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

def hand_cs(wiring, devices):
    """Switched capacitance of one like stage and its parts, in farads.

    wiring comes from parasitics(), devices from stage_capacitances().
    """
    # The gate-drain overlap gets the same count as the extracted A-Y
    # capacitor. The intrinsic cgd and cdd are left out, because the output's
    # supply charge is taken where its input crosses the pull-up threshold and
    # the on transistor is saturated or weakly on there. Their static values at
    # vds = 0, with half the channel on each side, would overstate it.
    coupling = INPUT_SIDE + OUTPUT_SIDE
    parts = {
        "parasitic_ground":   wiring["input"] + wiring["output"],
        "parasitic_coupling": coupling * wiring["coupling"],
        "gate":               devices["gate"] - devices["overlap"],
        "junction":           devices["junction"],
        "miller":             coupling * devices["overlap"],
    }
    parts["cs_hand"] = sum(parts.values())
    return parts


def hand_check(bench, point, result=None):
    """Hand sum against the ring's Cs at one point of a measured RingBench.

    result is bench.measure(point); it is measured (or read from the cache)
    when not given.
    """
    # Gate loads on the ring nodes are not in the sum, so a loaded ring is refused.
    if getattr(bench, "loaded", False):
        raise deck.BenchError("the hand sum covers the unloaded ring only")
    if result is None:
        result = bench.measure(point)
    cell = bench.cell.name
    if (result["cell"], result["vdd"], result["temp"]) != (cell, point.vdd, point.temp):
        raise deck.BenchError(f"ring result of {result['cell']} at {result['vdd']} V, "
                               f"{result['temp']} C does not match {cell} at {point.label()}")
    text = bench.texts[cell]
    switching, high, low = rings.stage_pins(bench.cell, text)
    wiring = parasitics(text, cell, switching, deck.OUTPUT_PIN, RAILS + tuple(high) + tuple(low))
    devices = stage_capacitances(bench._session(), bench.config, text, cell, point,
                                 switching, deck.OUTPUT_PIN)
    found = hand_cs(wiring, devices)
    found.update({
        "cell":     cell,
        "vdd":      point.vdd,
        "temp":     point.temp,
        "cs_ring":  result["cs"],
        "ratio":    found["cs_hand"] / result["cs"],
        "wiring":   wiring,
        "states":   devices["states"],
    })
    return found
