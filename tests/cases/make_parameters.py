#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
sys.path.insert(0, str(FOLDER.parents[1]))

from teamclock.parameters import BANDS, REFERENCE_HZ, Parameters  # noqa: E402
VDD = 1.2

# schematic at tt, typed from the tuning and loop benches' figures and the lpf and pump sizes
UNIT_HZ = 500e6 / 13
SPAN = 1.3
WINDOW = (0.35, 0.80)
MIDDLE = 0.575
TUNING_ON = 0.25
BEND = 0.9
BEND_SLOPE = 0.3
PUMP_A = 35e-6
HEADROOM = 0.15
R_OHM = 20e3
C1_F = 24e-12
C2_F = 0.6e-12
PRESET_V = 0.576
SWITCH_OHM = 3e3
STEP_C = 2e-15
STEP_RISE_S = 150e-12
RESET_PULSE_S = 200e-12
LOW_V = (0.300, 0.310)
HIGH_V = (0.860, 0.870)


def ramp(excess, knee=0.02):
    return knee * np.logaddexp(0, excess / knee)


def unit(vctrl):
    """Frequency of one unit of starving current; linear across the window with the typed span."""
    low, high = WINDOW
    slope = (SPAN - 1) / (high - SPAN * low)
    base = 1 / (1 + slope * MIDDLE)
    level = base * (1 + slope * TUNING_ON)
    shape = level + base * slope * (ramp(vctrl - TUNING_ON) - (1 - BEND_SLOPE) * ramp(vctrl - BEND))
    return UNIT_HZ * shape


def pump(headroom):
    """Source current against the voltage left across it, with a triode knee over the last 0.15 V."""
    share = np.clip(headroom / HEADROOM, 0, 1)
    return PUMP_A * share * (2 - share)


def charge(offset):
    return PUMP_A * offset + STEP_C * np.tanh(offset / STEP_RISE_S)


def typical():
    grid = np.round(np.linspace(0, VDD, 49), 6)
    period = 1 / REFERENCE_HZ
    near = np.array([0, 1, 2, 5, 10, 20, 30, 50, 100, 200, 500]) * 1e-12
    far = np.geomspace(1e-9, period, 12)
    offsets = np.concatenate([-far[::-1], -near[:0:-1], near, far])
    return Parameters(
        corner="tt", vdd=VDD,
        r_ohm=R_OHM, c1_f=C1_F, c2_f=C2_F, preset_v=PRESET_V, switch_ohm=SWITCH_OHM,
        vctrl_v=grid, frequency_hz=[(6 + band) * unit(grid) for band in range(BANDS)],
        pump_v=grid, up_a=pump(VDD - grid), down_a=pump(grid),
        offset_s=offsets, charge_c=charge(offsets), charge_v=PRESET_V, reset_pulse_s=RESET_PULSE_S,
        low_fall_v=LOW_V[0], low_rise_v=LOW_V[1], high_fall_v=HIGH_V[0], high_rise_v=HIGH_V[1],
        notes={"source": "written by tests/cases/make_parameters.py from figures typed from the schematic at tt"},
    )


def main():
    parameters = typical()
    assert math.isclose(parameters.frequency(7, MIDDLE), 500e6, rel_tol=1e-3)
    parameters.save(FOLDER / "parameters_typical.json")


if __name__ == "__main__":
    main()
