# ----------------------------------------------------------------------------
# test_cache.py  Cache keys follow included files and commands
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np
import pytest

from judro.core import cache
from judro.core import config as config_module
from judro.core.deck import Point
from judro.liberty import arcs
from judro.ring import charge, rings
from judro.timing import paths

import synthetic
from synthetic import SessionStub

ROOT = Path(__file__).resolve().parents[1]
STUB = f'.include "{ROOT / "tests" / "cases" / "models_stub.spice"}"'


def write(path, text):
    path.write_text(text)
    return path


def tree(folder):
    models = folder / "models"
    models.mkdir()
    write(models / "fet_tt.spice", ".param vth=0.40\n")
    write(models / "fet_ss.spice", ".param vth=0.45\n")
    write(models / "corner_tt.spice", '.include "fet_tt.spice"\n')
    write(models / "all.lib.spice",
          ".lib tt\n.include corner_tt.spice\n.endl tt\n\n.lib ss\n.include fet_ss.spice\n.endl ss\n")
    deck = write(folder / "deck.spice", "* deck\n.lib models/all.lib.spice tt\nr1 a 0 1k\n.end\n")
    return models, deck


def test_changed_included_model_file_misses(tmp_path):
    models, deck = tree(tmp_path)
    before = cache.resolved_digest(deck)
    write(models / "fet_tt.spice", ".param vth=0.41\n")
    assert cache.resolved_digest(deck) != before


def test_other_section_does_not_move_the_key(tmp_path):
    models, deck = tree(tmp_path)
    before = cache.resolved_digest(deck)
    write(models / "fet_ss.spice", ".param vth=0.46\n")
    assert cache.resolved_digest(deck) == before


def test_missing_include_or_section_fails(tmp_path):
    models, deck = tree(tmp_path)
    write(deck, "* deck\n.lib models/all.lib.spice sf\n.end\n")
    with pytest.raises(cache.CacheError):
        cache.resolved_digest(deck)
    write(deck, '* deck\n.include "models/none.spice"\n.end\n')
    with pytest.raises(cache.CacheError):
        cache.resolved_digest(deck)


def test_self_inclusion_fails(tmp_path):
    deck = write(tmp_path / "deck.spice", '* deck\n.include "deck.spice"\n')
    with pytest.raises(cache.CacheError):
        cache.resolved_digest(deck)


def test_changed_option_misses():
    config = config_module.load(ROOT)
    point = Point(1.8, 25)
    commands = rings.chain_commands(config, point, 1e-9, 2e-12)
    looser = config.__class__(**{**config.__dict__, "spice": dict(config.spice, reltol=1e-3)})
    changed = rings.chain_commands(looser, point, 1e-9, 2e-12)
    base = {"deck": "d", "save": "s", "code": "c", "ngspice": "n"}
    assert cache.key(dict(base, commands=commands)) != cache.key(dict(base, commands=changed))
    assert "reltol=0.001" in " ".join(changed)


@pytest.mark.parametrize("module", [rings, charge, arcs, paths])
def test_every_bench_key_holds_its_module_and_the_shared_core_sources(tmp_path, module):
    from judro.core import bench

    config = config_module.load(ROOT)
    core = Path(bench.__file__).parent
    found = bench.DeckBench(config, tmp_path, None, "x.spice", "* x\n.end\n", "save", module.__file__,
                            version="v").base["code"]
    sources = [Path(module.__file__).read_text()]
    sources += [(core / name).read_text() for name in ("bench.py", "deck.py", "session.py", "waveform.py")]
    assert found == cache.key(sources)
    assert cache.key(sources[:2] + sources[3:]) != found


def test_store_round_trip_and_garbled_entry(tmp_path):
    store = cache.Cache(tmp_path)
    store.put("ab" * 32, {"d_stage": 1.5e-11})
    assert store.get("ab" * 32) == {"d_stage": 1.5e-11}
    store.path("cd" * 32).parent.mkdir(parents=True)
    store.path("cd" * 32).write_text("{not json")
    assert store.get("cd" * 32) is None


# ----------------------------------------------------------------------------
# Damaged entries
# ----------------------------------------------------------------------------

RING_ENTRY = {name: 1.0 for name in rings.RING_FIELDS[0]}
CUT_JSON   = json.dumps(RING_ENTRY, indent=1).encode()


def entry_name(digest):
    return f"{digest[:2]}/{digest}.json"


def test_good_entry_reads_back_and_notes_nothing(tmp_path):
    store = cache.Cache(tmp_path)
    store.put("ab" * 32, RING_ENTRY)
    mark = cache.damage_mark(tmp_path)
    assert store.get("ab" * 32, rings.RING_FIELDS) == RING_ENTRY
    assert cache.damaged_since(tmp_path, mark) == []
    assert not (tmp_path / cache.DAMAGE_LOG).exists()


