# ----------------------------------------------------------------------------
# test_session.py  libngspice session: options, temperature and failures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from judro.core import waveform
from judro.core.session import Session, SimulationError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    found = Session(tmp_path_factory.mktemp("session"))
    found.load(CASES / "rc_step.spice")
    return found


def delay(session, temp):
    lines, used = session.analysis([f"option reltol=1e-4 temp={temp}", "tran 1p 20n 0 10p"])
    vectors = session.vectors(["time", "v(out)"])
    return used, waveform.crossings(vectors["time"], vectors["v(out)"], 0.5, "rise")[0] - 10.5e-12


def test_rc_delay_by_hand(session):
    # R = 1 kohm * (1 + 0.01 * (125 - 27)) = 1.98 kohm, t50 = R C ln 2 = 1.3724 ns
    used, found = delay(session, 125)
    assert used == 125
    assert found == pytest.approx(1.98e3 * 1e-12 * np.log(2), rel=2e-3)


def test_temperature_survives_reset(session):
    # reset quietly restores 27 C; the option sent before the run must win.
    session.command("reset")
    used, found = delay(session, -40)
    assert used == -40
    assert found == pytest.approx(1e3 * (1 + 0.01 * (-40 - 27)) * 1e-12 * np.log(2), rel=2e-3)


def test_unknown_vector_fails(session):
    delay(session, 25)
    with pytest.raises(SimulationError):
        session.vectors(["v(nowhere)"])


def test_bad_command_fails(session):
    with pytest.raises(SimulationError):
        session.analysis(["option reltol=1e-4 temp=25", "tran 1p"])


def test_deck_with_unknown_cell_fails(tmp_path):
    found = Session(tmp_path)
    with pytest.raises(SimulationError):
        found.load(CASES / "unknown_cell.spice")
