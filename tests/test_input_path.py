# ---------------------------------------------------------------------------
# test_input_path.py   held-current harmonics and the lag's share
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from viomonitor.characterise import CharacterisationError, read_table
from viomonitor.input_path import (
    AMPLITUDE,
    FIRST_SAMPLE,
    HELD_COLUMN,
    LEAD,
    MIDDLE,
    PERIOD,
    SAMPLES,
    TICK,
    InputPathError,
    figures,
    harmonics_dbc,
    held_currents,
    lag_share,
    model_records,
    worst_dbc,
)

CASES = Path(__file__).resolve().parent / "cases"
HELD  = 20e-6
GAIN  = 2.0


def sine_record(cycles, second=0.0, third=0.0, delay=0.0, phase=0.3):
    """Held currents of a sine with harmonics of given amplitude, delayed by delay seconds."""
    theta = 2 * math.pi * cycles * np.arange(SAMPLES) / SAMPLES
    theta = theta - 2 * math.pi * cycles / (SAMPLES * PERIOD) * delay
    amplitude = GAIN * AMPLITUDE
    return (
        HELD
        + amplitude * np.sin(theta)
        + second * amplitude * np.sin(2 * theta + phase)
        + third * amplitude * np.sin(3 * theta - phase)
    )


# ---------------------------------------------------------------------------
# Harmonics
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [7, 1])
def test_known_harmonics_read_in_dbc(cycles):
    record = sine_record(cycles, second=10 ** (-57 / 20), third=10 ** (-63 / 20))
    second, third = harmonics_dbc(record, cycles)
    assert second == pytest.approx(-57, abs=0.01)
    assert third == pytest.approx(-63, abs=0.01)


def test_harmonic_left_out_reads_far_below():
    second, third = harmonics_dbc(sine_record(7, second=10 ** (-60 / 20)), 7)
    assert second == pytest.approx(-60, abs=0.01)
    assert third < -200


@pytest.mark.parametrize("second, third, expected", [(-55, -62, -55), (-62, -55, -55)])
def test_worst_harmonic_in_either_order(second, third, expected):
    assert worst_dbc([second, third]) == expected
    records = {
        7: sine_record(7, second=10 ** (second / 20), third=10 ** (third / 20)),
        1: sine_record(1, second=10 ** (-70 / 20), third=10 ** (-75 / 20)),
    }
    assert figures(records)["harmonic_dbc"] == pytest.approx(expected, abs=0.01)


# ---------------------------------------------------------------------------
# Lag's share
# ---------------------------------------------------------------------------
def test_static_curve_cancels_and_delay_is_read():
    records = {cycles: sine_record(cycles, second=10 ** (-50 / 20), third=10 ** (-55 / 20)) for cycles in (7, 1)}
    share = lag_share(records[7], records[1])
    assert share["lag_h2_dbc"] < -200 and share["lag_h3_dbc"] < -200
    assert share["lag_ns"] == pytest.approx(0, abs=1e-6)

    delayed = {cycles: sine_record(cycles, delay=30e-9) for cycles in (7, 1)}
    assert lag_share(delayed[7], delayed[1])["lag_ns"] == pytest.approx(30, abs=1e-6)


def test_current_dependent_lag_gives_the_expected_second_harmonic():
    # held = I - tau(I) dI/dt with tau = slope (I - I0) leaves slope A^2 omega / 2 at twice the frequency
    slope = 2e-9 / 1e-6
    records = {}
    for cycles in (7, 1):
        theta = 2 * math.pi * cycles * np.arange(SAMPLES) / SAMPLES
        omega = 2 * math.pi * cycles / (SAMPLES * PERIOD)
        current = AMPLITUDE * np.sin(theta)
        records[cycles] = MIDDLE + current - slope * current * AMPLITUDE * omega * np.cos(theta)
    expected = 20 * math.log10(slope * AMPLITUDE * 2 * math.pi * 6 / (SAMPLES * PERIOD) / 2)
    share = lag_share(records[7], records[1])
    assert share["lag_h2_dbc"] == pytest.approx(expected, abs=0.01)
    assert share["lag_ns"] == pytest.approx(0, abs=0.01)


def test_model_records_follow_the_conveyor_lag():
    photo = [0.0, 10e-6]
    parameters = {
        "conveyor": {"photo_a": photo, "output_a": [10e-6, 30e-6]},
        "conveyor_lag": {"photo_a": photo, "tau_s": [20e-9, 20e-9]},
        "tracking": {"held_a": [10e-6, 30e-6], "tau_s": [0.0, 0.0]},
    }
    records = model_records(parameters)
    assert np.mean(records[1]) == pytest.approx(10e-6 + 2 * MIDDLE, rel=1e-9)
    assert figures(records)["lag_ns"] == pytest.approx(20, abs=0.05)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "record",
    [None, [], "held", sine_record(7)[:15], np.append(sine_record(7), HELD), np.full(SAMPLES, HELD)],
    ids=["missing", "empty", "text", "short", "long", "flat"],
)
def test_bad_record_fails(record):
    with pytest.raises(InputPathError):
        harmonics_dbc(record, 7)


def test_record_with_a_nan_fails():
    record = sine_record(7)
    record[4] = np.nan
    with pytest.raises(InputPathError):
        harmonics_dbc(record, 7)


def test_records_swapped_fail():
    with pytest.raises(InputPathError):
        figures({7: sine_record(1), 1: sine_record(7)})


def test_missing_record_fails():
    with pytest.raises(InputPathError):
        figures({7: sine_record(7)})


def test_worst_of_nothing_fails():
    with pytest.raises(InputPathError):
        worst_dbc([])
    with pytest.raises(InputPathError):
        worst_dbc([-60, float("nan")])


# ---------------------------------------------------------------------------
# Held currents from a run
# ---------------------------------------------------------------------------
def held_table(levels, stop=None):
    """Piecewise-constant S/H supply current: each level over the hold after its sample, zero while tracking."""
    time, current = [0.0], [0.0]
    for m, level in enumerate(levels):
        sample = FIRST_SAMPLE + m * PERIOD
        time += [sample + 0.5 * TICK, sample + 9.5 * TICK]
        current += [level, level]
    time, current = np.array(time), np.array(current)
    if stop is not None:
        keep = time <= stop
        time, current = time[keep], current[keep]
    return {"time": time, HELD_COLUMN: current}


def test_held_currents_read_each_hold():
    levels = np.linspace(11e-6, 29e-6, LEAD + SAMPLES)
    assert held_currents(held_table(levels)) == pytest.approx(levels, rel=1e-12)


def test_run_cut_short_fails():
    levels = np.full(LEAD + SAMPLES, HELD)
    with pytest.raises(InputPathError):
        held_currents(held_table(levels, stop=FIRST_SAMPLE + 10 * PERIOD))


@pytest.mark.parametrize("name", ["input_path_cut.txt", "input_path_garbled.txt", "input_path_no_column.txt"])
def test_bad_run_file_fails(name):
    with pytest.raises((InputPathError, CharacterisationError)):
        held_currents(read_table(CASES / name, [HELD_COLUMN]))