@pytest.mark.parametrize("content, fields, reason", [
    (b"{}", arcs.EDGE_FIELDS, "lacks rise, fall"),
    (bytes(range(255, 127, -1)), arcs.EDGE_FIELDS, "not UTF-8"),
    (CUT_JSON[:len(CUT_JSON) // 2], rings.RING_FIELDS, "not whole JSON"),
    (json.dumps(RING_ENTRY).encode(), arcs.EDGE_FIELDS, "lacks rise, fall, settle, transients, step"),
], ids=["empty object", "random bytes", "cut in half", "ring entry read as an edge"])
def test_damaged_entry_reads_as_none_and_is_noted_once(tmp_path, content, fields, reason):
    store = cache.Cache(tmp_path)

    # An earlier note stays before the mark
    store.path("ef" * 32).parent.mkdir(parents=True)
    store.path("ef" * 32).write_bytes(b"{}")
    assert store.get("ef" * 32) is None

    digest = "cd" * 32
    store.path(digest).parent.mkdir(parents=True)
    store.path(digest).write_bytes(content)
    mark = cache.damage_mark(tmp_path)
    assert mark > 0
    assert store.get(digest, fields) is None
    found = cache.damaged_since(tmp_path, mark)
    assert [entry for entry, _ in found] == [entry_name(digest)]
    assert reason in found[0][1]


def test_either_field_set_makes_a_whole_entry():
    timed   = {"arrival": 1e-10, "times": [5e-11, 1e-10], "runs": 2, "settle": 1e-9}
    refused = {"refused": "no sensitising vector", "runs": 1, "settle": 1e-9}
    assert cache.damage(timed, paths.PATH_FIELDS) is None
    assert cache.damage(refused, paths.PATH_FIELDS) is None

    reason = cache.damage({"arrival": 1e-10, "runs": 2, "settle": 1e-9}, paths.PATH_FIELDS)
    assert reason.startswith("lacks ")
    for name in ("times", "refused"):
        assert name in reason
    for name in ("arrival", "runs", "settle"):
        assert name not in reason


class CapacitorSession(SessionStub):
    """Answers each run with the current of an ideal 6 fF gate capacitor."""

    CAPACITANCE = 6e-15

    def __init__(self):
        self.runs = 0

    def analysis(self, commands):
        self.runs += 1
        return super().analysis(commands)

    def vectors(self, names):
        words = re.search(r"= \[(.*)\]", self.last[0]).group(1).split()
        vdd, delay, ramp = (float(word) for word in words[1:4])
        step, stop = (float(word) for word in self.last[-1].split()[1:3])
        time = np.linspace(0, stop, int(round(stop / step)) + 1)
        gate = vdd * np.clip((time - delay) / ramp, 0, 1)
        slope = np.where((time > delay) & (time < delay + ramp), vdd / ramp, 0.0)
        return {"time": time, "v(gate)": gate, "vgate#branch": -self.CAPACITANCE * slope}


def test_damaged_entry_is_run_again_and_replaced(tmp_path):
    config = config_module.load(ROOT)
    folder = tmp_path / "cache"
    point = Point(1.8, 25)

    def measure(session):
        bench = charge.ChargeBench(config, STUB, tmp_path / "run", cache.Cache(folder),
                                   session_factory=lambda run: session, version="test")
        return bench.measure(point)

    first = measure(CapacitorSession())
    assert not first["cached"]
    [entry] = folder.glob("*/*.json")
    text = entry.read_text()
    entry.write_text(text[:len(text) // 2])

    # The cut entry runs again and the good result takes its place
    mark = cache.damage_mark(folder)
    session = CapacitorSession()
    again = measure(session)
    assert again["cached"] is False and session.runs == 1
    assert again["cg_direct"] == pytest.approx(6e-15, rel=1e-3)
    assert json.loads(entry.read_text()) == {name: again[name] for name in charge.CHARGE_FIELDS[0]}
    found = cache.damaged_since(folder, mark)
    assert [name for name, _ in found] == [str(entry.relative_to(folder))]
    assert "not whole JSON" in found[0][1]

    session = CapacitorSession()
    assert measure(session)["cached"] and session.runs == 0
    assert cache.damaged_since(folder, mark) == found


def test_fresh_ring_and_chain_entries_read_back_whole(tmp_path):
    config = config_module.load(ROOT)
    point = Point(1.8, 25)
    first = synthetic.bench(config, tmp_path, synthetic.FakeSession(config.ring, period=2e-9)).measure(point)
    assert not first["cached"]

    mark = cache.damage_mark(tmp_path / "cache")
    session = synthetic.FakeSession(config.ring, period=2e-9)
    again = synthetic.bench(config, tmp_path, session).measure(point)
    assert again["cached"] and session.trans == 0 and session.ops == []
    assert again["d_stage"] == first["d_stage"] and again["d_added"] == first["d_added"]
    assert cache.damaged_since(tmp_path / "cache", mark) == []
