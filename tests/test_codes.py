# ---------------------------------------------------------------------------
# test_codes.py   record reading, code decoding and static error
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomonitor.codes import RecordError, decode_codes, ideal_code, measure_static, read_record
from viomonitor.static import main

ROOT    = Path(__file__).resolve().parents[1]
TICK    = 62.5e-9
PERIOD  = 16 * TICK
LSB     = 78.125e-9
EDGE    = 1e-9
FULL_SCALE = 10e-6
PIN_VOLTS  = 0.8
LATENCY = 53
CENTRES = [8 * level + 4 for level in range(16)]


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def staircase(codes=CENTRES, first=2, per_level=1, offset=0.5):
    """Inputs and matching ideal codes, as the deck holds them.

    The first level lasts first conversions and every later one per_level.
    """
    counts = [first] + [per_level] * (len(codes) - 1)
    inputs = [(code + offset) * LSB for code, count in zip(codes, counts) for _ in range(count)]
    return inputs, [code for code, count in zip(codes, counts) for _ in range(count)]


def _steps(times, values, start):
    points = [(0.0, start)]
    for when, value in zip(times, values):
        if value != points[-1][1]:
            points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, value)]
    return points


def write_record(
    path,
    inputs,
    codes,
    vddd=1.8,
    latency_ticks=LATENCY,
    order=None,
    bare=False,
    reversed_bits=False,
    drop=(),
    window=None,
    volts=None,
    reference=FULL_SCALE,
    pin=PIN_VOLTS,
):
    """Write an ngspice-style wrdata table on an irregular time grid.

    Conversion n is sampled at (n + 1) us and its valid pulse rises
    latency_ticks later. Bits change half a tick before valid and hold, or,
    with window = (start, stop), carry the code only that long after the
    rise and sit at 0 V otherwise. volts maps (n, bit) to a bit voltage.
    The IREF pin carries a constant reference current at a constant pin
    voltage.
    """
    count = len(codes)
    samples = PERIOD * (1 + np.arange(count))
    rises = samples + latency_ticks * TICK
    stop = rises[-1] + TICK + 200e-9
    waves = {}

    # input current
    waves["i(vsense)"] = _steps(samples[1:] - PERIOD / 2, inputs[1:], inputs[0])
    waves["i(vref)"] = [(0.0, reference)]
    waves["iref"] = [(0.0, pin)]

    # valid
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vddd), (rise + TICK - EDGE / 2, vddd), (rise + TICK + EDGE / 2, 0.0)]
    waves["valid"] = points

    # code bits
    volts = volts or {}
    for bit in range(7):
        levels = [volts.get((n, bit), vddd * ((code >> bit) & 1)) for n, code in enumerate(codes)]
        column = f"code{6 - bit if reversed_bits else bit}"
        if window is None:
            waves[column] = _steps(rises - TICK / 2, levels, 0.0)
        else:
            points = [(0.0, 0.0)]
            for rise, level in zip(rises, levels):
                begin, end = rise + window[0], rise + window[1]
                points += [(begin - EDGE / 2, 0.0), (begin + EDGE / 2, level), (end - EDGE / 2, level), (end + EDGE / 2, 0.0)]
            waves[column] = points

    # irregular grid, kept clear of every corner
    corners = np.unique([when for points in waves.values() for when, _ in points] + [stop])
    rng = np.random.default_rng(7)
    grid = np.cumsum(rng.uniform(5e-9, 40e-9, int(stop / 5e-9)))
    grid = grid[grid < stop]
    position = np.searchsorted(corners, grid).clip(1, corners.size - 1)
    gap = np.minimum(np.abs(grid - corners[position - 1]), np.abs(grid - corners[position]))
    time = np.union1d(corners, grid[gap > 0.2e-9])

    # table
    names = ["time", "valid", *[f"code{bit}" for bit in range(6, -1, -1)], "i(vsense)", "i(vref)", "iref"]
    names = [name for name in names if name not in drop]
    if order is not None:
        names = [names[index] for index in order]
    table = []
    for name in names:
        if name == "time":
            table.append(time)
        else:
            when, value = zip(*waves[name])
            table.append(np.interp(time, when, value))
    header = [name if bare or name in ("time", "i(vsense)", "i(vref)") else f"v({name})" for name in names]
    lines = [" ".join(f"{name:<15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(table).T]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(path, levels=16, **options):
    return measure_static(read_record(path), levels, **options)


@pytest.fixture
def good(tmp_path):
    inputs, codes = staircase()
    return write_record(tmp_path / "good.txt", inputs, codes), inputs, codes


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_perfect_codes_give_zero(good):
    path, inputs, codes = good
    result = measure(path)
    assert result.code_error_max == 0
    assert len(result.levels) == 16
    assert [len(level.settling) for level in result.levels] == [1] + [0] * 15
    assert [level.judged.ideal for level in result.levels] == CENTRES
    assert [level.judged.code for level in result.levels] == CENTRES
    assert result.levels[5].current == pytest.approx(44.5 * LSB)


def test_decode_times_and_codes(good):
    path, inputs, codes = good
    times, decoded = decode_codes(read_record(path))
    expected = PERIOD * (1 + np.arange(17)) + LATENCY * TICK
    assert decoded.tolist() == codes
    assert np.allclose(times, expected, atol=0.1e-9)


def test_one_code_off_by_two(tmp_path):
    inputs, codes = staircase()
    codes[6] += 2
    result = measure(write_record(tmp_path / "r.txt", inputs, codes))
    assert result.code_error_max == 2
    assert result.worst.code == 46 and result.worst.ideal == 44
    assert result.levels[5].error == 2
    assert result.worst.sample_time == pytest.approx(PERIOD * (1 + 6), abs=1e-9)
    assert [level.error for level in result.levels].count(0) == 15


def test_error_below_ideal_is_positive(tmp_path):
    inputs, codes = staircase()
    codes[7] -= 3
    result = measure(write_record(tmp_path / "r.txt", inputs, codes))
    assert result.code_error_max == 3
    assert result.worst.code == result.worst.ideal - 3


def test_ideal_code_is_floor_and_clipped():
    assert ideal_code(0.9 * LSB) == 0
    assert ideal_code(4.99 * LSB) == 4
    assert ideal_code(5.01 * LSB) == 5
    assert ideal_code(127.5 * LSB) == 127
    assert ideal_code(200 * LSB) == 127
    assert ideal_code(-1 * LSB) == 0
    assert ideal_code(4.5 * 2 * LSB, lsb=2 * LSB) == 4


def test_off_centre_inputs_judged_by_floor(tmp_path):
    inputs, codes = staircase(offset=0.9)
    result = measure(write_record(tmp_path / "r.txt", inputs, codes))
    assert result.code_error_max == 0


# ---------------------------------------------------------------------------
# IREF pin current
# ---------------------------------------------------------------------------
def test_inputs_scaled_with_pin_current_exact(tmp_path):
    reference = 1.012 * FULL_SCALE
    inputs, codes = staircase()
    inputs = [current * reference / FULL_SCALE for current in inputs]
    result = measure(write_record(tmp_path / "r.txt", inputs, codes, reference=reference, pin=0.79))
    assert result.code_error_max == 0
    assert result.pin_current == pytest.approx(reference)
    assert result.pin_voltage == pytest.approx(0.79)


def test_ideal_taken_against_pin_current(tmp_path):
    # 124.5 nominal LSB against a pin current 1.2% high is 123.0 LSB.
    inputs, codes = staircase()
    result = measure(write_record(tmp_path / "r.txt", inputs, codes, reference=1.012 * FULL_SCALE))
    top = result.levels[-1].judged
    assert (top.ideal, top.code, top.error) == (123, 124, 1)
    assert result.levels[0].judged.ideal == 4


def test_pin_current_not_positive_raises(tmp_path):
    inputs, codes = staircase()
    with pytest.raises(RecordError, match="IREF pin current"):
        measure(write_record(tmp_path / "r.txt", inputs, codes, reference=0.0))


# ---------------------------------------------------------------------------
# Judged conversions
# ---------------------------------------------------------------------------
def test_settling_conversion_not_judged(tmp_path):
    inputs, codes = staircase()
    codes[0] = 100
    result = measure(write_record(tmp_path / "first.txt", inputs, codes))
    assert result.code_error_max == 0
    assert result.levels[0].settling[0].code == 100


def test_last_conversion_of_first_level_judged(tmp_path):
    inputs, codes = staircase()
    codes[1] += 3
    result = measure(write_record(tmp_path / "second.txt", inputs, codes))
    assert result.code_error_max == 3
    assert result.worst is result.levels[0].judged


def test_longer_levels_judged_at_last_conversion(tmp_path):
    inputs, codes = staircase(first=3, per_level=3)
    for level in range(16):
        codes[3 * level] += 5
        codes[3 * level + 1] -= 4
    result = measure(write_record(tmp_path / "long.txt", inputs, codes))
    assert result.code_error_max == 0
    assert [len(level.settling) for level in result.levels] == [2] * 16


@pytest.mark.parametrize("first, last", [(3, 2), (2, 3)])
def test_worst_found_anywhere(tmp_path, first, last):
    inputs, codes = staircase()
    codes[1] += first
    codes[-1] -= last
    result = measure(write_record(tmp_path / "r.txt", inputs, codes))
    assert result.code_error_max == 3
    expected = result.levels[0].judged if first > last else result.levels[-1].judged
    assert result.worst is expected


def test_ripple_below_tolerance_stays_one_level(tmp_path):
    inputs, codes = staircase()
    inputs[1] += 0.05 * LSB
    result = measure(write_record(tmp_path / "r.txt", inputs, codes))
    assert len(result.levels) == 16
    assert len(result.levels[0].settling) == 1


def test_split_level_raises(tmp_path):
    inputs, codes = staircase()
    inputs[1] += 0.3 * LSB
    with pytest.raises(RecordError, match="17 input levels, 16 expected"):
        measure(write_record(tmp_path / "r.txt", inputs, codes))


# ---------------------------------------------------------------------------
# Bit order and column names
# ---------------------------------------------------------------------------
def test_reversed_bits_fail(tmp_path):
    inputs, codes = staircase()
    result = measure(write_record(tmp_path / "r.txt", inputs, codes, reversed_bits=True))
    assert result.code_error_max > 1


def test_columns_found_by_name(tmp_path):
    inputs, codes = staircase()
    order = [9, 11, 8, 2, 0, 10, 7, 4, 1, 6, 3, 5]
    path = write_record(tmp_path / "r.txt", inputs, codes, order=order, bare=True)
    assert decode_codes(read_record(path))[1].tolist() == codes
    assert measure(path).code_error_max == 0


# ---------------------------------------------------------------------------
# Logic levels and sampling instant
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("vddd", [1.62, 1.98])
def test_corner_logic_levels(tmp_path, vddd):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, vddd=vddd)
    assert decode_codes(read_record(path))[1].tolist() == codes
    assert decode_codes(read_record(path), logic_high=vddd)[1].tolist() == codes
    assert measure(path).code_error_max == 0


@pytest.mark.parametrize("fraction, bit", [(0.15, 0), (0.85, 1)])
def test_bit_thresholds(tmp_path, fraction, bit):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, volts={(10, 6): 1.8 * fraction})
    decoded = decode_codes(read_record(path))[1]
    assert decoded[10] == (codes[10] & 0b0111111) | (bit << 6)


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.75])
def test_mid_rail_bit_raises(tmp_path, fraction):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, volts={(10, 2): 1.8 * fraction})
    with pytest.raises(RecordError, match="code2"):
        decode_codes(read_record(path))


