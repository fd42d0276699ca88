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


def regulator_runs(root, header, rows):
    """Three corners' regulator run folders, each with the lock band's .ac table."""
    folders = []
    for corner in ("tt", "slow", "fast"):
        folder = root / corner
        (folder / "lock").mkdir(parents=True)
        (folder / "lock/lock_ac.dat").write_text(header + "\n" + rows + "\n")
        folders.append(folder)
    return folders


def test_the_rejection_plot_fails_without_a_column(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    folders = regulator_runs(tmp_path, "frequency out_re out_im", "1e4 0.1 0\n1e5 0.1 0")
    with pytest.raises(plots.measure.MeasurementError, match="pin_re"):
        plots.rejection(folders)


def test_the_rejection_plot_draws_three_corners(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    rows = "\n".join(f"{f:g} 0.05 0 1 0" for f in (1e4, 1e6, 1e8))
    folders = regulator_runs(tmp_path, "frequency out_re out_im pin_re pin_im", rows)
    plots.rejection(folders)
    assert (tmp_path / "rejection.png").stat().st_size > 1000
