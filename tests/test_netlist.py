from pathlib import Path

import pytest

from teamclock.netlist import NetlistError, foreign_elements

CASES = Path(__file__).resolve().parent / "cases"


def test_kit_devices_and_wire_loads_pass():
    foreign, count = foreign_elements((CASES / "listing_transistors.lst").read_text())
    assert foreign == []
    assert count == 6


def test_ideal_elements_inside_the_pll_are_named():
    foreign, count = foreign_elements((CASES / "listing_standin.lst").read_text())
    assert foreign == ["r.xpll.xlpf.rzero", "c.xpll.xlpf.cone", "b.xpll.xcp.bgpump"]
    assert count == 5


def test_a_plain_resistor_beside_a_capacitor_core_is_foreign():
    listing = (CASES / "listing_transistors.lst").read_text().replace("xc1.r1 ", "xc1.rextra ")
    foreign, _ = foreign_elements(listing)
    assert foreign == ["r.xpll.xlpf.xc1.rextra"]


def test_missing_and_garbled_listings_fail():
    with pytest.raises(NetlistError):
        foreign_elements((CASES / "listing_garbled.lst").read_text())
    with pytest.raises(FileNotFoundError):
        foreign_elements((CASES / "listing_missing.lst").read_text())
