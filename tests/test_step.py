# ---------------------------------------------------------------------------
# test_step.py   first code after each input step
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomonitor.codes import RecordError, read_record
from viomonitor.step import STEP_COLUMNS, measure_step, main
from test_codes import _steps

ROOT      = Path(__file__).resolve().parents[1]
TICK      = 62.5e-9
PERIOD    = 16 * TICK
LATENCY   = 53
EDGE      = 1e-9
REFERENCE = 10e-6
LSB       = REFERENCE / 128

# The deck's sequence: full scale, zero, full scale, twice full scale, mid-scale
INPUTS = [10e-6, 0.0, 10e-6, 20e-6, 64.5 * LSB]
CODES  = [127, 0, 127, 127, 64]


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def write_record(path, inputs=INPUTS, codes=CODES, reference=REFERENCE, vddd=1.8, reversed_bits=False, drop=()):
    """An ngspice-style wrdata table of a step run on an irregular time grid.

    Conversion n is sampled at (n + 1) us, its input changes half a period
    before, and its valid pulse rises LATENCY ticks after the sample with the
    bits changed half a tick earlier.
    """
    samples = PERIOD * (1 + np.arange(len(codes)))
    rises = samples + LATENCY * TICK
    stop = rises[-1] + TICK + 200e-9
    waves = {"i(vsense)": _steps(samples[1:] - PERIOD / 2, inputs[1:], inputs[0])}
    waves["i(vref)"] = [(0.0, reference), (stop, reference)]
    waves["iref"] = [(0.0, 0.73), (stop, 0.73)]

    # valid
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vddd), (rise + TICK - EDGE / 2, vddd), (rise + TICK + EDGE / 2, 0.0)]
    waves["valid"] = points

    # code bits
    for bit in range(7):
        levels = [vddd * ((code >> bit) & 1) for code in codes]
        column = f"code{6 - bit if reversed_bits else bit}"
        waves[column] = _steps(rises - TICK / 2, levels, 0.0)

    # irregular grid
    rng = np.random.default_rng(11)
    grid = np.cumsum(rng.uniform(5e-9, 40e-9, int(stop / 5e-9)))
    corners = [when for points in waves.values() for when, _ in points]
    time = np.union1d(grid[grid < stop], corners)

    names = [name for name in ("time", "valid", *[f"code{bit}" for bit in range(6, -1, -1)], "i(vsense)", "i(vref)", "iref") if name not in drop]
    table = [time if name == "time" else np.interp(time, *zip(*waves[name])) for name in names]
    header = [name if name.startswith(("time", "i(")) else f"v({name})" for name in names]
    lines = [" ".join(f"{name:<15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(table).T]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(path, **options):
    return measure_step(read_record(path, required=STEP_COLUMNS), **options)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_exact_codes_give_zero(tmp_path):
    result = measure(write_record(tmp_path / "r.txt"))
    assert result.step_error_max == 0
    assert [step.after.ideal for step in result.steps] == [0, 127, 64]
    assert [step.after.code for step in result.steps] == [0, 127, 64]
    assert result.steps[2].before.current == pytest.approx(20e-6)
    assert result.steps[2].after.sample_time == pytest.approx(5 * PERIOD, abs=1e-9)
    assert [conversion.code for conversion in result.overrange] == [127]


def test_overrange_code_listed_not_judged(tmp_path):
    codes = list(CODES)
    codes[3] = 58
    result = measure(write_record(tmp_path / "r.txt", codes=codes))
    assert result.step_error_max == 0
    assert result.overrange[0].code == 58
    assert result.overrange[0].current == pytest.approx(20e-6)


def test_ideal_follows_the_reference_current(tmp_path):
    codes = [126, 0, 126, 127, 63]
    result = measure(write_record(tmp_path / "r.txt", codes=codes, reference=10.2e-6))
    assert [step.after.ideal for step in result.steps] == [0, 125, 63]
    assert result.step_error_max == 1


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_worst_step_picked_in_either_order(tmp_path, first, second):
    codes = list(CODES)
    codes[1] += first
    codes[4] -= second
    result = measure(write_record(tmp_path / "r.txt", codes=codes))
    assert result.step_error_max == 3
    worst = result.steps[0] if first == 3 else result.steps[2]
    assert result.worst is worst
    assert sorted(step.error for step in result.steps) == [0, 2, 3]


def test_code_below_ideal_counts(tmp_path):
    codes = list(CODES)
    codes[2] = 124
    result = measure(write_record(tmp_path / "r.txt", codes=codes))
    assert result.step_error_max == 3
    assert result.worst.after.code == result.worst.after.ideal - 3


def test_first_code_after_wake_not_judged(tmp_path):
    codes = list(CODES)
    codes[0] = 90
    assert measure(write_record(tmp_path / "r.txt", codes=codes)).step_error_max == 0


def test_held_level_judged_at_its_first_code(tmp_path):
    inputs = [10e-6, 0.0, 0.0, 10e-6, 10e-6, 20e-6, 64.5 * LSB]
    codes = [127, 0, 5, 127, 127, 127, 64]
    result = measure(write_record(tmp_path / "r.txt", inputs=inputs, codes=codes))
    assert result.step_error_max == 0
    assert len(result.steps) == 3


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------
def test_swapped_bit_order_fails(tmp_path):
    result = measure(write_record(tmp_path / "r.txt", codes=[126, 0, 126, 127, 64], reversed_bits=True))
    assert result.step_error_max > 1


def test_truncated_record_fails(tmp_path):
    path = write_record(tmp_path / "r.txt")
    text = path.read_text()
    path.write_text(text[: len(text) * 3 // 4])
    with pytest.raises(RecordError):
        measure(path)


def test_missing_step_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", inputs=INPUTS[:4], codes=CODES[:4])
    with pytest.raises(RecordError, match="2 input steps within full scale, 3 expected"):
        measure(path)


def test_missing_reference_column_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", drop=("i(vref)",))
    with pytest.raises(RecordError, match="missing columns"):
        read_record(path, required=STEP_COLUMNS)


def test_dead_reference_fails(tmp_path):
    with pytest.raises(RecordError, match="IREF"):
        measure(write_record(tmp_path / "r.txt", reference=0.0))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_command_prints_the_figure(tmp_path, capsys):
    assert main([str(write_record(tmp_path / "r.txt"))]) == 0
    assert "step_error_max = 0" in capsys.readouterr().out


def test_command_fails_on_a_cut_record(tmp_path):
    path = write_record(tmp_path / "r.txt")
    path.write_text(path.read_text()[:-1])
    done = subprocess.run(
        [sys.executable, "-m", "viomonitor.step", str(path)], cwd=ROOT, capture_output=True, text=True
    )
    assert done.returncode == 1
    assert "step_error_max" not in done.stdout
