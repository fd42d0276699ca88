import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """An input that cannot give a trustworthy figure."""


def read_waveforms(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale vector (time, or the sweep of an ac or dc run) and a dict
    of the other columns keyed by their header names (for example "v(ref)").
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0] != scale:
        raise MeasurementError(f"{path}: header missing, the first line must name the columns starting with {scale}")
    if len(names) < 2:
        raise MeasurementError(f"{path}: no signal columns")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name (wr_singlescale must be set)")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than 2 rows")
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} values, header has {len(names)}")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            try:
                [float(token) for token in tokens]
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
        raise MeasurementError(f"{path}: value not readable as a number") from None
    if not np.all(np.isfinite(data)):
        number = rows[int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0])][0]
        raise MeasurementError(f"{path}:{number}: value not finite")

    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        number = rows[int(backward[0]) + 1][0]
        raise MeasurementError(f"{path}:{number}: {scale} not increasing")

    # steps finer than the printed digits repeat a time; the last row of each run holds
    last = np.append(np.diff(time) > 0, True)
    data = data[last]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct times")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names[1:], start=1)}


def read_state(path, scale="time"):
    """The last row of a wrdata file written with wr_singlescale and wr_vecnames, as a dict by column name.

    Only the header and the last row are parsed, so a file of every node of a long run reads quickly.
    wrdata of all vectors writes the scale a second time, and that column is dropped.
    """
    path = Path(path)
    try:
        with path.open() as file:
            header = file.readline().split()
            last = None
            for line in file:
                if line.strip():
                    last = line
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: header missing, the first line must name the columns starting with {scale}")
    keep = [0] + [column for column, name in enumerate(header) if name != scale]
    names = [header[column] for column in keep]
    if len(names) < 2:
        raise MeasurementError(f"{path}: no signal columns")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name (wr_singlescale must be set)")
    if last is None:
        raise MeasurementError(f"{path}: no rows")
    tokens = last.split()
    if len(tokens) != len(header):
        raise MeasurementError(f"{path}: last row has {len(tokens)} values, header has {len(header)}")
    try:
        values = [float(tokens[column]) for column in keep]
    except ValueError as error:
        raise MeasurementError(f"{path}: last row: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: last row: value not finite")
    return dict(zip(names, values))


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasurementError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("sample not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time not strictly increasing")
    return time, signal


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: edge time not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edge times not strictly increasing")
    return edges


def _window(edges, start, stop):
    if start is not None and stop is not None and not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def _crossing(time, signal, index, level):
    """Time at which the segment from sample index to index + 1 meets level."""
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time[index] + (level - signal[index]) / slope


def edge_times(time, signal, level, edge="rise", hysteresis=0.1):
    """Times at which signal crosses level on the given edge, by linear interpolation.

    A crossing counts only once the signal has been beyond level by
    hysteresis * swing on the other side, so noise or ringing around level
    gives one edge.
    """
    time, signal = _trace(time, signal)
    if not math.isfinite(level):
        raise MeasurementError(f"level {level} not finite")
    if not 0 <= hysteresis < 1:
        raise MeasurementError(f"hysteresis {hysteresis} outside 0 to 1")
    if edge == "fall":
        signal, level = -signal, -level
    elif edge != "rise":
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")

    swing = signal.max() - signal.min()
    state = np.where(signal < level - hysteresis * swing, -1, np.where(signal >= level, 1, 0))
    marked = np.flatnonzero(state)
    arrivals = marked[1:][(state[marked[1:]] == 1) & (state[marked[:-1]] == -1)]
    return _crossing(time, signal, arrivals - 1, level)


def frequency(edges, start=None, stop=None):
    """Edge rate in Hz over the window, (count - 1) / (last - first)."""
    edges = _window(_edges(edges), start, stop)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges in the window, 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offsets(ref_edges, fb_edges, start, stop):
    """fb - ref for every ref edge in the window, paired with the nearest fb edge.

    Positive means fb lags ref.
    """
    ref = _window(_edges(ref_edges, "reference edges"), start, stop)
    fb = _edges(fb_edges, "feedback edges")
    if ref.size == 0 or fb.size == 0:
        raise MeasurementError("no reference and feedback edge pair in the window")

    after = np.searchsorted(fb, ref)
    late = fb[np.minimum(after, fb.size - 1)]
    early = fb[np.maximum(after - 1, 0)]
    return np.where(np.abs(late - ref) < np.abs(early - ref), late, early) - ref


def phase_error(ref_edges, fb_edges, start, stop):
    """Mean of edge_offsets in seconds, positive when fb lags ref."""
    return float(np.mean(edge_offsets(ref_edges, fb_edges, start, stop)))


