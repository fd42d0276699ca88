from teamclock.measure import (
    MeasurementError,
    edge_offsets,
    edge_rate,
    edge_times,
    frequency,
    lock_state,
    phase_error,
    read_waveforms,
    spacing_error,
    spur_dbc,
)

__all__ = [
    "MeasurementError",
    "edge_offsets",
    "edge_rate",
    "edge_times",
    "frequency",
    "lock_state",
    "phase_error",
    "read_waveforms",
    "spacing_error",
    "spur_dbc",
]
