#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, cell_fit, column, read_waveform, sample_at

PERIOD = 5e-9
SAMPLING = 0.1e-9
READ_MARGIN = 0.2e-9
CELLS = 4
COUNTED = (range(4, 12), range(20, 28))


def main():
    waveform = read_waveform(Path(os.environ["SIGNOFF_DIR"]) / "array.txt")
    time = column(waveform, "time")

    # sample n is taken by cell n mod 4 at edge n + 1 and read out before edge n + 4
    n = np.concatenate([np.arange(block.start, block.stop) for block in COUNTED])
    u = sample_at(time, column(waveform, "v(vd)"), (n + 1) * PERIOD + SAMPLING)
    readouts = {cell: sample_at(time, column(waveform, f"hd{cell}"), (n + 4) * PERIOD - READ_MARGIN)
                for cell in range(CELLS)}
    y = np.array([readouts[sample % CELLS][index] for index, sample in enumerate(n)])
    if np.ptp(u) < 0.1:
        raise MeasurementError(f"input levels span only {np.ptp(u):.4f} V")

    fit = cell_fit(u, y, phase=COUNTED[0].start % CELLS)
    for cell, gain in enumerate(fit.gains):
        print(f"gain{cell} = {gain:.6f}")
    print(f"gain = {fit.gains.mean():.6f}")
    print(f"gain_spread_pct = {fit.gain_spread_pct:.4f}")


if __name__ == "__main__":
    main()
