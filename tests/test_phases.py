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



# the search to 500 MHz on a made-up ring: each band's frequency at mid-window (0.575 V) from a
# table, and 250 MHz/V about it

def fake_ring(monkeypatch, middle_mhz):
    from teamclock import oscillator

    calls = []

    def frequency(context, band, vctrl, guess_hz=None, *args, **kwargs):
        calls.append((band, round(vctrl, 4)))
        return middle_mhz[band] * 1e6 + 250e6 * (vctrl - 0.575)

    monkeypatch.setattr(oscillator, "frequency", frequency)
    return oscillator, calls


def test_search_keeps_the_probed_band_in_two_runs(monkeypatch):
    oscillator, calls = fake_ring(monkeypatch, {5: 464, 6: 507, 7: 549})
    band, vctrl, found, slope = oscillator.search(None)
    assert band == 6 and abs(found / 500e6 - 1) <= 0.002
    assert abs(vctrl - (0.575 - 7 / 250)) < 1e-3 and abs(slope - 250e6) < 1e6
    assert len(calls) == 2


@pytest.mark.parametrize("table, law, nearest", [
    # the law from band 6 picks 9, whose run at mid-window reads 460 MHz; band 10 reads 498
    ({6: 400, 9: 460, 10: 498}, 9, 10),
    # the law picks 5 at 530 MHz; band 4 reads 505
    ({6: 540, 4: 505, 5: 530}, 5, 4),
])
def test_search_moves_to_the_nearer_neighbour(monkeypatch, table, law, nearest):
    oscillator, calls = fake_ring(monkeypatch, table)
    band, _, found, _ = oscillator.search(None)
    assert calls[1][0] == law
    assert (nearest, 0.575) in calls
    assert band == nearest and abs(found / 500e6 - 1) <= 0.002


def test_search_stays_where_the_neighbour_run_is_farther(monkeypatch):
    # the law makes band 3 look nearer than band 4 (473.9 against 526.5 MHz), but its run reads 460
    oscillator, calls = fake_ring(monkeypatch, {6: 600, 4: 526.5, 3: 460})
    band, _, found, _ = oscillator.search(None)
    assert (3, 0.575) in calls
    assert band == 4 and abs(found / 500e6 - 1) <= 0.002
