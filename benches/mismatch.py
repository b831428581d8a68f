#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, cell_fit, clocked_record

RESET_RELEASE = 11e-9
LAG = 3

# output index of the first read-out of each level, four cells each
LOWER = 8
UPPER = 16


def main():
    record = clocked_record(Path(os.environ["SIGNOFF_DIR"]) / "mismatch.txt", RESET_RELEASE)
    if record.y.size < UPPER + 4:
        raise MeasurementError(f"{record.y.size} output samples, {UPPER + 4} needed")

    # the two groups lie a whole number of rotations apart, so cell k is sample k of each
    counted = np.r_[LOWER:LOWER + 4, UPPER:UPPER + 4]
    fit = cell_fit(record.u[counted - LAG], record.y[counted], phase=(LOWER - LAG) % 4)
    print(f"offset_mv = {fit.offset_mv:.4f}")
    print(f"gain_spread_pct = {fit.gain_spread_pct:.4f}")


if __name__ == "__main__":
    main()
