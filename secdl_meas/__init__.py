from .records import CarryDelayFit, DelayFit, Record, carry_over, clocked_record, input_at, sampling_delay
from .figures import (CarryCubic, CarryFit, CellFit, Sfdr, carry_cubic, carry_fit, cell_fit, droop_mv,
                      harmonic_dbc, sfdr, worst_cell)
from .samples import LagFit, crossings, edges, lag_periods, order_errors, read_instants, sample_at
from .waveform import MeasurementError, WaveformError, column, differential, read_waveform

__all__ = [
    "CarryCubic",
    "CarryDelayFit",
    "CarryFit",
    "CellFit",
    "DelayFit",
    "Record",
    "clocked_record",
    "LagFit",
    "MeasurementError",
    "Sfdr",
    "WaveformError",
    "carry_cubic",
    "carry_fit",
    "carry_over",
    "cell_fit",
    "column",
    "crossings",
    "differential",
    "droop_mv",
    "harmonic_dbc",
    "edges",
    "input_at",
    "lag_periods",
    "order_errors",
    "read_instants",
    "read_waveform",
    "sample_at",
    "sampling_delay",
    "sfdr",
    "worst_cell",
]
