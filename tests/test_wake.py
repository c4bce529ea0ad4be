# ---------------------------------------------------------------------------
# test_wake.py   wake-up time and judged codes
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomonitor.codes import RecordError, read_record
from viomonitor.wake import WAKE_COLUMNS, measure_wake, main, release_time

ROOT    = Path(__file__).resolve().parents[1]
TICK    = 62.5e-9
PERIOD  = 16 * TICK
LSB     = 78.125e-9
EDGE    = 0.2e-9
INPUT   = 120.5 * LSB
FULL_SCALE = 10e-6
RELEASE = 1.0001e-6
FIRST   = 1.09375e-6 + 48 * TICK + 53 * TICK


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def write_record(
    path,
    codes=(120, 120, 120),
    first=FIRST,
    pd_fall=RELEASE,
    pd_rise=None,
    vddd=1.8,
    current=INPUT,
    reversed_bits=False,
    drop=(),
    early_valid=None,
    reference=FULL_SCALE,
    pin=0.8,
):
    """An ngspice-style wrdata table of a wake run, on an irregular time grid.

    pd falls at pd_fall (50% point), valid rises at first and every
    microsecond after for one tick, and the bits change half a tick before
    each rise.
    """
    rises = first + PERIOD * np.arange(len(codes))
    stop = rises[-1] + TICK + 150e-9
    waves = {}

    # power-down
    if pd_fall is None:
        points = [(0.0, 0.0)]
    else:
        points = [(0.0, vddd), (pd_fall - EDGE / 2, vddd), (pd_fall + EDGE / 2, 0.0)]
    if pd_rise is not None:
        points += [(pd_rise - EDGE / 2, 0.0), (pd_rise + EDGE / 2, vddd)]
    waves["pd"] = points

    # valid
    pulses = list(rises) if early_valid is None else [early_valid, *rises]
    points = [(0.0, 0.0)]
    for rise in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vddd), (rise + TICK - EDGE / 2, vddd), (rise + TICK + EDGE / 2, 0.0)]
    waves["valid"] = points

    # code bits
    for bit in range(7):
        column = f"code{6 - bit if reversed_bits else bit}"
        points = [(0.0, 0.0)]
        for rise, code in zip(rises, codes):
            level = vddd * ((code >> bit) & 1)
            if level != points[-1][1]:
                change = rise - TICK / 2
                points += [(change - EDGE / 2, points[-1][1]), (change + EDGE / 2, level)]
        waves[column] = points
    waves["i(vsense)"] = [(0.0, current)]
    waves["i(vref)"] = [(0.0, reference)]
    waves["iref"] = [(0.0, pin)]

    # irregular grid through every corner of the waves
    corners = [when for points in waves.values() for when, _ in points]
    rng = np.random.default_rng(11)
    grid = np.cumsum(rng.uniform(2e-9, 30e-9, int(stop / 2e-9)))
    time = np.union1d(np.array(corners + [stop]), grid[grid < stop])

    # table
    names = ["time", "pd", "valid", *[f"code{bit}" for bit in range(6, -1, -1)], "i(vsense)", "i(vref)", "iref"]
    names = [name for name in names if name not in drop]
    columns = []
    for name in names:
        if name == "time":
            columns.append(time)
        else:
            when, value = zip(*waves[name])
            columns.append(np.interp(time, when, value))
    header = [name if name in ("time", "i(vsense)", "i(vref)") else f"v({name})" for name in names]
    lines = [" ".join(f"{name:<15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(columns).T]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(path, **options):
    return measure_wake(read_record(path, required=WAKE_COLUMNS), **options)


@pytest.fixture
def good(tmp_path):
    return write_record(tmp_path / "wake.txt")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_wake_time_known(good):
    result = measure(good)
    assert result.release == pytest.approx(RELEASE, abs=1e-12)
    assert result.wake_time == pytest.approx(FIRST - RELEASE, abs=1e-12)
    assert [conversion.code for conversion in result.conversions] == [120, 120, 120]
    assert [conversion.ideal for conversion in result.conversions] == [120, 120, 120]
    assert result.wrong == []


def test_wake_time_follows_release(tmp_path):
    early = measure(write_record(tmp_path / "a.txt", pd_fall=0.5e-6)).wake_time
    late = measure(write_record(tmp_path / "b.txt", first=FIRST + 2e-6)).wake_time
    assert early == pytest.approx(FIRST - 0.5e-6, abs=1e-12)
    assert late == pytest.approx(FIRST + 2e-6 - RELEASE, abs=1e-12)


def test_valid_rising_edge_taken(good):
    # The falling edge of valid would read one tick late.
    wake = measure(good).wake_time
    assert abs(wake - (FIRST + TICK - RELEASE)) > TICK / 2


@pytest.mark.parametrize("vddd", [1.62, 1.98])
def test_corner_levels(tmp_path, vddd):
    result = measure(write_record(tmp_path / "r.txt", vddd=vddd))
    assert result.wake_time == pytest.approx(FIRST - RELEASE, abs=1e-12)


def test_command_line_prints_wake(good, capsys):
    assert main([str(good)]) == 0
    lines = capsys.readouterr().out.splitlines()
    name, sign, value = lines[-1].split()
    assert (name, sign) == ("wake_us", "=")
    assert float(value) == pytest.approx(6.40615, abs=1e-4)
    assert lines[2].split()[1:] == ["9414.06", "10000.00", "120", "120", "0"]
    assert lines[-2] == "iref_pin_v = 0.8000"


# ---------------------------------------------------------------------------
# Judged codes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("codes", [(119, 120, 121), (121, 121, 121), (119, 119, 119)])
def test_codes_within_one_pass(tmp_path, codes):
    assert measure(write_record(tmp_path / "r.txt", codes=codes)).wrong == []


@pytest.mark.parametrize("codes", [(118, 120, 120), (120, 120, 122), (120, 60, 120), (0, 0, 0)])
def test_wrong_code_leaves_no_figure(tmp_path, capsys, codes):
    path = write_record(tmp_path / "r.txt", codes=codes)
    assert len(measure(path).wrong) == 1 or codes == (0, 0, 0)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "wake_us" not in captured.out
    assert "from ideal 120" in captured.err


def test_ideal_follows_pin_current(tmp_path):
    # 120.5 LSB of the nominal 10 uA against a pin current 1.2% high is 119.07 LSB.
    high = measure(write_record(tmp_path / "a.txt", reference=1.012 * FULL_SCALE))
    assert [conversion.ideal for conversion in high.conversions] == [119] * 3
    scaled = measure(write_record(tmp_path / "b.txt", current=1.012 * INPUT, reference=1.012 * FULL_SCALE, pin=0.79))
    assert [conversion.ideal for conversion in scaled.conversions] == [120] * 3
    assert scaled.pin_voltage == pytest.approx(0.79)


def test_input_twice_as_large_fails(tmp_path):
    # 241 LSB is above full scale, so the ideal code clips to 127.
    result = measure(write_record(tmp_path / "r.txt", current=2 * INPUT))
    assert [conversion.ideal for conversion in result.conversions] == [127] * 3
    assert len(result.wrong) == 3


def test_reversed_bits_fail(tmp_path):
    result = measure(write_record(tmp_path / "r.txt", reversed_bits=True))
    assert [conversion.code for conversion in result.conversions] == [15] * 3
    assert len(result.wrong) == 3


# ---------------------------------------------------------------------------
# Events out of order
# ---------------------------------------------------------------------------
def test_pd_rising_raises(tmp_path):
    path = write_record(tmp_path / "r.txt", pd_rise=3e-6)
    with pytest.raises(RecordError, match="rises 1"):
        measure(path)


def test_pd_low_from_start_raises(tmp_path):
    path = write_record(tmp_path / "r.txt", pd_fall=None)
    with pytest.raises(RecordError, match="never starts in power-down"):
        release_time(read_record(path, required=WAKE_COLUMNS))


def test_valid_before_release_raises(tmp_path):
    path = write_record(tmp_path / "r.txt", early_valid=0.5e-6)
    with pytest.raises(RecordError, match="before the release"):
        measure(path)


# ---------------------------------------------------------------------------
# Missing, truncated and garbled records
# ---------------------------------------------------------------------------
def test_two_codes_raise(tmp_path):
    path = write_record(tmp_path / "r.txt", codes=(120, 120))
    with pytest.raises(RecordError, match="2 valid codes, at least 3"):
        measure(path)


def test_record_cut_before_third_code_raises(good):
    lines = good.read_text().splitlines(keepends=True)
    cut = FIRST + 2 * PERIOD + TICK / 2
    good.write_text(lines[0] + "".join(line for line in lines[1:] if float(line.split()[0]) < cut))
    with pytest.raises(RecordError, match="2 valid codes"):
        measure(good)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "wake_us" not in capsys.readouterr().out


@pytest.mark.parametrize("column", ["pd", "code4", "i(vsense)", "i(vref)", "iref"])
def test_missing_column_raises(tmp_path, column):
    path = write_record(tmp_path / "r.txt", drop=(column,))
    with pytest.raises(RecordError, match="missing columns"):
        read_record(path, required=WAKE_COLUMNS)


def test_garbled_line_fails(good, capsys):
    lines = good.read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[2], "x1.8", 1)
    good.write_text("\n".join(lines) + "\n")
    assert main([str(good)]) == 1
    captured = capsys.readouterr()
    assert "wake_us" not in captured.out
    assert "non-numeric" in captured.err


def test_mid_rail_bit_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", codes=(120, 120, 120))
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(code3)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        when = float(row[0])
        if FIRST + PERIOD - TICK / 4 < when < FIRST + PERIOD + TICK:
            row[column] = "0.9"
    path.write_text("\n".join([text[0], *(" ".join(row) for row in rows)]) + "\n")
    with pytest.raises(RecordError, match="code3"):
        measure(path)


def test_command_line_truncated_record(good):
    good.write_text(good.read_text()[:-25])
    run = subprocess.run(
        [sys.executable, "-m", "viomonitor.wake", str(good)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 1
    assert "wake_us" not in run.stdout
    assert "not terminated" in run.stderr
