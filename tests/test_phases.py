from pathlib import Path

import pytest

from teamclock.measure import read_state
from teamclock.ngspice import SimulationError
from teamclock.oscillator import resume

STATE = Path(__file__).resolve().parent / "cases" / "state"


def test_resume_sets_free_nodes_only():
    line = resume(read_state(STATE / "end.dat"))
    assert line == ".ic v(xvco.ring0)=0.425 v(q)=1.175"


def test_resume_needs_a_node():
    with pytest.raises(SimulationError):
        resume({"time": 1e-9, "vdd": 1.2, "vdd#branch": -1e-3})
