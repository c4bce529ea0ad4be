# ---------------------------------------------------------------------------
# test_spectrum.py   SNDR of coherent sine records
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomonitor.codes import RecordError
from viomonitor.spectrum import main, read_codes, sndr_db

ROOT      = Path(__file__).resolve().parents[1]
POINTS    = 4096
CYCLES    = 2039
AMPLITUDE = 64 * 10 ** (-1 / 20)
IDEAL_DB  = 6.02 * 7 + 1.76 - 1


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def sine(points=POINTS, cycles=CYCLES, amplitude=AMPLITUDE, phase=0.3):
    n = np.arange(points)
    return 63.5 + amplitude * np.sin(2 * np.pi * cycles * n / points + phase)


def quantised(values):
    return np.clip(np.floor(values + 0.5), 0, 127).astype(int)


def fitted_sndr(codes, cycles=CYCLES):
    """SNDR from a least-squares sine fit in the time domain."""
    n = np.arange(codes.size)
    angle = 2 * np.pi * cycles * n / codes.size
    basis = np.column_stack([np.ones(codes.size), np.sin(angle), np.cos(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    error = codes - basis @ weights
    return 10 * math.log10((weights[1] ** 2 + weights[2] ** 2) / 2 / np.mean(error**2))


def reversed_bits(codes, bits=7):
    return np.array([int(f"{code:0{bits}b}"[::-1], 2) for code in codes])


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_ideal_quantiser():
    codes = quantised(sine())
    result = sndr_db(codes, CYCLES)
    assert result == pytest.approx(fitted_sndr(codes), abs=1e-6)
    assert result == pytest.approx(IDEAL_DB, abs=0.5)


def test_known_tone_at_nyquist():
    # An alternating 2-code error has a power of exactly 4 code^2, all in the
    # Nyquist bin, which has no mirror image and is counted once.
    base = quantised(sine())
    codes = base + 2 * (-1) ** np.arange(POINTS)
    quantisation = 10 ** (-sndr_db(base, CYCLES) / 10) * (AMPLITUDE**2 / 2)
    expected = 10 * math.log10((AMPLITUDE**2 / 2) / (4 + quantisation))
    assert sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.05)
    assert sndr_db(codes, CYCLES) == pytest.approx(fitted_sndr(codes), abs=1e-6)
    assert sndr_db(codes, CYCLES) == pytest.approx(26.0, abs=0.1)


def test_known_tone_at_quarter_rate():
    codes = quantised(sine()) + np.tile([3, 3, -3, -3], POINTS // 4)
    assert sndr_db(codes, CYCLES) == pytest.approx(10 * math.log10((AMPLITUDE**2 / 2) / (9 + 1 / 12)), abs=0.1)


def test_harmonics_count_as_distortion():
    clean = sndr_db(quantised(sine()), CYCLES)
    # The third harmonic of bin 2039 folds to bin 2021.
    third = 2.0 * np.sin(2 * np.pi * 3 * CYCLES * np.arange(POINTS) / POINTS)
    distorted = sndr_db(quantised(sine() + third), CYCLES)
    assert distorted == pytest.approx(10 * math.log10((AMPLITUDE**2 / 2) / (2 + 1 / 12)), abs=0.2)
    assert distorted < clean - 10


def test_dc_is_excluded():
    codes = quantised(sine()) + np.tile([3, 3, -3, -3], POINTS // 4)
    assert sndr_db(codes + 2, CYCLES) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-9)
    low = quantised(sine() - 2.7) + np.tile([3, 3, -3, -3], POINTS // 4)
    assert sndr_db(low, CYCLES) == pytest.approx(sndr_db(codes, CYCLES), abs=0.1)


@pytest.mark.parametrize("points, cycles", [(1024, 509), (4096, 1), (4096, 2047)])
def test_other_coherent_records(points, cycles):
    codes = quantised(sine(points, cycles))
    assert sndr_db(codes, cycles) == pytest.approx(fitted_sndr(codes, cycles), abs=1e-6)


def test_level_follows_bits():
    codes = np.floor(31.5 + 32 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS) + 0.5)
    assert sndr_db(codes.astype(int), CYCLES, bits=6) == pytest.approx(6.02 * 6 + 1.76 - 1, abs=0.5)
    with pytest.raises(RecordError, match="dBFS"):
        sndr_db(codes.astype(int), CYCLES, bits=7)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_reversed_bits_raise():
    with pytest.raises(RecordError, match="signal bin|dBFS"):
        sndr_db(reversed_bits(quantised(sine())), CYCLES)


@pytest.mark.parametrize("points", [4095, 4000, 3000, 2048])
def test_truncated_record_raises(points):
    with pytest.raises(RecordError, match="record length|outside"):
        sndr_db(quantised(sine())[:points], CYCLES)


@pytest.mark.parametrize(
    "cycles, reason",
    [(2040, "shares a factor"), (2048, "outside"), (0, "outside"), (-3, "outside"), (2039.5, "not an integer")],
)
def test_incoherent_cycles_raise(cycles, reason):
    with pytest.raises(RecordError, match=reason):
        sndr_db(quantised(sine()), cycles)


def test_wrong_cycle_count_raises():
    with pytest.raises(RecordError, match="signal bin"):
        sndr_db(quantised(sine()), 2037)


@pytest.mark.parametrize("amplitude", [AMPLITUDE / 2, AMPLITUDE / 10])
def test_wrong_level_raises(amplitude):
    with pytest.raises(RecordError, match="dBFS"):
        sndr_db(quantised(sine(amplitude=amplitude)), CYCLES)


def test_random_codes_raise():
    codes = np.random.default_rng(11).integers(0, 128, POINTS)
    with pytest.raises(RecordError, match="signal bin|dBFS"):
        sndr_db(codes, CYCLES)


def test_flat_record_raises():
    with pytest.raises(RecordError, match="no sine|signal bin"):
        sndr_db(np.full(POINTS, 64), 1)


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda codes: np.where(np.arange(POINTS) == 7, 128, codes), "outside 0 to 127"),
        (lambda codes: np.where(np.arange(POINTS) == 7, -1, codes), "outside 0 to 127"),
        (lambda codes: np.where(np.arange(POINTS) == 7, 40.5, codes), "not an integer"),
        (lambda codes: np.where(np.arange(POINTS) == 7, np.nan, codes), "not a number"),
    ],
)
def test_bad_codes_raise(change, reason):
    with pytest.raises(RecordError, match=reason):
        sndr_db(change(quantised(sine()).astype(float)), CYCLES)


