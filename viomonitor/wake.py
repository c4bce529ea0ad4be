# ---------------------------------------------------------------------------
# wake.py   wake-up time and codes of a whole-converter record
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from viomonitor.codes import (
    BIT_COLUMNS,
    CODES,
    CURRENT_COLUMN,
    LATENCY_TICKS,
    LOGIC_FLOOR,
    PIN_COLUMN,
    REFERENCE_COLUMN,
    TICK,
    Conversion,
    RecordError,
    decode_codes,
    ideal_code,
    read_record,
    sample_inputs,
)

WAKE_COLUMNS = ("time", "pd", "valid", *BIT_COLUMNS, CURRENT_COLUMN, REFERENCE_COLUMN, PIN_COLUMN)
WAKE_CODES   = 3
TOLERANCE    = 1


@dataclass
class WakeResult:
    release: float
    conversions: list[Conversion]
    tolerance: int
    pin_voltage: float

    @property
    def wake_time(self) -> float:
        return self.conversions[0].valid_time - self.release

    @property
    def wrong(self) -> list[Conversion]:
        return [conversion for conversion in self.conversions if conversion.error > self.tolerance]


# ---------------------------------------------------------------------------
# Power-down release
# ---------------------------------------------------------------------------
def release_time(record: dict[str, np.ndarray]) -> float:
    """Time of the one falling 50% crossing of pd, the record starting in power-down."""
    time, pd = record["time"], record["pd"]
    level = float(pd.max())
    if not level > LOGIC_FLOOR:
        raise RecordError(f"pd peaks at {level:.3g} V, the record never starts in power-down")
    threshold = level / 2
    if not pd[0] > threshold:
        raise RecordError(f"pd starts at {pd[0]:.3g} V, below {threshold:.3g} V, so it is not in power-down")
    above = pd > threshold
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if falls.size != 1 or rises.size != 0:
        raise RecordError(f"pd falls {falls.size} and rises {rises.size} times, one fall and no rise expected")
    index = int(falls[0])
    fraction = (threshold - pd[index]) / (pd[index + 1] - pd[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# ---------------------------------------------------------------------------
# Wake measurement
# ---------------------------------------------------------------------------
def measure_wake(
    record: dict[str, np.ndarray],
    codes: int = WAKE_CODES,
    latency_ticks: float = LATENCY_TICKS,
    tick: float = TICK,
    tolerance: int = TOLERANCE,
    logic_high: float | None = None,
) -> WakeResult:
    """Release time and every conversion flagged valid, each with its ideal code.

    The record must hold at least `codes` complete valid pulses, all after the
    release. A valid pulse still high at the end of the record is not judged.
    Ideal codes are taken against the IREF pin current at each sampling
    instant, and the pin voltage is read at the last one.
    """
    if codes < 1:
        raise ValueError("at least one code is needed")
    release = release_time(record)
    valid_times, found = decode_codes(record, logic_high)

    # order of events
    early = valid_times[valid_times <= release]
    if early.size:
        raise RecordError(f"valid rises at {early[0] * 1e6:.4f} us, before the release at {release * 1e6:.4f} us")
    if valid_times.size < codes:
        raise RecordError(f"record holds {valid_times.size} valid codes, at least {codes} expected")

    # ideal codes at each sampling instant
    time = record["time"]
    sample_times = valid_times - latency_ticks * tick
    if sample_times[0] < time[0]:
        raise RecordError(f"the first code was sampled at {sample_times[0] * 1e6:.4f} us, before the record starts")
    currents, references = sample_inputs(record, sample_times)
    ideals = ideal_code(currents, references / CODES)
    conversions = [
        Conversion(
            float(valid_times[n]), float(sample_times[n]), float(currents[n]), int(ideals[n]), int(found[n]), float(references[n])
        )
        for n in range(valid_times.size)
    ]
    pin_voltage = float(np.interp(sample_times[-1], time, record[PIN_COLUMN]))
    return WakeResult(release, conversions, tolerance, pin_voltage)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.wake", description="Wake-up time of a wrdata record.")
    parser.add_argument("record")
    parser.add_argument("--codes", type=int, default=WAKE_CODES)
    parser.add_argument("--latency-ticks", type=float, default=LATENCY_TICKS)
    parser.add_argument("--tick-ns", type=float, default=62.5)
    options = parser.parse_args(argv)
    if options.codes < 1:
        parser.error("--codes must be at least 1")

    try:
        record = read_record(options.record, required=WAKE_COLUMNS)
        result = measure_wake(
            record,
            codes=options.codes,
            latency_ticks=options.latency_ticks,
            tick=options.tick_ns * 1e-9,
        )
    except RecordError as error:
        print(f"wake error: {error}", file=sys.stderr)
        return 1

    # report
    print(f"release at {result.release * 1e6:.4f} us")
    print(f"{'time_us':>9}  {'input_na':>9}  {'iref_na':>9}  {'ideal':>5}  {'code':>4}  {'diff':>4}")
    for conversion in result.conversions:
        print(
            f"{conversion.valid_time * 1e6:>9.4f}  {conversion.current * 1e9:>9.2f}  {conversion.reference * 1e9:>9.2f}  "
            f"{conversion.ideal:>5}  {conversion.code:>4}  {conversion.error:>4}"
        )
    print(f"iref_pin_v = {result.pin_voltage:.4f}")

    # A wrong code voids the wake time, because the converter is not awake.
    # signoff quotes the first log line that holds the word error.
    if result.wrong:
        first = result.wrong[0]
        print(
            f"wake error: code {first.code} at {first.valid_time * 1e6:.4f} us is {first.error} from ideal {first.ideal}, "
            f"more than {result.tolerance}",
            file=sys.stderr,
        )
        return 1
    print(f"wake_us = {result.wake_time * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
