#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, carry_cubic, clocked_record

RESET_RELEASE = 16e-9


def main():
    record = clocked_record(Path(os.environ["SIGNOFF_DIR"]) / "carry.txt", RESET_RELEASE)
    result = carry_cubic(record.u, record.y)
    print(f"carry_pct = {result.carry * 100:.4f}")
    print(f"carry_cubic_pct_per_v2 = {result.cubic * 100:.3f}")
    print(f"memory_pct = {result.memory * 100:.4f}")
    print(f"carry_fit_rms_uv = {result.rms * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"carry: {error}")
