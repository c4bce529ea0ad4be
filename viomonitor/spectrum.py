# ---------------------------------------------------------------------------
# spectrum.py   SNDR of a coherent sine record
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from viomonitor.codes import RecordError, read_columns
from viomonitor.linearity import integer_codes

LEVEL_DBFS      = -1.0
LEVEL_TOLERANCE = 1.0
MIN_POINTS      = 64


def sndr_db(
    codes,
    cycles: int,
    bits: int = 7,
    level_dbfs: float = LEVEL_DBFS,
    level_tolerance_db: float = LEVEL_TOLERANCE,
) -> float:
    """SNDR in dB of a coherent sine record, without a window.

    The record holds a power-of-two count of codes and exactly cycles periods
    of the sine, with cycles coprime to the length and below half of it. The
    signal is the one bin at cycles, and every other bin but DC counts as
    noise and distortion. The sine must be the largest line and lie within
    level_tolerance_db of level_dbfs, where 0 dBFS is a peak of 2^(bits-1)
    codes. Anything else is not the record that was asked for, and raises.
    """
    values = integer_codes(codes, bits).astype(float)
    points = values.size

    # coherence
    if points < MIN_POINTS or points & (points - 1):
        raise RecordError(f"{points} codes is not a coherent record length (a power of two from {MIN_POINTS})")
    if isinstance(cycles, bool) or not float(cycles).is_integer():
        raise RecordError(f"cycle count {cycles} is not an integer")
    cycles = int(cycles)
    if not 0 < cycles < points // 2:
        raise RecordError(f"cycle count {cycles} is outside 1 to {points // 2 - 1} for {points} codes")
    if math.gcd(cycles, points) != 1:
        raise RecordError(f"cycle count {cycles} shares a factor with {points}, so the record repeats")

    # single-sided power, the Nyquist bin counted once
    spectrum = np.fft.rfft(values) / points
    power = 2 * np.abs(spectrum) ** 2
    power[-1] /= 2
    lines = power[1:]

    # signal
    largest = int(np.argmax(lines)) + 1
    if largest != cycles:
        raise RecordError(f"largest line is at bin {largest}, not at the signal bin {cycles}")
    signal = power[cycles]
    if not signal > 0:
        raise RecordError("record holds no sine")
    level = 10 * math.log10(signal * 2) - 20 * math.log10(2 ** (bits - 1))
    if abs(level - level_dbfs) > level_tolerance_db:
        raise RecordError(f"sine is at {level:.2f} dBFS, {level_dbfs:.2f} dBFS expected")

    noise = float(lines.sum() - signal)
    if not noise > 0:
        raise RecordError("record holds no noise or distortion, so it is not quantised")
    return 10 * math.log10(signal / noise)


# ---------------------------------------------------------------------------
# Code files
# ---------------------------------------------------------------------------
def read_codes(path: str | Path) -> np.ndarray:
    """One code a line, # for comments."""
    return read_columns(path, 1, "codes")[:, 0]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.spectrum", description="SNDR of a coherent sine record.")
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, default=2039)
    parser.add_argument("--bits", type=int, default=7)
    parser.add_argument("--level-dbfs", type=float, default=LEVEL_DBFS)
    options = parser.parse_args(argv)
    try:
        result = sndr_db(read_codes(options.record), options.cycles, options.bits, options.level_dbfs)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
