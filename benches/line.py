#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import carry_over, clocked_record, order_errors, sampling_delay

RESET_RELEASE = 16e-9
DISCARD = 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--print", dest="table", metavar="FOLDER",
                        help="print the delayed samples beside the input")
    args = parser.parse_args()
    folder = Path(args.table or os.environ["SIGNOFF_DIR"])
    record = clocked_record(folder / "line.txt", RESET_RELEASE)
    sampling = sampling_delay(record, discard=DISCARD)
    u, y, fit = sampling.u, sampling.y, sampling.fit
    errors = order_errors(u, y, discard=DISCARD)

    # The carry-over fit assumes a line that delivers its samples in order. With order
    # errors it is left out and says so; with none, a failed fit stops the script.
    carry = carry_over(record, discard=DISCARD) if errors == 0 else None
    if args.table:
        print(f"{'edge_ns':>8} {'input_mv':>9} {'output_mv':>10} {'input_3_periods_before_mv':>26}")
        for n in range(DISCARD, len(u)):
            print(f"{record.edges[n] * 1e9:8.2f} {u[n] * 1e3:9.1f} {y[n] * 1e3:10.1f} {u[n - 3] * 1e3:26.1f}")
    if args.table and carry:
        print(f"carry-over fitted with the sampling delay at {carry.delay * 1e12:.0f} ps")
        print(f"{'cell':>4} {'gain':>8} {'carry_over_pct':>15} {'standard_error_pct':>19} "
              f"{'memory_pct':>11} {'offset_mv':>10}")
        cells = carry.fit
        for cell in range(cells.gains.size):
            print(f"{cell:4d} {cells.gains[cell]:8.4f} {cells.carries[cell] * 100:15.3f} "
                  f"{cells.carry_errors[cell] * 100:19.3f} {cells.memories[cell] * 100:11.3f} "
                  f"{cells.offsets[cell] * 1e3:10.3f}")
    print(f"lag_periods = {fit.lag}")
    print(f"order_errors = {errors}")
    print(f"gain = {fit.gain:.4f}")
    print(f"sampling_delay_ps = {sampling.delay * 1e12:.0f}")
    if carry is None:
        print(f"carry-over not fitted: {errors} samples out of order", file=sys.stderr)
        return
    print(f"carry_over_pct = {carry.fit.carry_pct:.3f}")
    print(f"carry_over_spread_pct = {carry.fit.carry_spread_pct:.3f}")


if __name__ == "__main__":
    main()
