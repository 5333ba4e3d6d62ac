# ----------------------------------------------------------------------------
# bench.py  Deck, session and result cache of one bench
# ----------------------------------------------------------------------------

import traceback
from pathlib import Path

from judro.core import cache as cache_module
from judro.core import kit
from judro.core.deck import Point
from judro.core.files import run_folder
from judro.core.session import Session, SimulationError, library_version

# Sources of judro/core whose text goes into every cache key besides the
# bench module's own
SHARED_CODE = ("bench.py", "deck.py", "session.py", "waveform.py")


class DeckBench:
    """One deck of one model section in one session, with cached runs."""

    def __init__(self, config, folder, cache, deck_name, deck_text, save, code,
                 session_factory=Session, version=None):
        self.config = config
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = cache
        self.deck = self.folder / deck_name
        self.deck.write_text(deck_text)
        self.save = save
        self.session = None
        self.session_factory = session_factory
        here = Path(__file__).parent
        sources = [Path(code).read_text()] + [(here / name).read_text() for name in SHARED_CODE]
        self.base = {
            "deck": cache_module.resolved_digest(self.deck),
            "save": save,
            "code": cache_module.key(sources),
            "ngspice": version or library_version(),
        }

    def _session(self):
        if self.session is None:
            self.session = self.session_factory(self.folder)
            self.session.load(self.deck)
            self.session.command(self.save)
        return self.session

    def _run(self, commands, point):
        lines, temp = self._session().analysis(commands)
        self.lines = lines
        if abs(temp - point.temp) > 1e-9:
            raise SimulationError(f"ngspice ran at {temp} C, {point.temp} C asked", self.session.log_path)
        return temp

    def _cached(self, commands, compute, fields):
        """The cached value of the run, else compute()'s, cached; fields
        holds the field sets of which a whole entry holds one."""
        digest = cache_module.key(dict(self.base, commands=commands))
        found = self.cache.get(digest, fields) if self.cache else None
        if found is not None:
            found["cached"] = True
            return found
        value = compute()
        if self.cache:
            self.cache.put(digest, value)
        value["cached"] = False
        return value


# ----------------------------------------------------------------------------
# Points of one task
# ----------------------------------------------------------------------------

def task_setting(config, section, models, folder, cache, name):
    """Model line, run folder and cache of one task, with the defaults of
    build/ where none is given. The default run folder is new for every
    task, so no two workers share a deck or an ngspice log."""
    models = models or kit.models_line(config, section)
    folder = Path(folder) if folder else run_folder(config.root, f"{name}-{section}")
    cache = cache_module.Cache(Path(cache) if cache else config.root / "build" / "cache")
    return models, folder, cache


def measure_points(make_bench, points, section, identity, progress=None):
    """Measure (vdd, temp) points on one bench; a failed point keeps its
    reason and the next point still runs."""
    results = []
    bench = None
    for vdd, temp in points:
        try:
            if bench is None:
                bench = make_bench()
            result = bench.measure(Point(vdd, temp))
        except Exception as error:
            result = {"vdd": vdd, "temp": temp, "failed": f"{type(error).__name__}: {error}",
                      "trace": traceback.format_exc(limit=3)}
        result.update(identity, section=section)
        results.append(result)
        if progress is not None:
            progress.put({key: result.get(key) for key in ("cell", "loaded", "charge", "section",
                                                           "vdd", "temp", "cached", "failed")})
    return results
