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


def test_extracted_wire_loads_pass_and_other_plain_capacitors_do_not():
    listing = (CASES / "listing_transistors.lst").read_text()
    extracted = listing.replace("xvco.cw_ring0 xpll.xvco.ring0 0 4f", "xvco.cw17 xpll.xvco.ring0 xpll.xvco.ring1 1.2e-15")
    assert extracted != listing
    assert foreign_elements(extracted)[0] == []
    assert foreign_elements(listing.replace("xvco.cw_ring0 ", "xvco.cwx "))[0] == ["c.xpll.xvco.cwx"]


def test_extraction_leak_resistors_pass_only_when_huge():
    listing = (CASES / "listing_transistors.lst").read_text()
    leak = "   95 : r.xpll.xvco.rfloat3 xpll.xvco.net_112_4_n26_88 0 1e15\n"
    foreign, count = foreign_elements(listing + leak)
    assert foreign == [] and count == 7
    foreign, _ = foreign_elements(listing + leak.replace("1e15", "1000"))
    assert foreign == ["r.xpll.xvco.rfloat3"]
