#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, clocked_record, droop_mv

RESET_RELEASE = 11e-9
PERIOD = 5e-9
STALLS = 2


def main():
    record = clocked_record(Path(os.environ["SIGNOFF_DIR"]) / "droop.txt", RESET_RELEASE)
    gaps = np.flatnonzero(np.diff(record.edges) > 1.5 * PERIOD) + 1
    if gaps.size != STALLS:
        raise MeasurementError(f"{gaps.size} clock stalls found, {STALLS} expected")

    # the four read-outs after a stall against the same cells one rotation earlier
    worst = 0.0
    for first in gaps:
        if first < 4 or first + 4 > record.y.size:
            raise MeasurementError(f"stall at edge {first} leaves too few read-outs around it")
        unheld = record.y[first - 4:first]
        held = record.y[first:first + 4]
        worst = max(worst, droop_mv(unheld, held))
    print(f"droop_mv = {worst:.4f}")


if __name__ == "__main__":
    main()
