# ---------------------------------------------------------------------------
# test_linearity.py   ramp transitions, DNL, INL and missing codes
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomonitor.codes import RecordError
from viomonitor.linearity import dnl_inl, figures, main, missing_codes, read_ramp, transitions_from_ramp

ROOT   = Path(__file__).resolve().parents[1]
LSB    = 78.125e-9
CODES  = 128
STEP   = 0.01
OFFSET = 0.37


# ---------------------------------------------------------------------------
# Synthetic converters
# ---------------------------------------------------------------------------
def transitions_of(widths):
    """Transitions T(1) to T(127) in amperes for inner code widths in LSB."""
    widths = np.asarray(widths, dtype=float)
    return (OFFSET + np.concatenate([[0.0], np.cumsum(widths)])) * LSB


def ramp(transitions, step=STEP):
    """A fine rising ramp from 2 LSB below T(1) to 2 LSB above T(127) and its codes."""
    inputs = np.arange(transitions[0] / LSB - 2, transitions[-1] / LSB + 2, step) * LSB
    return inputs, np.searchsorted(transitions, inputs, side="right")


def reversed_bits(codes, bits=7):
    return np.array([int(f"{code:0{bits}b}"[::-1], 2) for code in codes])


def widths(changes):
    result = np.ones(CODES - 2)
    for code, width in changes.items():
        result[code - 1] = width
    return result


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_ideal_ramp_gives_zero():
    exact = transitions_of(np.ones(CODES - 2))
    found = transitions_from_ramp(*ramp(exact))
    assert found.shape == (CODES - 1,)
    assert np.allclose(found, exact, atol=STEP * LSB)
    dnl, inl = dnl_inl(found)
    assert dnl.shape == (CODES - 2,) and inl.shape == (CODES - 1,)
    assert np.abs(dnl).max() < 2 * STEP
    assert np.abs(inl).max() < STEP
    assert missing_codes(found) == 0


def test_known_dnl_and_inl():
    # Code 64 is 0.4 LSB wide and code 65 1.6 LSB, so the transition into
    # code 65 sits 0.6 LSB early and INL there is -0.6.
    found = transitions_from_ramp(*ramp(transitions_of(widths({64: 0.4, 65: 1.6}))))
    dnl, inl = dnl_inl(found)
    assert dnl[63] == pytest.approx(-0.6, abs=0.02)
    assert dnl[64] == pytest.approx(0.6, abs=0.02)
    assert inl[64] == pytest.approx(-0.6, abs=0.02)
    assert np.abs(np.delete(dnl, [63, 64])).max() < 0.02
    assert np.abs(np.delete(inl, 64)).max() < 0.02


def test_exact_transitions():
    dnl, inl = dnl_inl(transitions_of(widths({10: 1.5, 20: 0.5})))
    expected_dnl = np.zeros(CODES - 2)
    expected_dnl[[9, 19]] = 0.5, -0.5
    expected_inl = np.zeros(CODES - 1)
    expected_inl[10:20] = 0.5
    assert dnl == pytest.approx(expected_dnl, abs=1e-9)
    assert inl == pytest.approx(expected_inl, abs=1e-9)


def test_endpoint_fit_removes_gain_and_offset():
    exact = transitions_of(np.full(CODES - 2, 1.013)) + 3.2 * LSB
    dnl, inl = dnl_inl(transitions_from_ramp(*ramp(exact)))
    assert np.abs(dnl).max() < 0.02
    assert np.abs(inl).max() < 0.02


def test_bow_gives_known_inl():
    # A quadratic bow of 0.5 LSB at mid-scale.
    code = np.arange(1, CODES)
    exact = (OFFSET + code - 1 + 0.5 * 4 * (code - 1) * (CODES - 1 - code) / (CODES - 2) ** 2) * LSB
    dnl, inl = dnl_inl(transitions_from_ramp(*ramp(exact)))
    assert inl.max() == pytest.approx(0.5, abs=0.02)
    assert int(np.argmax(inl)) + 1 in (63, 64, 65)
    assert inl.min() > -0.02
    assert dnl[0] == pytest.approx(2 / (CODES - 2), abs=0.02)
    assert dnl[-1] == pytest.approx(-2 / (CODES - 2), abs=0.02)


