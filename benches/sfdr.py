#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, clocked_record, harmonic_dbc, sfdr

RESET_RELEASE = 11e-9
DISCARD = 8
POINTS = 64


def main():
    record = clocked_record(Path(os.environ["SIGNOFF_DIR"]) / "sfdr.txt", RESET_RELEASE)
    fundamental = int(round(record.waveform["v(bin)"][0]))
    counted = record.y[DISCARD:DISCARD + POINTS]
    if counted.size != POINTS:
        raise MeasurementError(f"{counted.size} counted samples, {POINTS} needed")
    result = sfdr(counted, fundamental, POINTS)
    print(f"sfdr_dbc = {result.dbc:.2f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"hd3_dbc = {harmonic_dbc(counted, fundamental, 3, POINTS):.2f}")


if __name__ == "__main__":
    main()
