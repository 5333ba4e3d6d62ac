# ----------------------------------------------------------------------------
# test_crosscheck.py  Ring figures against ngspice's own measures
# ----------------------------------------------------------------------------
# The same deck runs a second time in batch ngspice, whose meas commands time
# the edges and average the supply current without Judro's waveform code.

import re
import subprocess
from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.core import session
from judro.core.deck import Point
from judro.ring import rings

ROOT = Path(__file__).resolve().parents[1]
POINT = Point(1.8, 25)


def batch_measures(config, deck, result, folder):
    level = rings.THRESHOLD * POINT.vdd
    start = rings.START_S + config.ring.startup_periods * (
        2 * config.ring.stages * result["d_direct"] * config.ring.period_margin)
    window = config.ring.measured_periods + 1
    chain = rings.chain_commands(config, POINT, config.ring.chain_width_s, config.ring.chain_step_s)
    ring = rings.ring_commands(config, POINT, result["ring_stop"], result["ring_step"])
    quiescent = rings.quiescent_commands(config, POINT)
    control = chain + [
        f"meas tran chain_rise trig v(c2) val={level} fall=1 targ v(c3) val={level} rise=1",
        f"meas tran chain_fall trig v(c2) val={level} rise=1 targ v(c3) val={level} fall=1",
    ] + ring + [
        f"meas tran t_first when v(r10)={level} rise=1 td={start}",
        f"meas tran t_last when v(r10)={level} rise={window} td={start}",
        "meas tran supply avg i(vddr) from=$&t_first to=$&t_last",
        f"meas tran nand_fall trig v(r20) val={level} rise=1 td=$&t_first "
        f"targ v(r0) val={level} fall=1 td=$&t_first",
        f"meas tran nand_rise trig v(r20) val={level} fall=1 td=$&t_first "
        f"targ v(r0) val={level} rise=1 td=$&t_first",
        f"meas tran middle_rise trig v(r9) val={level} fall=1 td=$&t_first "
        f"targ v(r10) val={level} rise=1 td=$&t_first",
        f"meas tran middle_fall trig v(r9) val={level} rise=1 td=$&t_first "
        f"targ v(r10) val={level} fall=1 td=$&t_first",
    ] + quiescent + ["print i(vddr)"]
    text = Path(deck).read_text().replace("\n.end\n", "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    deck = folder / "batch.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(session.INIT) + "\n")
    found = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    output = found.stdout + found.stderr
    (folder / "batch.out").write_text(output)
    values = {}
    names = ("chain_rise", "chain_fall", "t_first", "t_last", "supply", "nand_fall", "nand_rise",
             "middle_rise", "middle_fall")
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        assert match, f"ngspice printed no {name}; see {folder / 'batch.out'}"
        values[name] = float(match.group(1))
    match = re.search(r"^i\(vddr\)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    assert match, f"ngspice printed no i(vddr); see {folder / 'batch.out'}"
    values["quiescent"] = -float(match.group(1))
    return values


@pytest.fixture(scope="module")
def measured(inv_4_tt, tmp_path_factory):
    config = config_module.load(ROOT)
    result = inv_4_tt["result"]
    assert not result["cached"]
    assert (result["vdd"], result["temp"]) == (POINT.vdd, POINT.temp)
    folder = tmp_path_factory.mktemp("crosscheck")
    return result, batch_measures(config, inv_4_tt["deck"], result, folder)


def test_direct_chain_edges(measured):
    result, batch = measured
    assert result["d_direct_rise"] == pytest.approx(batch["chain_rise"], rel=2e-3)
    assert result["d_direct_fall"] == pytest.approx(batch["chain_fall"], rel=2e-3)


def test_period_and_stage_delays(measured):
    result, batch = measured
    period = (batch["t_last"] - batch["t_first"]) / 4
    assert result["period"] == pytest.approx(period, rel=1e-3)
    # The first rising and falling edge of a stage against its four-period mean
    nand = (batch["nand_fall"] + batch["nand_rise"]) / 2
    middle = (batch["middle_rise"] + batch["middle_fall"]) / 2
    assert result["stage_delays"][0] == pytest.approx(nand, rel=2e-3)
    assert result["stage_delays"][10] == pytest.approx(middle, rel=2e-3)


def test_currents_and_capacitance(measured):
    result, batch = measured
    assert result["idda"] == pytest.approx(-batch["supply"], rel=5e-3)
    assert result["iddq"] == pytest.approx(batch["quiescent"], rel=2e-2)
    period = (batch["t_last"] - batch["t_first"]) / 4
    cs = (-batch["supply"] - batch["quiescent"]) * period / (21 * POINT.vdd)
    assert result["cs"] == pytest.approx(cs, rel=5e-3)
