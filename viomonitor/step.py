# ---------------------------------------------------------------------------
# step.py   first code after each large input step
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from viomonitor.codes import (
    BITS,
    CURRENT_COLUMN,
    LATENCY_TICKS,
    RECORD_COLUMNS,
    REFERENCE_COLUMN,
    RUN_TOLERANCE,
    TICK,
    Conversion,
    RecordError,
    decode_codes,
    ideal_code,
    read_record,
)

STEP_COLUMNS     = RECORD_COLUMNS
STEPS            = 3


@dataclass
class Step:
    before: Conversion
    after: Conversion

    @property
    def error(self) -> int:
        return self.after.error


@dataclass
class StepResult:
    steps: list[Step]
    overrange: list[Conversion]
    step_error_max: int
    worst: Step


# ---------------------------------------------------------------------------
# Step measurement
# ---------------------------------------------------------------------------
def measure_step(
    record: dict[str, np.ndarray],
    steps: int = STEPS,
    latency_ticks: float = LATENCY_TICKS,
    tick: float = TICK,
    logic_high: float | None = None,
) -> StepResult:
    """Worst error of the first code after each step of the input.

    The ideal code of each conversion is taken against the current that
    enters IREF at its sampling instant, full scale being 2**BITS LSB of it.
    A step is a change of more than RUN_TOLERANCE LSB from the conversion
    before, and the first conversion of the record follows no step. A step
    to an input above full scale only prepares the next one, so its code is
    listed apart and not judged. The record must hold exactly the stated
    number of judged steps.
    """
    if steps < 1:
        raise ValueError("at least one step is needed")
    valid_times, codes = decode_codes(record, logic_high)

    # ideal codes at each sampling instant
    time = record["time"]
    sample_times = valid_times - latency_ticks * tick
    if sample_times.size == 0 or sample_times[0] < time[0]:
        raise RecordError("no conversion was sampled inside the record")
    currents = np.interp(sample_times, time, record[CURRENT_COLUMN])
    references = np.interp(sample_times, time, record[REFERENCE_COLUMN])
    if not (references > 0).all():
        raise RecordError(f"the IREF pin current reads {references.min() * 1e6:.3g} uA, so no code is defined")
    lsbs = references / 2**BITS
    ideals = ideal_code(currents, lsbs)
    conversions = [
        Conversion(float(valid_times[n]), float(sample_times[n]), float(currents[n]), int(ideals[n]), int(codes[n]))
        for n in range(valid_times.size)
    ]

    # steps
    found, overrange = [], []
    for before, after, lsb in zip(conversions, conversions[1:], lsbs[1:]):
        if abs(after.current - before.current) <= RUN_TOLERANCE * lsb:
            continue
        if after.current > 2**BITS * lsb:
            overrange.append(after)
        else:
            found.append(Step(before, after))
    if len(found) != steps:
        raise RecordError(f"record holds {len(found)} input steps within full scale, {steps} expected")

    worst = max(found, key=lambda step: step.error)
    return StepResult(found, overrange, worst.error, worst)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.step", description="Step code error of a wrdata record.")
    parser.add_argument("record")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--latency-ticks", type=float, default=LATENCY_TICKS)
    parser.add_argument("--tick-ns", type=float, default=62.5)
    options = parser.parse_args(argv)
    if options.steps < 1:
        parser.error("--steps must be at least 1")

    try:
        record = read_record(options.record, required=STEP_COLUMNS)
        result = measure_step(record, steps=options.steps, latency_ticks=options.latency_ticks, tick=options.tick_ns * 1e-9)
    except RecordError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    # report
    # Codes of overrange inputs are listed in time order with the judged ones.
    rows = [
        (step.after.valid_time, f"{step.before.current * 1e9:>9.2f}  {step.after.current * 1e9:>9.2f}  "
         f"{step.after.ideal:>5}  {step.after.code:>4}  {step.after.error:>5}")
        for step in result.steps
    ]
    rows += [
        (conversion.valid_time, f"{'':>9}  {conversion.current * 1e9:>9.2f}  {'over':>5}  {conversion.code:>4}  {'-':>5}")
        for conversion in result.overrange
    ]
    print(f"{'time_us':>9}  {'from_na':>9}  {'to_na':>9}  {'ideal':>5}  {'code':>4}  {'error':>5}")
    for when, text in sorted(rows):
        print(f"{when * 1e6:>9.4f}  {text}")
    if result.overrange:
        print(f"overrange_code_min = {min(conversion.code for conversion in result.overrange)}")
    print(f"step_error_max = {result.step_error_max}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