# ---------------------------------------------------------------------------
# Code files and command line
# ---------------------------------------------------------------------------
def write_codes(path, codes):
    Path(path).write_text("# code\n" + "".join(f"{code:d}\n" for code in codes))
    return path


def test_command_line_reports(tmp_path, capsys):
    codes = quantised(sine()) + 2 * (-1) ** np.arange(POINTS)
    assert main([str(write_codes(tmp_path / "sine.txt", codes))]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("sndr_db = ")
    assert float(line.split(" = ")[1]) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-3)


def test_missing_file_fails(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "viomonitor.spectrum", str(tmp_path / "absent.txt")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 1
    assert "cannot be read" in run.stderr
    assert "sndr_db" not in run.stdout


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: text.replace("\n64\n", "\n6x\n", 1), "not numeric"),
        (lambda text: text.replace("\n64\n", "\n64 1\n", 1), "2 fields"),
        (lambda text: text[:-1], "not terminated"),
        (lambda text: "", "no codes"),
    ],
)
def test_garbled_file_fails(tmp_path, capsys, change, reason):
    path = write_codes(tmp_path / "sine.txt", quantised(sine()))
    path.write_text(change(path.read_text()))
    with pytest.raises(RecordError, match=reason):
        read_codes(path)
    assert main([str(path)]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_truncated_file_fails(tmp_path, capsys):
    path = write_codes(tmp_path / "sine.txt", quantised(sine()))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:3000]))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "record length" in captured.err
    assert "sndr_db" not in captured.out