def test_bits_sampled_mid_pulse(tmp_path):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, window=(15e-9, 47e-9))
    assert decode_codes(read_record(path))[1].tolist() == codes


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("shift, error, count", [(-16, 8, 15), (32, 16, 13)])
def test_wrong_latency_fails(tmp_path, shift, error, count):
    # Codes read against the wrong sampling instants merge two levels at
    # one end of the record, and most levels read one or two levels off.
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, latency_ticks=LATENCY + shift)
    with pytest.raises(RecordError, match="15 input levels, 16 expected"):
        measure(path)
    result = measure(path, levels=15)
    assert result.code_error_max == error
    assert [level.error for level in result.levels].count(error) == count


# ---------------------------------------------------------------------------
# Truncated and garbled records
# ---------------------------------------------------------------------------
def test_missing_levels_raise(tmp_path, good):
    path, inputs, codes = good
    lines = path.read_text().splitlines(keepends=True)
    cut = PERIOD * (1 + 15) + LATENCY * TICK
    kept = [line for line in lines[1:] if float(line.split()[0]) < cut]
    short = tmp_path / "short.txt"
    short.write_text(lines[0] + "".join(kept))
    with pytest.raises(RecordError, match="14 input levels, 16 expected"):
        measure(short)


def test_fewer_levels_than_stated_raise(tmp_path):
    inputs, codes = staircase(CENTRES[:14])
    with pytest.raises(RecordError, match="input levels"):
        measure(write_record(tmp_path / "r.txt", inputs, codes))


