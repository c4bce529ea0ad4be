# ---------------------------------------------------------------------------
# linearity.py   code transitions, DNL and INL from a ramp
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from viomonitor.codes import RecordError, read_columns

MAX_FALLBACK = 4


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def integer_codes(codes, bits: int) -> np.ndarray:
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"codes must be a non-empty 1-D sequence, got shape {values.shape}")
    if not np.isfinite(values).all():
        index = int(np.argmax(~np.isfinite(values)))
        raise RecordError(f"code {index} is {values[index]}, not a number")
    if (values != np.round(values)).any():
        index = int(np.argmax(values != np.round(values)))
        raise RecordError(f"code {index} is {values[index]}, not an integer")
    top = 2**bits - 1
    outside = (values < 0) | (values > top)
    if outside.any():
        index = int(np.argmax(outside))
        raise RecordError(f"code {index} is {values[index]:.0f}, outside 0 to {top}")
    return values.astype(int)


def _checked_transitions(transitions) -> np.ndarray:
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise RecordError(f"at least 3 transitions are needed, got shape {levels.shape}")
    if (levels.size + 1) & levels.size:
        raise RecordError(f"{levels.size} transitions is not 2^bits - 1")
    if not np.isfinite(levels).all():
        raise RecordError("transitions hold a value that is not a number")
    if (np.diff(levels) < 0).any():
        code = int(np.argmax(np.diff(levels) < 0)) + 2
        raise RecordError(f"transition into code {code} lies below the one before it")
    if not levels[-1] > levels[0]:
        raise RecordError("first and last transitions are equal, there is no span")
    return levels


# ---------------------------------------------------------------------------
# Transitions
# ---------------------------------------------------------------------------
def transitions_from_ramp(inputs, codes, bits: int = 7, max_fallback: int = MAX_FALLBACK) -> np.ndarray:
    """Transition levels T(1) to T(2^bits - 1) of a monotonic ramp, in input units.

    T(k) is taken where the count of samples below code k ends, midway between
    that sample and the next, so a code that never appears has zero width. The
    ramp must start at code 0 and end at the top code. A falling ramp is
    reversed first. A code that falls more than max_fallback below the highest
    code seen so far stops the measurement, because a monotonic ramp cannot
    give it (the bit order is swapped, or the record is not a ramp).
    """
    if bits < 2:
        raise ValueError("bits must be at least 2")
    levels = np.asarray(inputs, dtype=float)
    values = integer_codes(codes, bits)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise RecordError(f"{levels.size} inputs for {values.size} codes")
    if not np.isfinite(levels).all():
        raise RecordError("inputs hold a value that is not a number")
    if values.size < 2**bits:
        raise RecordError(f"{values.size} samples cannot resolve {2**bits} codes")

    # direction
    steps = np.diff(levels)
    if (steps < 0).all():
        levels, values, steps = levels[::-1], values[::-1], -steps[::-1]
    if not (steps > 0).all():
        index = int(np.argmax(steps <= 0)) + 1
        raise RecordError(f"input at sample {index} does not continue the ramp")

    # span
    top = 2**bits - 1
    if values[0] != 0:
        raise RecordError(f"ramp starts at code {values[0]}, not 0, so it does not span the codes")
    if values[-1] != top:
        raise RecordError(f"ramp ends at code {values[-1]}, not {top}, so the record is cut or short")

    # monotonicity
    fallback = np.maximum.accumulate(values) - values
    if (fallback > max_fallback).any():
        index = int(np.argmax(fallback > max_fallback))
        raise RecordError(
            f"code {values[index]} at sample {index} lies {fallback[index]} below an earlier code "
            "on a rising ramp (bit order swapped?)"
        )

    below = np.searchsorted(np.sort(values), np.arange(1, top + 1))
    return (levels[below - 1] + levels[below]) / 2


# ---------------------------------------------------------------------------
# DNL and INL
# ---------------------------------------------------------------------------
def dnl_inl(transitions) -> Linearity:
    """DNL and INL in LSB against the endpoint fit through T(1) and T(2^bits - 1).

    dnl[i] belongs to code i + 1 and covers the inner codes 1 to 2^bits - 2.
    inl[i] belongs to the transition into code i + 1, for codes 1 to
    2^bits - 1, so the first and last are zero by the fit.
    """
    levels = _checked_transitions(transitions)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return Linearity(dnl, inl)


def missing_codes(transitions) -> int:
    """Inner codes of zero width."""
    levels = _checked_transitions(transitions)
    return int(np.count_nonzero(np.diff(levels) == 0))


def figures(transitions) -> dict[str, float]:
    """Worst DNL and INL either way, with the missing-code count."""
    dnl, inl = dnl_inl(transitions)
    return {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(inl.max()),
        "inl_min_lsb": float(inl.min()),
        "missing_codes": missing_codes(transitions),
    }


# ---------------------------------------------------------------------------
# Ramp files
# ---------------------------------------------------------------------------
def read_ramp(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Input and code columns of a text file, one sample a line, # for comments."""
    table = read_columns(path, 2, "samples")
    return table[:, 0], table[:, 1]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.linearity", description="DNL and INL of a ramp record.")
    parser.add_argument("record")
    parser.add_argument("--bits", type=int, default=7)
    options = parser.parse_args(argv)
    try:
        inputs, codes = read_ramp(options.record)
        results = figures(transitions_from_ramp(inputs, codes, options.bits))
    except RecordError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
