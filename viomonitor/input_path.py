# ---------------------------------------------------------------------------
# input_path.py   held-current harmonics of the conveyor and S/H 1
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from viomonitor.characterise import (
    CharacterisationError,
    environment,
    operating_deck,
    operating_parameters,
    operating_vectors,
    read_table,
    run_deck,
    small_signal_deck,
    small_signal_parameters,
)
from viomonitor.model import ParameterError, held_record
from viomonitor.power import assemble

DECK         = "benches/input_path.sp"
SAMPLES      = 16
LEAD         = 1
FIRST_SAMPLE = 0.5e-6
PERIOD       = 1e-6
TICK         = 62.5e-9
MIDDLE       = 5e-6
AMPLITUDE    = 5e-6 * 10 ** (-1 / 20)
HOLD_TICKS   = (3.0, 8.0)
CLEAR_DB     = 20.0
FLOOR        = 1e-15
HELD_COLUMN  = "i(vsh)"

# Cycles in 16 samples, and the bins where the second and third harmonics land
RECORDS = {7: (2, 5), 1: (2, 3)}


class InputPathError(ValueError):
    """A held-current record that cannot be measured: missing, short or garbled."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def checked(record, cycles: int) -> np.ndarray:
    """A 16-sample record of one coherent sine, or InputPathError."""
    if cycles not in RECORDS:
        raise InputPathError(f"no record of {cycles} cycles is defined, only {sorted(RECORDS)}")
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise InputPathError(f"record is not numeric ({error})") from None
    if values.ndim != 1 or values.size != SAMPLES:
        raise InputPathError(f"record holds {values.size} samples, {SAMPLES} expected")
    if not np.isfinite(values).all():
        raise InputPathError("record holds a value that is not a number")

    # the sine must stand clear of every other line
    lines = np.abs(np.fft.fft(values))[1 : SAMPLES // 2 + 1]
    signal = lines[cycles - 1]
    others = np.delete(lines, cycles - 1)
    if not signal > 0 or signal < 10 ** (CLEAR_DB / 20) * others.max():
        raise InputPathError(f"the line at bin {cycles} is not {CLEAR_DB:g} dB above every other, so the record is garbled")
    return values


def decibels(ratio: float) -> float:
    """20 log10 of an amplitude ratio, floored so that a clean line reads -300 dBc."""
    return 20 * math.log10(max(float(ratio), FLOOR))


def harmonics_dbc(record, cycles: int) -> tuple[float, float]:
    """Second and third harmonics in dBc, at the bins where they alias."""
    values = checked(record, cycles)
    spectrum = np.abs(np.fft.fft(values))
    second, third = RECORDS[cycles]
    return tuple(decibels(spectrum[bin] / spectrum[cycles]) for bin in (second, third))


def worst_dbc(values) -> float:
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise InputPathError(f"no finite harmonic among {values}")
    return max(values)


def phase_order(record, cycles: int) -> np.ndarray:
    """Samples sorted by the sine's phase, so the 7-cycle record reads like the 1-cycle one.

    Sample n of a record of c cycles sits at phase 2 pi c n / 16. For c coprime
    to 16 that is every phase once, so a static curve gives both records the
    same samples and only the lag tells them apart.
    """
    values = checked(record, cycles)
    ordered = np.empty_like(values)
    ordered[(cycles * np.arange(SAMPLES)) % SAMPLES] = values
    return ordered


def lag_share(fast, slow) -> dict[str, float]:
    """Harmonics of the 7-cycle record less the 1-cycle one, in dBc, and the lag that parts them."""
    fast_line = np.fft.fft(phase_order(fast, 7))
    slow_line = np.fft.fft(phase_order(slow, 1))
    difference = np.abs(fast_line - slow_line)
    carrier = abs(slow_line[1])
    turn = math.remainder(float(np.angle(fast_line[1]) - np.angle(slow_line[1])), 2 * math.pi)
    omega = 2 * math.pi * (7 - 1) / (SAMPLES * PERIOD)
    return {
        "lag_h2_dbc": decibels(difference[2] / carrier),
        "lag_h3_dbc": decibels(difference[3] / carrier),
        "lag_ns": -turn / omega * 1e9,
    }


def figures(records: dict[int, np.ndarray], prefix: str = "") -> dict[str, float]:
    results = {}
    for cycles in RECORDS:
        second, third = harmonics_dbc(records.get(cycles), cycles)
        results[f"{prefix}h2_{cycles}_dbc"] = second
        results[f"{prefix}h3_{cycles}_dbc"] = third
    results[f"{prefix}harmonic_dbc"] = worst_dbc([results[f"{prefix}h2_7_dbc"], results[f"{prefix}h3_7_dbc"]])
    share = lag_share(records[7], records[1])
    return results | {f"{prefix}{name}": value for name, value in share.items()}


# ---------------------------------------------------------------------------
# Transistor and model records
# ---------------------------------------------------------------------------
def held_currents(table: dict[str, np.ndarray], lead: int = LEAD) -> np.ndarray:
    """Mean held current after each sampling instant, lead samples first.

    Sample m of the run is taken at FIRST_SAMPLE + m us and read over the
    transfer ticks that follow, which slice 2's S/H samples at their end. The
    transfer's first edge moves the held current by a few nA, so its first
    tick is left out.
    """
    time, current = table["time"], table[HELD_COLUMN]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise InputPathError("the run's time axis is empty or runs backwards")
    values = []
    for m in range(lead + SAMPLES):
        start, stop = (FIRST_SAMPLE + m * PERIOD + tick * TICK for tick in HOLD_TICKS)
        if start < time[0] or stop > time[-1]:
            raise InputPathError(f"the run ends at {time[-1]:.4g} s, before the hold of sample {m - lead} ends")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        values.append(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))
    return np.array(values)


def model_records(parameters: dict) -> dict[int, np.ndarray]:
    """The model's held currents for the inputs that the deck applies."""
    records = {}
    for cycles in RECORDS:
        phase = 2 * math.pi * cycles * np.arange(SAMPLES) / SAMPLES
        omega = 2 * math.pi * cycles / (SAMPLES * PERIOD)
        photo = MIDDLE + AMPLITUDE * np.sin(phase)
        slope = AMPLITUDE * omega * np.cos(phase)
        records[cycles] = held_record(parameters, photo, slope)
    return records


