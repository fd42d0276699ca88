import pytest

from teamclock import plots


def test_an_unknown_plot_name_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["plots", "lock", "nokit"])
    with pytest.raises(FileNotFoundError):
        plots.main()


def test_the_lock_plot_reads_the_loop_run_named_by_the_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("TEAMCLOCK_LOOP_RUN", str(tmp_path / "loop3us"))
    with pytest.raises(FileNotFoundError, match="loop3us/spec/loop/tt"):
        plots.lock_transient()
