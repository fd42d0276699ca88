"""Time-stepped loop: detector, pump, filter and oscillator followed edge by edge."""

import bisect
import math

import numpy as np

from teamclock.logic import CaseFailed, LogicError, build, simulate
from teamclock.parameters import BANDS, ParameterError

STEPS = 32
SETTLE_CYCLES = 256
SETTLED_PS = 100
EPSILON = 1e-18
COLD_START = {"name": "cold_start", "scenario": "cold_start", "limit": 3000, "cycles": 2500}
OPENED_OFFSET = 0.02
LOL_CYCLES = 2048


class Curve:
    """Linear interpolation on a measured grid, held at its end values."""

    def __init__(self, grid, values):
        self.grid = [float(point) for point in grid]
        self.values = [float(value) for value in values]

    def __call__(self, x):
        grid, values = self.grid, self.values
        if x <= grid[0]:
            return values[0]
        if x >= grid[-1]:
            return values[-1]
        index = bisect.bisect_right(grid, x)
        low, high = grid[index - 1], grid[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (x - low) / (high - low)


class Loop:
    """The loop from one reference edge to the next, with the oscillator's phase kept in its own cycles.

    Reference edges fall at whole multiples of the period. The oscillator's phase is counted from
    the last rising edge of fb, which rises after every `divide` oscillator cycles and falls half way.
    """

    def __init__(self, parameters, band, vctrl, vc1=None, steps=STEPS):
        self.parameters = parameters
        self.band = band
        self.vctrl = float(vctrl)
        self.vc1 = float(vctrl if vc1 is None else vc1)
        self.time = 0.0
        self.phase = 0.0
        self.frequency_scale = 1.0
        self.drift_change = 0.0
        self.drift_start = 0.0
        self.drift_s = 1.0
        self.period = parameters.period_s
        self.substep = self.period / steps
        self.reference_index = 1
        self.substep_index = 1

        # detector
        self.up_since = None
        self.down_since = None
        self.clear_at = None
        self.offset = None
        self.events = []
        self.falls = []

        # rail monitor, off until it is enabled
        self.low = False
        self.high = False
        self.rail_edges = []

        # measured curves
        self.curves = [Curve(parameters.vctrl_v, parameters.frequency_hz[index]) for index in range(BANDS)]
        self.up = Curve(parameters.pump_v, parameters.up_a)
        self.down = Curve(parameters.pump_v, parameters.down_a)
        self.offset_range = (float(parameters.offset_s[0]), float(parameters.offset_s[-1]))

        # filter with the preset switch closed: a two-node system with two real poles
        r, c1, c2, g = parameters.r_ohm, parameters.c1_f, parameters.c2_f, 1 / parameters.switch_ohm
        matrix = np.array([[-(1 / r + g) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
        poles, vectors = np.linalg.eig(matrix)
        self.preset_poles = [float(pole) for pole in poles.real]
        self.preset_vectors = vectors.real.tolist()
        self.preset_inverse = np.linalg.inv(vectors.real).tolist()
        self.series_tau = r * c1 * c2 / (c1 + c2)

    def scale(self, time=None):
        """Factor on every tuning curve: frequency_scale, times 1 + drift_change reached linearly over drift_s."""
        time = self.time if time is None else time
        progress = min(max((time - self.drift_start) / self.drift_s, 0.0), 1.0)
        return self.frequency_scale * (1 + self.drift_change * progress)

    def drift(self, change, duration_s, start_s=None):
        """Move every tuning curve by the fraction `change` of its present scale over duration_s from start_s."""
        if not duration_s > 0:
            raise ParameterError(f"a drift needs a positive duration, not {duration_s}")
        self.frequency_scale = self.scale()
        self.drift_change = change
        self.drift_start = self.time if start_s is None else start_s
        self.drift_s = duration_s

    def frequency(self, vctrl=None, time=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        return self.scale(time) * self.curves[self.band](vctrl)

    def pump(self, cp_en):
        """Pump current into vctrl while one side of the detector is on alone."""
        if not cp_en or self.clear_at is not None:
            return 0.0
        if self.up_since is not None and self.down_since is None:
            return self.up(self.vctrl)
        if self.down_since is not None and self.up_since is None:
            return -self.down(self.vctrl)
        return 0.0

    def filter(self, current, preset, duration):
        """vctrl and the C1 node after `duration` at a constant pump current, solved exactly."""
        parameters = self.parameters
        c1, c2 = parameters.c1_f, parameters.c2_f
        if not preset:
            charge = c2 * self.vctrl + c1 * self.vc1 + current * duration
            difference_final = current * self.series_tau / c2
            difference = difference_final + (self.vctrl - self.vc1 - difference_final) * math.exp(-duration / self.series_tau)
            return (charge + c1 * difference) / (c1 + c2), (charge - c2 * difference) / (c1 + c2)

        # preset: both nodes head for the preset voltage plus the pump's drop across the switch
        final = parameters.preset_v + current * parameters.switch_ohm
        inverse, vectors = self.preset_inverse, self.preset_vectors
        x = (self.vctrl - final, self.vc1 - final)
        modes = [(inverse[row][0] * x[0] + inverse[row][1] * x[1]) * math.exp(pole * duration)
                 for row, pole in enumerate(self.preset_poles)]
        return (final + vectors[0][0] * modes[0] + vectors[0][1] * modes[1],
                final + vectors[1][0] * modes[0] + vectors[1][1] * modes[1])

    def watch(self, enabled):
        """The rail monitor's two comparators on vctrl, each with its hysteresis; both low while disabled."""
        parameters = self.parameters
        low = enabled and (self.vctrl < parameters.low_fall_v or (self.low and self.vctrl < parameters.low_rise_v))
        high = enabled and (self.vctrl > parameters.high_rise_v or (self.high and self.vctrl > parameters.high_fall_v))
        for name, level in (("low", low), ("high", high)):
            if level != getattr(self, name):
                setattr(self, name, level)
                self.rail_edges.append((self.time, name, int(level)))

    def inject(self, charge):
        """A charge packet onto vctrl, which only C2 takes at first."""
        self.vctrl += charge / self.parameters.c2_f

    def delay_feedback(self, seconds):
        """Move the feedback later by `seconds`, which is the reference moving earlier."""
        self.phase -= seconds * self.frequency()

    def align(self, lag_s):
        """Restart fb so that it next rises lag_s after the reference edge just passed, which the detector holds alone."""
        last = (self.reference_index - 1) * self.period
        if abs(self.time - last) > EPSILON or not 0 <= lag_s < self.period:
            raise ParameterError(f"fb can be aligned only at a reference edge and within a period, not {lag_s} s "
                                 f"after {self.time} s")
        self.up_since, self.down_since, self.clear_at, self.offset = last, None, None, None
        self.phase = self.parameters.divide - lag_s * self.frequency()

    # detector
    def detector_edge(self, side, time):
        if self.clear_at is not None:
            return
        if side == "up":
            if self.up_since is not None:
                return
            self.up_since = time
        else:
            if self.down_since is not None:
                return
            self.down_since = time
        if self.up_since is not None and self.down_since is not None:
            self.offset = self.down_since - self.up_since
            self.events.append((self.up_since, self.offset))
            self.clear_at = time + self.parameters.reset_pulse_s

    def clear(self, cp_en):
        """End of the reset pulse: the charge that the measured curve holds beyond the pump's current times the offset."""
        if cp_en:
            low, high = self.offset_range
            offset = min(max(self.offset, low), high)
            current = self.up(self.vctrl) if offset >= 0 else self.down(self.vctrl)
            self.inject(float(self.parameters.charge(offset, self.vctrl)) - current * offset)
        self.up_since = self.down_since = self.clear_at = self.offset = None

    def advance(self, until_s, band, cp_en, preset, monitor=False):
        """Run to until_s with these controls; return the rising edges of fb on the way.

        The rail monitor's changes on the way, (time, "low" or "high", level), are left in rail_edges.
        """
        self.band = band
        divide = self.parameters.divide
        rises, self.falls, self.rail_edges = [], [], []
        self.watch(monitor)
        while True:

            # edges due now
            reference = self.reference_index * self.period
            if self.clear_at is not None and self.clear_at <= self.time + EPSILON:
                self.clear(cp_en)
                continue
            if reference <= self.time + EPSILON:
                self.reference_index += 1
                self.detector_edge("up", reference)
                continue
            if self.time >= until_s - EPSILON:
                break

            while self.substep_index * self.substep <= self.time + EPSILON:
                self.substep_index += 1
            stop = min(until_s, self.substep_index * self.substep, reference)
            if self.clear_at is not None:
                stop = min(stop, self.clear_at)
            duration = stop - self.time

            # filter and oscillator over the substep
            current = self.pump(cp_en)
            start_frequency = self.frequency()
            vctrl, vc1 = self.filter(current, preset, duration)
            cycles = 0.5 * (start_frequency + self.frequency(vctrl, stop)) * duration
            target = divide / 2 if self.phase < divide / 2 else divide
            if self.phase + cycles >= target:

                # the edge: a few passes, because vctrl moves fast while one side of the pump is on
                for _ in range(3):
                    if cycles == 0:
                        break
                    duration *= (target - self.phase) / cycles
                    vctrl, vc1 = self.filter(current, preset, duration)
                    cycles = 0.5 * (start_frequency + self.frequency(vctrl, self.time + duration)) * duration
                self.vctrl, self.vc1 = vctrl, vc1
                self.time += duration
                self.watch(monitor)
                if target == divide:
                    self.phase = 0.0
                    rises.append(self.time)
                    self.detector_edge("down", self.time)
                else:
                    self.phase = target
                    self.falls.append(self.time)
                continue
            self.vctrl, self.vc1 = vctrl, vc1
            self.phase += cycles
            self.time = stop
            self.watch(monitor)
        return rises


def step_response(parameters, band, vctrl, step_s, cycles, settle=SETTLE_CYCLES, steps=STEPS):
    """fb - ref offset of each reference cycle after the reference moves step_s earlier, from lock at vctrl."""
    loop = Loop(parameters, band, vctrl, steps=steps)
    loop.phase = parameters.divide - loop.frequency() * parameters.period_s
    period = parameters.period_s
    loop.advance((settle + 0.5) * period, band, True, False)
    loop.delay_feedback(step_s)
    first = len(loop.events)
    loop.advance((settle + cycles + 1) * period, band, True, False)
    offsets = np.array([offset for _, offset in loop.events[first:first + cycles]])
    if offsets.size < cycles:
        raise ParameterError(f"the loop paired only {offsets.size} of {cycles} edges after the step")
    return offsets


# phase error of a run
def phase_errors(reference_edges, fb_edges):
    """fb - ref from each reference edge to the nearest rising edge of fb."""
    reference_edges = np.asarray(reference_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.size == 0 or reference_edges.size == 0:
        raise ParameterError("no edges to compare")
    index = np.clip(np.searchsorted(fb_edges, reference_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[index - 1], fb_edges[index]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    if fb_edges.size == 1:
        nearest = np.full(reference_edges.shape, fb_edges[0])
    return nearest - reference_edges


def settling_time(reference_edges, errors, limit=SETTLED_PS * 1e-12):
    """Time of the reference edge from which every later phase error stays within limit."""
    outside = np.flatnonzero(np.abs(np.asarray(errors, float)) > limit)
    if outside.size == 0:
        return float(reference_edges[0])
    if outside[-1] == len(errors) - 1:
        raise ParameterError(f"the phase error is still above {limit * 1e12:g} ps at the end of the run")
    return float(reference_edges[outside[-1] + 1])


# the logic around the model
def cold_start(parameters, folder):
    """Cold start of pll_ctrl in Icarus around the model: cold_start_us, lock_flag_us, band and retries."""
    record = simulate(parameters, COLD_START, folder)
    if record["failed"]:
        raise (CaseFailed if record["case_failed"] else LogicError)(f"cold start failed: {record.get('failure')}")
    return record["figures"]


def loss_of_lock(parameters, folder):
    """256-cycle windows from opening the locked loop to lol, the worse of the oscillator 2% slow and 2% fast."""
    runner = build(folder)
    windows = []
    for name, offset in (("slow", -OPENED_OFFSET), ("fast", OPENED_OFFSET)):
        case = {**COLD_START, "name": f"loss_of_lock_{name}", "scenario": "loss_of_lock", "limit": 4000,
                "offset": offset, "lol_cycles": LOL_CYCLES}
        record = simulate(parameters, case, folder, runner)
        if record["failed"]:
            raise (CaseFailed if record["case_failed"] else LogicError)(
                f"loss of lock, oscillator 2% {name}: {record.get('failure')}")
        windows.append(record["figures"]["lol_windows"])
    return max(windows)
