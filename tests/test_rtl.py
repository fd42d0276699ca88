import re
from pathlib import Path

import pytest

from teamclock import rtl
from teamclock.rtl import RtlError, printed, reset_test, simulate, statistics, synthesise

CASES = Path(__file__).resolve().parent / "cases/rtl"
MONITOR = (rtl.RTL / "reset_sync.sv", rtl.RTL / "freq_monitor.sv")


def monitor_run(folder, *plusargs):
    text = simulate(CASES / "freq_monitor_tb.sv", folder, sources=MONITOR, plusargs=plusargs)
    counts = [int(value) for value in re.findall(r"(?m)^count = (\d+)$", text)]
    flags = [int(value) for value in re.findall(r"(?m)^out_of_limits = (\d+)$", text)]
    spacings = {int(value) for value in re.findall(r"(?m)^spacing = (\d+)$", text)}
    return counts, flags, spacings


@pytest.mark.parametrize("numerator", [31, 32, 33])
def test_first_window_after_reset_is_whole(tmp_path, numerator):
    counts, _, _ = monitor_run(tmp_path, "+first", f"+numerator={numerator}")
    assert counts == [numerator]


# synthesis

def test_synthesis_maps_without_latch(tmp_path):
    cells, latches = synthesise(tmp_path)
    assert latches == 0
    assert 100 < cells < 1500


def test_latch_is_counted(tmp_path):
    assert synthesise(tmp_path, sources=[CASES / "latch.sv"], top="latch") == (1, 1)


STATISTICS = """
6. Printing statistics.

=== pll_ctrl ===

       13        - ports
       10 120.5  cells
        7  80.1   sg13g2_nand2_1
        2  60.2   sg13g2_dlhq_1
        1  30.0   sg13g2_dlygate4sd1_1

   Chip area for module '\\pll_ctrl': 270.8
"""


def test_statistics_known_answer():
    assert statistics(STATISTICS) == (10, 2)


@pytest.mark.parametrize("text", [
    "",
    STATISTICS.replace("Printing statistics", "Printing"),
    STATISTICS.replace("10 120.5  cells", "ten cells"),
    STATISTICS.replace("        7  80.1   sg13g2_nand2_1\n", ""),
])
def test_statistics_unparsed_raises(text):
    with pytest.raises(RtlError):
        statistics(text)


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_test(tmp_path) == 0


def test_reset_test_sees_a_register_without_reset(tmp_path):
    sources = []
    for path in rtl.SOURCES:
        copy = tmp_path / path.name
        text = path.read_text()
        if path.name == "band_search.sv":
            assert "      band          <= '0;" in text
            text = text.replace("      band          <= '0;", "      band          <= band;", 1)
        copy.write_text(text)
        sources.append(copy)
    assert reset_test(tmp_path / "run", sources=sources) > 0


@pytest.mark.parametrize("testbench", ["reset_garbled_tb.sv", "reset_missing_tb.sv", "reset_broken_tb.sv"])
def test_reset_test_without_its_figure_raises(tmp_path, testbench):
    with pytest.raises(RtlError):
        reset_test(tmp_path, testbench=CASES / testbench)


def test_printed_repeated_line_raises():
    with pytest.raises(RtlError):
        printed("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlError):
        reset_test(tmp_path)


def test_missing_source_raises(tmp_path):
    with pytest.raises(RtlError):
        simulate(CASES / "freq_monitor_tb.sv", tmp_path, sources=(CASES / "absent.sv",))


def test_missing_liberty_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "LIBERTY", tmp_path / "nokit.lib")
    with pytest.raises(RtlError):
        synthesise(tmp_path)


# frequency monitor alone

@pytest.mark.parametrize("numerator, window, count", [
    (33, 5, 33),
    (31, 5, 31),
    (33, 7, 132),
    (31, 10, 992),
    (33, 3, 33),
    (33, 12, 1056),
])
def test_monitor_counts_fb_over_its_window(tmp_path, numerator, window, count):
    counts, _, spacings = monitor_run(tmp_path, f"+numerator={numerator}", f"+window={window}")
    assert counts == [count] * 4
    assert spacings == {2 ** min(max(window, 5), 10)}


@pytest.mark.parametrize("numerator, flag", [(33, 0), (31, 1), (35, 1), (32, 0), (34, 0)])
def test_monitor_flags_a_count_outside_its_limits(tmp_path, numerator, flag):
    counts, flags, _ = monitor_run(tmp_path, f"+numerator={numerator}", "+limit_lo=32", "+limit_hi=34")
    assert counts == [numerator] * 4
    assert flags == [flag] * 4


@pytest.mark.parametrize("window, count", [(5, 33), (7, 132)])
def test_a_write_of_window_starts_a_whole_window(tmp_path, window, count):
    # the write comes eleven cycles into a window; the next record follows a whole window after it
    text = simulate(CASES / "freq_monitor_tb.sv", tmp_path, sources=MONITOR,
                    plusargs=("+numerator=33", f"+restart={window}"))
    lines = re.findall(r"(?m)^(spacing|count) = (\d+)$", text)
    after = [(name, int(value)) for name, value in lines[2:]]
    assert after == [("spacing", 2 ** window + 1), ("count", count), ("spacing", 2 ** window), ("count", count)]


def test_monitor_counts_rising_edges(tmp_path):
    counts, _, _ = monitor_run(tmp_path, "+numerator=33", "+burst")
    assert counts == [1, 0, 0]


# sequence around a behavioural oscillator

@pytest.mark.parametrize("case", [
    "cold_start",
    "loss_of_lock",
    "retry",
    "retry_up",
    "timeout",
    "timeout_down",
    "stranded",
    "top_band",
    "override_fails",
    "rail_in_lock",
    "fb_stopped",
    "fb_stops_in_lock",
    "lost_steps",
    "lost_steps_again",
    "lost_steps_twice",
    "lost_backstop",
    "lost_top_band",
    "override_lost",
    "override_lost_backstop",
    "override",
    "self_test",
])
def test_sequence(tmp_path, case):
    text = simulate(CASES / "pll_ctrl_sequence_tb.sv", tmp_path, plusargs=(f"+case={case}",))
    assert printed(text, "failures") == 0, text