def test_transitions_on_a_coarse_grid_are_midpoints():
    inputs = np.arange(CODES + 1) * 1.0
    codes = np.arange(CODES + 1).clip(0, CODES - 1)
    assert transitions_from_ramp(inputs, codes) == pytest.approx(np.arange(1, CODES) - 0.5)


def test_falling_ramp_is_reversed():
    exact = transitions_of(widths({30: 1.5, 31: 0.5}))
    inputs, codes = ramp(exact)
    rising = transitions_from_ramp(inputs, codes)
    falling = transitions_from_ramp(inputs[::-1], codes[::-1])
    assert falling == pytest.approx(rising)


# ---------------------------------------------------------------------------
# Worst codes in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, last", [(1.7, 0.6), (0.6, 1.7)])
def test_worst_found_at_both_ends(first, last):
    # Code 40 takes up the rest, so the span and the LSB stay the same.
    found = transitions_from_ramp(*ramp(transitions_of(widths({1: first, 126: last, 40: 0.7}))))
    result = figures(found)
    assert result["dnl_max_lsb"] == pytest.approx(0.7, abs=0.02)
    assert result["dnl_min_lsb"] == pytest.approx(-0.4, abs=0.02)
    dnl = dnl_inl(found).dnl
    assert int(np.argmax(dnl)) == (0 if first > last else 125)
    assert int(np.argmin(dnl)) == (125 if first > last else 0)
    if first > last:
        assert result["inl_max_lsb"] == pytest.approx(0.7, abs=0.02)
        assert result["inl_min_lsb"] > -0.02
    else:
        assert result["inl_min_lsb"] == pytest.approx(-0.7, abs=0.02)
        assert result["inl_max_lsb"] < 0.02


@pytest.mark.parametrize("high, low", [(10, 100), (100, 10)])
def test_unequal_inl_both_orders(high, low):
    exact = transitions_of(np.ones(CODES - 2))
    exact[high - 1] += 0.45 * LSB
    exact[low - 1] -= 0.3 * LSB
    result = figures(transitions_from_ramp(*ramp(exact)))
    assert result["inl_max_lsb"] == pytest.approx(0.45, abs=0.02)
    assert result["inl_min_lsb"] == pytest.approx(-0.3, abs=0.02)
    assert result["dnl_max_lsb"] == pytest.approx(0.45, abs=0.02)
    assert result["dnl_min_lsb"] == pytest.approx(-0.45, abs=0.02)


# ---------------------------------------------------------------------------
# Missing codes
# ---------------------------------------------------------------------------
def test_missing_code_counted():
    found = transitions_from_ramp(*ramp(transitions_of(widths({63: 0.0, 64: 2.0, 90: 0.0, 91: 2.0}))))
    assert missing_codes(found) == 2
    dnl = dnl_inl(found).dnl
    assert dnl[62] == -1 and dnl[89] == -1
    assert dnl[63] == pytest.approx(1.0, abs=0.02)


def test_narrow_code_is_not_missing():
    found = transitions_from_ramp(*ramp(transitions_of(widths({63: 0.05, 64: 1.95}))))
    assert missing_codes(found) == 0
    assert dnl_inl(found).dnl[62] == pytest.approx(-0.95, abs=0.02)


def test_missing_code_from_transitions():
    levels = np.arange(1.0, CODES)
    levels[50] = levels[49]
    assert missing_codes(levels) == 1


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_reversed_bits_raise():
    inputs, codes = ramp(transitions_of(np.ones(CODES - 2)))
    with pytest.raises(RecordError, match="bit order"):
        transitions_from_ramp(inputs, reversed_bits(codes))


@pytest.mark.parametrize("keep", [slice(None, -3000), slice(3000, None)])
def test_truncated_ramp_raises(keep):
    inputs, codes = ramp(transitions_of(np.ones(CODES - 2)))
    with pytest.raises(RecordError, match="does not span|cut or short"):
        transitions_from_ramp(inputs[keep], codes[keep])


