from pathlib import Path
from typing import NamedTuple

import numpy as np

from .samples import crossings, sample_at
from .waveform import MeasurementError, differential, read_waveform

READ_MARGIN = 50e-12


class Record(NamedTuple):
    edges: np.ndarray
    u: np.ndarray
    y: np.ndarray
    waveform: dict


def clocked_record(path, release, read_margin=READ_MARGIN):
    """Input at each sampling instant and output at the end of each read phase, from the
    first clock edge after reset release: y[n] is read out just before edge n, u[n] is
    sampled when smpb rises after edge n."""
    wave = read_waveform(Path(path))
    time = wave["time"]
    clock = wave["v(clk)"]
    level = 0.5 * clock.max()

    edges = crossings(time, clock, level)
    edges = edges[edges > release]
    sampling = crossings(time, wave["v(xdut.smpb)"], level)
    if edges.size < 2 or sampling.size < edges.size - 1:
        raise MeasurementError(f"{path}: {edges.size} clock edges and {sampling.size} sampling edges")

    # an edge with no sampling edge after it ends the record
    instants = []
    for edge in edges:
        later = sampling[(sampling > edge) & (sampling < edge + 2e-9)]
        if later.size == 0:
            break
        instants.append(later[0])
    edges = edges[:len(instants)]

    u = sample_at(time, wave["v(vd)"], np.array(instants))
    y = sample_at(time, differential(wave, "v(out_p)", "v(out_n)"), edges - read_margin)
    return Record(edges, u, y, wave)
