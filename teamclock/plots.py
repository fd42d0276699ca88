"""Datasheet plots from the run folders of `signoff sim` at tt: tuning curves, the lock
transient and the phase noise by source; and the regulator's supply rejection at tt, slow and fast."""

import json
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from teamclock import measure, noise, oscillator  # noqa: E402
from teamclock.ngspice import ROOT, command  # noqa: E402

RUNS = ROOT / "build/signoff"
OUT = ROOT / "doc/plots"


def run_folder(bench, corner="tt", out=None):
    folder = RUNS / (out or f"teamclock.sim.{bench}") / f"spec/{bench}/{corner}"
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: run make {out or bench} first")
    return folder


def tuning_curves(folder=None):
    """Every frequency run of the tuning bench as a marker, a band's markers joined by straight lines."""
    folder = folder or run_folder("tuning")
    curves = {}
    for path in sorted(folder.glob("vco_b*_*mv.dat")):
        band, millivolts = map(int, re.match(r"vco_b(\d+)_(\d+)mv", path.stem).groups())
        time, signals = measure.read_waveforms(path)
        found = oscillator.ring_frequency(time, signals, max(signals["v(ph0)"]), path.stem)
        curves.setdefault(band, []).append((millivolts / 1000, found / 1e6))
    if len(curves) != 16:
        raise measure.MeasurementError(f"the tuning run holds {len(curves)} bands, not 16")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot(*zip(*points), marker="o", markersize=4, linewidth=0.6, color=plt.cm.viridis(band / 15),
                  label=f"{band}" if band % 3 == 0 else None)
    axes.axhspan(440, 560, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning bench at tt, loaded schematic, simulated points", fontsize=10)
    axes.legend(title="band", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def lock_transient(folder=None):
    """The 3 us transistor run of make loop; TEAMCLOCK_LOOP_RUN names its --out folder where it is not the default."""
    folder = folder or run_folder("loop", out=os.environ.get("TEAMCLOCK_LOOP_RUN"))
    time, signals = measure.read_waveforms(folder / "loop.dat")
    vdd = max(signals["v(ref)"])
    ref = measure.edge_times(time, signals["v(ref)"], vdd / 2, "rise")
    fb = measure.edge_times(time, signals["v(fb)"], vdd / 2, "rise")

    # a clearing edge ahead of the reference train is not part of the step
    if abs(ref[1] - ref[0] - 32e-9) > 1e-9:
        ref = ref[1:]
    offsets = measure.edge_offsets(ref, fb, ref[0], ref[-1])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(time * 1e6, signals["v(xpll.vctrl)"] * 1e3, linewidth=0.6)
    upper.set_ylabel("vctrl (mV)")
    upper.set_title("Loop bench at tt: 2 ns reference step, every block on transistors\n(extracted vco, div2 and pfd)", fontsize=10)
    lower.plot(ref * 1e6, offsets * 1e12, marker=".", markersize=3, linewidth=0.6)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


def phase_noise(folder=None):
    """Output phase noise of every source and their total at tt, from the model bench's noise.json."""
    path = (folder or run_folder("model")) / "noise.json"
    try:
        record = json.loads(path.read_text())
        frequency = np.asarray(record["frequency_hz"], float)
        spectra = {name: np.asarray(record["dbc_hz"][name], float) for name in noise.SOURCES}
        total = np.asarray(record["total_dbc_hz"], float)
        jitter = record["figures"]["jitter_ps"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, total, color="0.75", linewidth=4, label=f"total, {jitter:.1f} ps rms")
    for name in noise.SOURCES:
        axes.semilogx(frequency, spectra[name], linewidth=1, label=noise.NAMES[name])
    axes.set_xlim(frequency[0], frequency[-1])
    # a source that is absent at the corner (no band switch on) is -inf throughout
    lowest = min(values[np.isfinite(values)].min(initial=total.max()) for values in spectra.values())
    axes.set_ylim(max(total.max() - 70, lowest - 5), total.max() + 10)
    axes.set_xlabel("offset from 500 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Model at tt: output phase noise by source, from device noise;\nthe reference is left out", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise_tt.png")


def rejection(folders=None):
    """vreg over vdd at the lock band's current, at tt, slow and fast, from the regulator bench's .ac runs."""
    corners = ("tt", "slow", "fast")
    folders = folders or [run_folder("regulator", corner) for corner in corners]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, folder in zip(corners, folders):
        frequency, columns = measure.read_waveforms(folder / "lock/lock_ac.dat", "frequency")
        try:
            transfer = (columns["out_re"] + 1j * columns["out_im"]) / (columns["pin_re"] + 1j * columns["pin_im"])
        except KeyError as error:
            raise measure.MeasurementError(f"{folder}: no column {error}") from None
        axes.semilogx(frequency, 20 * np.log10(np.abs(transfer)), linewidth=1, label=corner)
    for edge in (1e6, 15.6e6):
        axes.axvline(edge, color="0.6", linewidth=0.6, linestyle="--")
    axes.axhline(-23, color="0.6", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vreg / vdd (dB)")
    axes.set_title("Regulator bench: vdd to vreg at the lock band's current\n(schematic, vdd at the cell's pin)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "rejection.png")


PLOTS = {"tuning": tuning_curves, "lock": lock_transient, "noise": phase_noise, "rejection": rejection}


def main():
    """Every plot, or those named on the command line."""
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise FileNotFoundError(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name]()


if __name__ == "__main__":
    command(main, "plots", FileNotFoundError)