def test_short_record_raises():
    inputs, codes = ramp(transitions_of(np.ones(CODES - 2)), step=4.0)
    with pytest.raises(RecordError, match="cannot resolve"):
        transitions_from_ramp(inputs, codes)


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda inputs, codes: (inputs, np.where(codes == 127, 128, codes)), "outside 0 to 127"),
        (lambda inputs, codes: (inputs, np.where(codes == 0, -1, codes)), "outside 0 to 127"),
        (lambda inputs, codes: (inputs, codes + 0.5 * (codes == 40)), "not an integer"),
        (lambda inputs, codes: (inputs, np.where(codes == 40, np.nan, codes)), "not a number"),
        (lambda inputs, codes: (np.where(codes == 40, np.nan, inputs), codes), "not a number"),
        (lambda inputs, codes: (inputs[:-1], codes), "inputs for"),
        (lambda inputs, codes: (np.concatenate([inputs[:500], inputs[499:-1]]), codes), "does not continue"),
    ],
)
def test_bad_ramp_raises(change, reason):
    inputs, codes = ramp(transitions_of(np.ones(CODES - 2)))
    with pytest.raises(RecordError, match=reason):
        transitions_from_ramp(*change(inputs, codes.astype(float)))


@pytest.mark.parametrize(
    "levels, reason",
    [
        (np.arange(1.0, 127.0), "not 2"),
        (np.ones(127), "no span"),
        (np.concatenate([np.arange(1.0, 64.0), [62.0], np.arange(65.0, 128.0)]), "below the one before"),
        (np.where(np.arange(127) == 5, np.inf, np.arange(127.0)), "not a number"),
        (np.arange(2.0), "at least 3"),
    ],
)
def test_bad_transitions_raise(levels, reason):
    with pytest.raises(RecordError, match=reason):
        dnl_inl(levels)
    with pytest.raises(RecordError, match=reason):
        missing_codes(levels)


# ---------------------------------------------------------------------------
# Ramp files and command line
# ---------------------------------------------------------------------------
def write_ramp(path, inputs, codes):
    lines = ["# input code"] + [f"{level:.9e} {code:d}" for level, code in zip(inputs, codes)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_command_line_reports(tmp_path, capsys):
    path = write_ramp(tmp_path / "ramp.txt", *ramp(transitions_of(widths({64: 0.4, 65: 1.6}))))
    assert main([str(path)]) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(result["dnl_max_lsb"]) == pytest.approx(0.6, abs=0.02)
    assert float(result["dnl_min_lsb"]) == pytest.approx(-0.6, abs=0.02)
    assert float(result["inl_min_lsb"]) == pytest.approx(-0.6, abs=0.02)
    assert result["missing_codes"] == "0"


def test_missing_file_fails(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "viomonitor.linearity", str(tmp_path / "absent.txt")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 1
    assert "cannot be read" in run.stderr
    assert "dnl" not in run.stdout


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: text.replace(" 64\n", " 6x\n", 1), "not numeric"),
        (lambda text: text.replace(" 64\n", " 64 1\n", 1), "3 fields"),
        (lambda text: text[:-7], "not terminated"),
        (lambda text: "", "no samples"),
        (lambda text: "# input code\n", "no samples"),
    ],
)
def test_garbled_file_fails(tmp_path, capsys, change, reason):
    path = write_ramp(tmp_path / "ramp.txt", *ramp(transitions_of(np.ones(CODES - 2))))
    path.write_text(change(path.read_text()))
    with pytest.raises(RecordError, match=reason):
        read_ramp(path)
    assert main([str(path)]) == 1
    assert "dnl" not in capsys.readouterr().out


def test_truncated_file_fails(tmp_path, capsys):
    path = write_ramp(tmp_path / "ramp.txt", *ramp(transitions_of(np.ones(CODES - 2))))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 3 // 4]))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "cut or short" in captured.err
    assert "dnl" not in captured.out
