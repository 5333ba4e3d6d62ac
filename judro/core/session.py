# ----------------------------------------------------------------------------
# session.py  One libngspice session with its options and log
# ----------------------------------------------------------------------------

import hashlib
import logging
import os
import re
from pathlib import Path

import numpy as np

INIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set ngbehavior=hsa",
)

FAILURE = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*simulation\(s\) aborted"
                     r"|.*simulation interrupted|.*singular matrix)", re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SimulationError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message if log is None else f"{message} (log: {log})")
        self.log = log


_captured = None


def _shared_class():
    global _captured
    if _captured is not None:
        return _captured
    os.environ["OMP_NUM_THREADS"] = "1"
    logging.getLogger("InSpice").setLevel(logging.CRITICAL)
    from InSpice.Spice.NgSpice.Shared import NgSpiceShared

    class Captured(NgSpiceShared):
        def __init__(self, *args, **kwargs):
            self.lines = []
            super().__init__(*args, **kwargs)

        def send_char(self, message, ngspice_id):
            self.lines.append(message.partition(" ")[2])
            return 0

    _captured = Captured
    return Captured


def library_version():
    """ngspice's version and a digest of the shared library file."""
    shared = _shared_class().new_instance()
    maps = Path("/proc/self/maps").read_text().splitlines()
    loaded = sorted({line.split()[-1] for line in maps if "libngspice" in line})
    if len(loaded) != 1:
        raise SimulationError(f"expected one libngspice in this process, found {loaded}")
    path = Path(loaded[0])
    digest = hashlib.sha256(path.read_bytes()).hexdigest()[:16]
    return f"ngspice-{shared.ngspice_version} {digest}"


class Session:
    """A libngspice instance holding one deck; one per worker process."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log_path = self.folder / "ngspice.log"
        self.log_path.write_text("")
        self.ng = _shared_class().new_instance()
        self.loaded = None
        for line in INIT:
            self.command(line)

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------

    def _flush(self, command, start):
        lines = self.ng.lines[start:]
        with self.log_path.open("a") as log:
            log.write(f"> {command}\n")
            for line in lines:
                log.write(line + "\n")
        return lines

    def command(self, text):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError
        start = len(self.ng.lines)
        # InSpice raises NameError when ngspice refuses a command outright.
        try:
            self.ng.exec_command(text)
            failed = None
        except (NgSpiceCommandError, NameError) as error:
            failed = str(error)
        lines = self._flush(text, start)
        bad = [line for line in lines if FAILURE.match(line.strip())]
        if failed or bad:
            reason = bad[0].strip() if bad else failed
            raise SimulationError(f"ngspice: '{text}' failed: {reason}", self.log_path)
        return lines

    def load(self, deck):
        deck = Path(deck).resolve()
        title = deck.read_text().splitlines()[0].strip().lower()
        self.command(f"source {deck}")
        current = [line for line in self.command("setcirc") if line.startswith("Current")]
        if not current or current[0].split("\t")[-1].strip().lower() != title:
            raise SimulationError(f"ngspice did not load the circuit of {deck}", self.log_path)
        self.loaded = deck

    def analysis(self, commands):
        """Send the commands of one run; the last one must start the analysis.

        Returns the lines that ngspice printed and the temperature it used.
        """
        if self.loaded is None:
            raise SimulationError("no deck loaded")
        lines = []
        for text in commands:
            lines += self.command(text)
        found = [float(match.group(1)) for line in lines for match in [TEMPERATURE.search(line)] if match]
        if not found:
            raise SimulationError(f"ngspice ran no analysis for '{commands[-1]}'", self.log_path)
        return lines, found[-1]

    # ------------------------------------------------------------------------
    # Vectors
    # ------------------------------------------------------------------------

    def vectors(self, names):
        plot = self.ng.plot(None, self.ng.last_plot)
        lower = {name.lower(): name for name in plot}
        out = {}
        for name in names:
            bare = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
            stored = lower.get(name.lower(), lower.get(bare.lower()))
            if stored is None:
                raise SimulationError(f"vector {name} not in plot {self.ng.last_plot}", self.log_path)
            out[name] = np.real(np.asarray(plot[stored]._data, dtype=complex)).astype(float)
        return out
