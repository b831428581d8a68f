from .records import Record, clocked_record
from .figures import CellFit, Sfdr, cell_fit, droop_mv, sfdr, worst_cell
from .samples import LagFit, crossings, edges, lag_periods, order_errors, read_instants, sample_at
from .waveform import MeasurementError, WaveformError, column, differential, read_waveform

__all__ = [
    "CellFit",
    "Record",
    "clocked_record",
    "LagFit",
    "MeasurementError",
    "Sfdr",
    "WaveformError",
    "cell_fit",
    "column",
    "crossings",
    "differential",
    "droop_mv",
    "edges",
    "lag_periods",
    "order_errors",
    "read_instants",
    "read_waveform",
    "sample_at",
    "sfdr",
    "worst_cell",
]
