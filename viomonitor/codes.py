# ---------------------------------------------------------------------------
# codes.py   converter codes from ngspice wrdata records
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Converter constants
# ---------------------------------------------------------------------------
BITS          = 7
CODES         = 2**BITS
CODE_MAX      = CODES - 1
TICK          = 62.5e-9
LATENCY_TICKS = 53
LSB           = 78.125e-9
RUN_TOLERANCE = 0.1
GARBLE_LOW    = 0.2
GARBLE_HIGH   = 0.8
LOGIC_FLOOR   = 0.5

BIT_COLUMNS      = tuple(f"code{bit}" for bit in range(BITS))
CURRENT_COLUMN   = "i(vsense)"
REFERENCE_COLUMN = "i(vref)"
PIN_COLUMN       = "iref"
RECORD_COLUMNS   = ("time", "valid", *BIT_COLUMNS, CURRENT_COLUMN, REFERENCE_COLUMN, PIN_COLUMN)


class RecordError(ValueError):
    """A record that cannot be measured: missing, short, cut or garbled."""


# ---------------------------------------------------------------------------
# Record reading
# ---------------------------------------------------------------------------
def column_key(name: str) -> str:
    """Column name as used in a record: v(x) and x both give x, x#branch gives i(x)."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        return key[2:-1]
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    return key


def read_columns(path: str | Path, count: int, unit: str) -> np.ndarray:
    """Numeric table of count columns, one row a line, # for comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from error
    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: last line is not terminated, the record was cut")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != count:
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, {count} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    if not rows:
        raise RecordError(f"{path}: no {unit}")
    return np.array(rows)


def read_record(path: str | Path, required: tuple[str, ...] = RECORD_COLUMNS) -> dict[str, np.ndarray]:
    """Read a wrdata table (header line first) into columns keyed by column_key."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from error

    if not text.strip():
        raise RecordError(f"{path}: empty file")

    # A record cut inside its last number still has every field, so only the
    # missing newline shows it. ngspice ends every row with one.
    if not text.endswith("\n"):
        raise RecordError(f"{path}: last line is not terminated, the record was cut")

    lines = text.rstrip("\n").split("\n")

    # header
    names = lines[0].split()
    keys = [column_key(name) for name in names]
    if not keys:
        raise RecordError(f"{path}: header line is blank")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise RecordError(f"{path}: first line is numeric, header missing (wr_vecnames not set?)")
    duplicates = sorted({key for key in keys if keys.count(key) > 1})
    if duplicates:
        raise RecordError(f"{path}: duplicate columns {duplicates} (wr_singlescale not set?)")
    missing = [key for key in required if key not in keys]
    if missing:
        raise RecordError(f"{path}: missing columns {missing}")

    # rows
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(keys):
            raise RecordError(f"{path}: line {number} has {len(row)} fields, {len(keys)} expected")
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} data rows, at least 2 needed")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        table = None
    if table is None or not np.isfinite(table).all():
        for number, row in enumerate(rows, start=2):
            for token in row:
                try:
                    value = float(token)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise RecordError(f"{path}: line {number} holds non-numeric value {token!r}")

    columns = {key: table[:, index] for index, key in enumerate(keys)}

    # time axis
    if "time" in columns:
        steps = np.diff(columns["time"])
        if (steps <= 0).any():
            number = int(np.argmax(steps <= 0)) + 3
            raise RecordError(f"{path}: time does not increase at line {number}")
    return columns


# ---------------------------------------------------------------------------
# Code decoding
# ---------------------------------------------------------------------------
def _crossings(time: np.ndarray, values: np.ndarray, threshold: float, rising: bool) -> np.ndarray:
    above = values > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_codes(record: dict[str, np.ndarray], logic_high: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Valid rising-edge times and the codes presented with them.

    The logic level defaults to the maximum of the valid column. Bits are
    sampled at the middle of each valid pulse and assembled by column name
    with code6 as the MSB.
    """
    time = record["time"]
    valid = record["valid"]
    level = float(valid.max()) if logic_high is None else float(logic_high)
    if not level > LOGIC_FLOOR:
        raise RecordError(f"logic level {level:.3g} V is too low, valid never asserted")

    # valid pulses
    rises = _crossings(time, valid, level / 2, rising=True)
    falls = _crossings(time, valid, level / 2, rising=False)
    if rises.size == 0:
        raise RecordError("valid never rises")

    # A pulse still high at the end of the record has no middle, so it is
    # dropped. A short record is caught by the level count of the caller.
    ends = np.searchsorted(falls, rises)
    complete = ends < falls.size
    rises = rises[complete]
    middles = (rises + falls[ends[complete]]) / 2

    # bits
    codes = np.zeros(rises.size, dtype=int)
    for bit in range(BITS):
        name = f"code{bit}"
        volts = np.interp(middles, time, record[name])
        garbled = (volts > GARBLE_LOW * level) & (volts < GARBLE_HIGH * level)
        if garbled.any():
            first = int(np.argmax(garbled))
            raise RecordError(
                f"{name} is {volts[first]:.3f} V at {middles[first] * 1e6:.4f} us, "
                f"between {GARBLE_LOW:.0%} and {GARBLE_HIGH:.0%} of {level:.3f} V"
            )
        codes |= (volts > level / 2).astype(int) << bit
    return rises, codes


