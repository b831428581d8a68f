#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, cell_fit, clocked_record

RESET_RELEASE = 11e-9
DISCARD = 8
COUNTED = 24
LAG = 3


def main():
    record = clocked_record(Path(os.environ["SIGNOFF_DIR"]) / "mismatch.txt", RESET_RELEASE)
    last = DISCARD + COUNTED
    if record.y.size < last:
        raise MeasurementError(f"{record.y.size} output samples, {last} needed")

    # cell k samples at record edge k mod 4, the ring being at 0001 when reset is released
    x = record.u[DISCARD - LAG:last - LAG]
    y = record.y[DISCARD:last]
    fit = cell_fit(x, y, phase=(DISCARD - LAG) % 4)
    print(f"offset_mv = {fit.offset_mv:.4f}")
    print(f"gain_spread_pct = {fit.gain_spread_pct:.4f}")


if __name__ == "__main__":
    main()
