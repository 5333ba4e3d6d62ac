# ----------------------------------------------------------------------------
# test_cache.py  Cache keys follow included files and commands
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro import cache, rings
from judro import config as config_module

ROOT = Path(__file__).resolve().parents[1]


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
    point = rings.Point(1.8, 25)
    commands = rings.chain_commands(config, point, 1e-9, 2e-12)
    looser = config.__class__(**{**config.__dict__, "spice": dict(config.spice, reltol=1e-3)})
    changed = rings.chain_commands(looser, point, 1e-9, 2e-12)
    base = {"deck": "d", "save": "s", "code": "c", "ngspice": "n"}
    assert cache.key(dict(base, commands=commands)) != cache.key(dict(base, commands=changed))
    assert "reltol=0.001" in " ".join(changed)


def test_store_round_trip_and_garbled_entry(tmp_path):
    store = cache.Cache(tmp_path)
    store.put("ab" * 32, {"d_stage": 1.5e-11})
    assert store.get("ab" * 32) == {"d_stage": 1.5e-11}
    store.path("cd" * 32).parent.mkdir(parents=True)
    store.path("cd" * 32).write_text("{not json")
    assert store.get("cd" * 32) is None
