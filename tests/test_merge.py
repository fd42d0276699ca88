import pytest

from teamclock.ngspice import Context, SimulationError, merge_parallel

PMOS = "sg13_lv_pmos ad=1p pd=6u as=2p ps=9u w=3u l=0.26u pre_layout=0"
FLIPPED = "sg13_lv_pmos ad=2p pd=9u as=1p ps=6u w=3u l=0.26u pre_layout=0"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def cell(*lines):
    return "\n".join([".subckt cell a b c vdd", *lines, ".ends cell"]) + "\n"


def test_identical_fingers_become_one_device_with_their_count():
    text = cell(f"X1 a g b vdd {PMOS}", f"X2 b g a vdd {FLIPPED}", f"X3 a g b vdd {PMOS}")
    merged = devices(merge_parallel(text))
    assert len(merged) == 1
    assert merged[0][:6] == ["X1", "a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert merged[0][-1] == "m=3"


def test_a_flipped_finger_with_unswapped_junctions_stays_apart():
    text = cell(f"X1 a g b vdd {PMOS}", f"X2 b g a vdd {PMOS}")
    assert len(devices(merge_parallel(text))) == 2


@pytest.mark.parametrize("other", ["w=3.1u", "l=0.13u", "ad=1.1p"])
def test_a_different_size_or_junction_stays_apart(other):
    name = other.split("=")[0]
    changed = " ".join(other if word.startswith(name + "=") else word for word in PMOS.split())
    text = cell(f"X1 a g b vdd {PMOS}", f"X2 a g b vdd {changed}")
    assert len(devices(merge_parallel(text))) == 2


def test_multipliers_add_and_other_nets_stay_apart():
    text = cell(f"X1 a g b vdd {PMOS} m=2", f"X2 a g b vdd {PMOS}", f"X3 a g c vdd {PMOS}", f"X4 a h b vdd {PMOS}",
                f"X5 a g b b {PMOS}")
    merged = devices(merge_parallel(text))
    assert len(merged) == 4
    assert merged[0][0] == "X1" and merged[0][-1] == "m=3"


def test_subcircuits_are_never_merged_across():
    text = f".subckt one a b vdd\nX1 a g b vdd {PMOS}\n.ends one\n.subckt two a b vdd\nX1 a g b vdd {PMOS}\n.ends two\n"
    merged = merge_parallel(text)
    assert len(devices(merged)) == 2
    assert merged.index(".ends one") < merged.index(".subckt two")


def test_continuation_lines_and_other_elements():
    text = f""".subckt cell a b vdd
X1 a g b vdd sg13_lv_pmos ad=1p pd=6u
+ as=2p ps=9u w=3u l=0.26u pre_layout=0
X2 a g b vdd {PMOS}
XR1 a b rppd w=1u l=2u
C1 a 0 1f
X3 a g b vdd sg13_lv_pmos w=3u l=0.26u nonsense
X4 a g b vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=9u w=3u l=0.26u pre_layout=0 m={{units}}
.ends cell
"""
    merged = merge_parallel(text)
    assert "m=2" in merged
    assert "XR1 a b rppd w=1u l=2u" in merged and "C1 a 0 1f" in merged
    assert "X3 a g b vdd sg13_lv_pmos w=3u l=0.26u nonsense" in merged
    assert "m={units}" in merged


def context(tmp_path, monkeypatch, suffix, seed=1):
    header = tmp_path / "header.spice"
    header.write_text(f".lib /kit/models/cornerMOSlv.lib mos_tt{suffix}\n.option seed={seed}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt cell a b vdd\nX1 a g b vdd {PMOS}\nX2 a g b vdd {PMOS}\n.ends cell\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("TEAMCLOCK_STANDINS", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return Context.from_environment()


def test_a_plain_run_simulates_the_merged_copy(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "")
    assert run.netlist.name == "cells_merged.spice"
    assert len(devices(run.netlist.read_text())) == 1


def test_a_mismatch_run_keeps_every_finger(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "_mismatch")
    assert run.netlist.name == "cells.spice"
    assert run.mismatch_netlist() == run.netlist


def test_a_bench_that_draws_its_own_mismatch_gets_every_finger(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "")
    assert run.mismatch_netlist().name == "cells.spice"
    assert len(devices(run.mismatch_netlist().read_text())) == 2


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(SimulationError):
        Context.from_environment()


# mismatch samples

def test_a_sample_reads_its_seed_from_a_mismatch_header(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "_mismatch", seed=12)
    assert run.sample() is None
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert run.sample() == 12


def test_a_sample_with_another_seed_in_its_header_fails(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "_mismatch", seed=12)
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    with pytest.raises(SimulationError, match="sample 1"):
        run.sample()


def test_a_sample_without_mismatch_libraries_fails(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "", seed=3)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SimulationError, match="mismatch libraries"):
        run.sample()


def test_a_sample_with_a_garbled_seed_fails(tmp_path, monkeypatch):
    run = context(tmp_path, monkeypatch, "_mismatch", seed="x")
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(SimulationError):
        run.sample()