def run_transistors(settings: dict[str, str], folder: Path) -> tuple[dict[int, np.ndarray], float, float]:
    found = settings | {"PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    seconds = run_deck("input_path", assemble(DECK, found), folder)
    records, settling = {}, 0.0
    for cycles in RECORDS:
        held = held_currents(read_table(folder / f"held_{cycles}.txt", [HELD_COLUMN]))
        # sample -1 and sample 15 share a phase, so their gap shows what is left of the start
        settling = max(settling, abs(held[LEAD - 1] - held[-1]))
        records[cycles] = held[LEAD:]
    return records, settling, seconds


def characterisation(settings: dict[str, str], folder: Path) -> tuple[dict, float]:
    """The conveyor curve and both lag tables, from the characterisation's own decks."""
    seconds = run_deck("operating", operating_deck(settings), folder)
    operating = read_table(folder / "operating.txt", operating_vectors())
    parameters = {"corner": settings["SIGNOFF_CORNER"]} | operating_parameters(operating)
    seconds += run_deck("small_signal", small_signal_deck(settings, noise=False), folder)
    parameters |= small_signal_parameters(folder, operating, noise=False)
    (folder / "input_path_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters, seconds


def main() -> int:
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        records, settling, transistor_seconds = run_transistors(settings, folder)
        results = figures(records)
        parameters, model_seconds = characterisation(settings, folder)
        results |= figures(model_records(parameters), "model_")
    except (InputPathError, CharacterisationError, ParameterError) as error:
        print(f"input_path: {error}", file=sys.stderr)
        return 1

    print(
        f"input_path: transistor run {transistor_seconds:.0f} s, characterisation {model_seconds:.0f} s",
        file=sys.stderr,
    )
    for cycles in RECORDS:
        held = " ".join(f"{value * 1e6:.5f}" for value in records[cycles])
        print(f"input_path: held currents of {cycles} cycles, uA: {held}", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"settling_na = {settling * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