# ---------------------------------------------------------------------------
# Static measurement
# ---------------------------------------------------------------------------
def ideal_code(current, lsb=LSB):
    """Ideal code of an input current, floor(I / LSB) clipped to the code range."""
    return np.clip(np.floor(np.asarray(current) / np.asarray(lsb)), 0, CODE_MAX).astype(int)


def sample_inputs(record: dict[str, np.ndarray], sample_times: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Input and IREF pin currents at the sampling instants.

    The converter measures the input against the current that enters IREF,
    so the LSB of each conversion is that current over 2**BITS.
    """
    time = record["time"]
    currents = np.interp(sample_times, time, record[CURRENT_COLUMN])
    references = np.interp(sample_times, time, record[REFERENCE_COLUMN])
    if not (references > 0).all():
        first = float(sample_times[int(np.argmax(~(references > 0)))])
        raise RecordError(f"IREF pin current is not positive at {first * 1e6:.4f} us")
    return currents, references


@dataclass
class Conversion:
    valid_time: float
    sample_time: float
    current: float
    ideal: int
    code: int
    reference: float = math.nan

    @property
    def error(self) -> int:
        return abs(self.code - self.ideal)


@dataclass
class Level:
    index: int
    judged: Conversion
    settling: list[Conversion] = field(default_factory=list)

    @property
    def current(self) -> float:
        return self.judged.current

    @property
    def error(self) -> int:
        return self.judged.error


@dataclass
class StaticResult:
    levels: list[Level]
    code_error_max: int
    worst: Conversion
    pin_current: float = math.nan
    pin_voltage: float = math.nan


def measure_static(
    record: dict[str, np.ndarray],
    levels: int,
    latency_ticks: float = LATENCY_TICKS,
    tick: float = TICK,
    logic_high: float | None = None,
) -> StaticResult:
    """Worst code error over runs of equal DC input, one judged conversion each.

    A run is judged at its last conversion, and any earlier ones in it are
    settling conversions that are left out (the deck holds its first level
    through the first conversion after power-down release). The record must
    hold exactly the stated number of levels. Each ideal code is taken
    against the IREF pin current at its sampling instant, and the pin's
    current and voltage are averaged over the judged conversions.
    """
    if levels < 1:
        raise ValueError("at least one level is needed")
    valid_times, codes = decode_codes(record, logic_high)

    # Conversions sampled before the record starts belong to no known input
    # and are left out.
    time = record["time"]
    sample_times = valid_times - latency_ticks * tick
    inside = sample_times >= time[0]
    currents, references = sample_inputs(record, sample_times)
    ideals = ideal_code(currents, references / CODES)
    conversions = [
        Conversion(
            float(valid_times[n]), float(sample_times[n]), float(currents[n]), int(ideals[n]), int(codes[n]), float(references[n])
        )
        for n in np.flatnonzero(inside)
    ]

    # runs of equal input
    runs: list[list[Conversion]] = []
    for conversion in conversions:
        if runs and abs(conversion.current - runs[-1][0].current) <= RUN_TOLERANCE * conversion.reference / CODES:
            runs[-1].append(conversion)
        else:
            runs.append([conversion])
    found = [Level(index, run[-1], run[:-1]) for index, run in enumerate(runs)]

    # completeness
    if len(found) != levels:
        raise RecordError(f"record holds {len(found)} input levels, {levels} expected")

    worst = max((level.judged for level in found), key=lambda conversion: conversion.error)

    # IREF pin
    judged_times = np.array([level.judged.sample_time for level in found])
    pin_current = float(np.mean([level.judged.reference for level in found]))
    pin_voltage = float(np.mean(np.interp(judged_times, time, record[PIN_COLUMN])))
    return StaticResult(found, worst.error, worst, pin_current, pin_voltage)
