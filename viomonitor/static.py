# ---------------------------------------------------------------------------
# static.py   worst code error of a whole-converter record
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys

from viomonitor.codes import LATENCY_TICKS, RecordError, measure_static, read_record


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.static", description="Static code error of a wrdata record.")
    parser.add_argument("record")
    parser.add_argument("--levels", type=int, default=16)
    parser.add_argument("--latency-ticks", type=float, default=LATENCY_TICKS)
    parser.add_argument("--tick-ns", type=float, default=62.5)
    options = parser.parse_args(argv)
    if options.levels < 1:
        parser.error("--levels must be at least 1")

    try:
        record = read_record(options.record)
        result = measure_static(
            record,
            levels=options.levels,
            latency_ticks=options.latency_ticks,
            tick=options.tick_ns * 1e-9,
        )
    except RecordError as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    # report
    print(f"{'level':>5}  {'time_us':>9}  {'input_na':>9}  {'iref_na':>9}  {'ideal':>5}  {'code':>4}  {'error':>5}")
    for level in result.levels:
        conversion = level.judged
        print(
            f"{level.index:>5}  {conversion.valid_time * 1e6:>9.4f}  {conversion.current * 1e9:>9.2f}  "
            f"{conversion.reference * 1e9:>9.2f}  {conversion.ideal:>5}  {conversion.code:>4}  {conversion.error:>5}"
        )
    print(f"iref_pin_ua = {result.pin_current * 1e6:.4f}")
    print(f"iref_pin_v = {result.pin_voltage:.4f}")
    print(f"code_error_max = {result.code_error_max}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
