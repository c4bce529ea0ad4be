# ---------------------------------------------------------------------------
# test_sequencer_bench.py   model vectors and figures of the sequencer bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from viomonitor.model import FULL_SCALE
from viomonitor.sequencer_bench import BenchError, model_inputs, model_vectors, read_figures, write_hex

LSB = FULL_SCALE / 128


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------
def test_code_centres_give_their_codes():
    words, codes = model_vectors((np.arange(128) + 0.5) * LSB)
    assert list(codes) == list(range(128))


def test_decision_words_known_answer():
    # D_k sits at bit k-1, and even slices decide on complemented residues:
    # code 0 gives D = 0101010 (D1 first), code 127 gives 1010101.
    words, codes = model_vectors(np.array([0.5 * LSB, 127.5 * LSB, 64.5 * LSB]))
    assert list(codes) == [0, 127, 64]
    assert list(words) == [0x2A, 0x55, 0x2B]


def test_inputs_hold_ramp_then_sine():
    inputs = model_inputs()
    assert inputs[:128] == pytest.approx((np.arange(128) + 0.5) * LSB)
    sine = inputs[128:]
    assert sine.size == 256
    amplitude = FULL_SCALE / 2 * 10 ** (-1 / 20)
    assert sine.max() == pytest.approx(FULL_SCALE / 2 + amplitude, rel=1e-3)
    # near Nyquist, so neighbouring samples lie on opposite sides of mid-scale
    assert np.mean(np.diff(np.sign(sine[:64] - FULL_SCALE / 2)) != 0) > 0.9


def test_hex_file(tmp_path):
    write_hex(tmp_path / "v.hex", np.array([0x2A, 0x55, 5]))
    assert (tmp_path / "v.hex").read_text() == "2a\n55\n05\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    text = "FAIL W=48 ...\nchecks = 195831\nfailures = 3\n"
    assert read_figures(text, ("checks", "failures")) == {"checks": 195831, "failures": 3}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="failures"):
        read_figures("checks = 12\n", ("checks", "failures"))


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        read_figures("checks = 12\nfailures = x\n", ("checks", "failures"))