def test_last_level_missing_raises(tmp_path):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs[:-1], codes[:-1])
    with pytest.raises(RecordError, match="15 input levels, 16 expected"):
        measure(path)


def test_extra_level_raises(tmp_path):
    inputs, codes = staircase(CENTRES + [126])
    with pytest.raises(RecordError, match="17 input levels, 16 expected"):
        measure(write_record(tmp_path / "r.txt", inputs, codes))


@pytest.mark.parametrize("keep", [5, -3])
def test_cut_mid_line_raises(tmp_path, good, keep):
    path = good[0]
    text = path.read_text()
    start = text.rstrip("\n").rfind("\n", 0, len(text) // 2) + 1
    end = text.index("\n", start)
    path.write_text(text[: start + keep if keep > 0 else end + keep])
    with pytest.raises(RecordError, match="not terminated"):
        read_record(path)


def _edit(path, line, change):
    lines = path.read_text().splitlines()
    lines[line] = change(lines[line])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda line: line.rsplit(" ", 1)[0], "has 11 fields"),
        (lambda line: line.replace(line.split()[3], "abc", 1), "non-numeric"),
        (lambda line: line.replace(line.split()[3], "nan", 1), "non-numeric"),
        (lambda line: "", "has 0 fields"),
    ],
)
def test_garbled_line_raises(good, change, reason):
    path = good[0]
    _edit(path, 100, change)
    with pytest.raises(RecordError, match=reason):
        read_record(path)