def lock_state(ref_edges, fb_edges, start, stop, target_hz=31.25e6, frequency_tolerance=1e-3, window=100e-12):
    """Lock judged over the window.

    Locked when the fb frequency is within frequency_tolerance (relative) of
    target_hz and every edge offset lies within window of the mean offset.
    """
    frequency_hz = frequency(fb_edges, start, stop)
    offsets = edge_offsets(ref_edges, fb_edges, start, stop)
    mean = offsets.mean()
    spread = np.max(np.abs(offsets - mean))
    locked = abs(frequency_hz / target_hz - 1) <= frequency_tolerance and spread <= window
    return dict(locked=bool(locked), frequency_hz=float(frequency_hz), phase_error_s=float(mean), spread_s=float(spread))


def spur_dbc(edges, offset_hz, start, stop):
    """Sideband at offset_hz in dBc, from the phase modulation of the edge times.

    The edges are fitted with t_n = t0 + n T, the residual x_n gives the phase
    phi_n = 2 pi x_n / T, and with A = |(2/N) sum phi_n exp(-j 2 pi offset_hz t_n)|
    the narrowband sideband is 20 log10(A / 2).
    """
    if not offset_hz > 0:
        raise MeasurementError(f"offset {offset_hz} Hz must be positive")
    edges = _window(_edges(edges), start, stop)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges in the window")

    # one edge per period
    intervals = np.diff(edges)
    nominal = np.median(intervals)
    if np.any(np.abs(intervals / nominal - 1) > 0.25):
        raise MeasurementError("edge interval off by more than 25 %, an edge is missing or extra")
    if offset_hz >= 0.5 / nominal:
        raise MeasurementError(f"offset {offset_hz} Hz at or above half the edge rate")

    # whole offset periods
    periods = math.floor((edges[-1] - edges[0]) * offset_hz + 1e-6)
    if periods < 4:
        raise MeasurementError(f"{periods} offset periods in the window, 4 needed")
    time = edges[edges < edges[0] + periods / offset_hz - nominal / 2] - edges[0]

    count = np.arange(time.size)
    period, t0 = np.polyfit(count, time, 1)
    phase = 2 * np.pi * (time - (t0 + period * count)) / period
    amplitude = abs(2 / time.size * np.sum(phase * np.exp(-2j * np.pi * offset_hz * time)))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude / 2))


def spacing_error(phase_edges, nominal=200e-12, min_cycles=8):
    """Worst |mean spacing - nominal| over the ten adjacent phase spacings.

    Spacing k is the time from a ph k edge to the first ph k+1 edge after it,
    and spacing 9 runs from ph9 to the next ph0. Means are taken over complete
    cycles. Returns (worst_s, spacings_s).
    """
    try:
        phases = list(phase_edges)
    except TypeError:
        raise MeasurementError("phase edges must be a list of ten arrays") from None
    if len(phases) != 10:
        raise MeasurementError(f"{len(phases)} phases, ten needed")
    phases = [_edges(edges, f"ph{index}") for index, edges in enumerate(phases)]
    for index, edges in enumerate(phases):
        if edges.size == 0:
            raise MeasurementError(f"ph{index} has no edges")

    # chain of edges ph0, ph1, ..., ph9, next ph0
    chain = [phases[0]]
    complete = np.ones(phases[0].size, dtype=bool)
    for edges in phases[1:] + phases[:1]:
        following = np.searchsorted(edges, chain[-1], side="right")
        complete &= following < edges.size
        chain.append(edges[np.minimum(following, edges.size - 1)])
    if complete.sum() < min_cycles:
        raise MeasurementError(f"{complete.sum()} complete cycles, {min_cycles} needed")

    spacings = np.diff(np.array(chain), axis=0)[:, complete].mean(axis=1)
    return float(np.max(np.abs(spacings - nominal))), spacings


def edge_rate(time, signal, low, high):
    """Slowest 20-80 % transition time over the record, rising or falling.

    The levels are low + 0.2 (high - low) and low + 0.8 (high - low).
    """
    time, signal = _trace(time, signal)
    if not high > low:
        raise MeasurementError(f"high {high} must be above low {low}")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)

    # a transition leaves one zone and next lands in the other
    zone = np.where(signal < lower, -1, np.where(signal > upper, 1, 0))
    marked = np.flatnonzero(zone)
    before, after = marked[:-1], marked[1:]
    moved = zone[before] != zone[after]
    before, after = before[moved], after[moved]
    if before.size == 0:
        raise MeasurementError("no complete transition between the 20 % and 80 % levels")

    rising = zone[after] == 1
    leave = _crossing(time, signal, before, np.where(rising, lower, upper))
    land = _crossing(time, signal, after - 1, np.where(rising, upper, lower))
    return float(np.max(land - leave))