def test_missing_column_raises(tmp_path):
    inputs, codes = staircase()
    path = write_record(tmp_path / "r.txt", inputs, codes, drop=("code3",))
    with pytest.raises(RecordError, match="code3"):
        read_record(path)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        ("time v(valid)\n", "at least 2"),
        ("time v(valid)\n0 0\n", "at least 2"),
        ("time v(valid)\n0 0\n1e-9 0\n1e-9 0\n", "does not increase"),
        ("0 0\n1e-9 0\n2e-9 0\n", "header"),
        ("time time\n0 0\n1e-9 0\n", "duplicate"),
    ],
)
def test_bad_files_raise(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=reason):
        read_record(path, required=())


def test_valid_never_rising_raises(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("time valid\n0 0\n1e-9 0\n")
    with pytest.raises(RecordError, match="valid never"):
        decode_codes(read_record(path, required=()))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_command_line_reports(good, capsys):
    path, inputs, codes = good
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "code_error_max = 0"
    assert len(lines) == 1 + 16 + 3
    assert lines[1].split()[2:] == ["351.56", "10000.00", "4", "4", "0"]
    assert lines[-3:-1] == ["iref_pin_ua = 10.0000", "iref_pin_v = 0.8000"]


def test_command_line_truncated_record(good):
    path = good[0]
    path.write_text(path.read_text()[:-20])
    run = subprocess.run(
        [sys.executable, "-m", "viomonitor.static", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 1
    assert "code_error_max" not in run.stdout
    assert "not terminated" in run.stderr


def test_command_line_missing_levels(tmp_path, capsys):
    inputs, codes = staircase(CENTRES[:14])
    path = write_record(tmp_path / "r.txt", inputs, codes)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "code_error_max" not in captured.out
    assert "14 input levels" in captured.err
    assert main([str(path), "--levels", "14"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "code_error_max = 0"
