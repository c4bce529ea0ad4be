# ---------------------------------------------------------------------------
# test_model.py   pipeline model and its parameter file
# ---------------------------------------------------------------------------
import copy
import json

import numpy as np
import pytest

from viomonitor import model
from viomonitor.linearity import dnl_inl, missing_codes, transitions_from_ramp

HELD = [10e-6, 20e-6, 30e-6]
LSB = model.FULL_SCALE / 2**model.BITS


# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------
def ideal(dynamic=False):
    parameters = {
        "corner": "tt",
        "seed": None,
        "dynamic": dynamic,
        "conveyor": {
            "photo_a": [0.0, 10e-6],
            "output_a": [model.IB, model.IB + 20e-6],
            "gain": 2.0,
            "pedestal_a": model.IB,
        },
        "slices": [
            {
                "held_a": list(HELD),
                "mirror_error": [0.0, 0.0, 0.0],
                "first_a": 40e-6,
                "pedestal_a": 10e-6,
                "second_a": 20e-6,
            }
            for _ in range(model.SLICES)
        ],
        "array": {"base_scale": 1.0, "small_scale": 1.0},
        "reference_a": model.FULL_SCALE,
    }
    if dynamic:
        still = {"gain_error": 0.0, "offset_a": 0.0, "settling_rise": 0.0, "settling_fall": 0.0}
        flat = {
            "decision_error_a": 0.0,
            "decision_resolution_a": 5e-9,
            "codes_a": [0.0, 20e-6],
            "first_shift_a": [0.0, 0.0],
            "pedestal_shift_a": [0.0, 0.0],
            "second_shift_a": [0.0, 0.0],
        }
        parameters |= {
            "receivers": {"small": dict(still), "matched": dict(still)},
            "senders": {"small": dict(flat), "matched": copy.deepcopy(flat)},
            "tracking": {"held_a": [10e-6, 30e-6], "tau_s": [0.0, 0.0]},
            "sampling_noise_a": {"first": 0.0, "small": 0.0, "matched": 0.0},
            "conveyor_lag": {"photo_a": [0.0, 10e-6], "tau_s": [0.0, 0.0]},
        }
    return parameters


def with_mirror_error(k, error):
    parameters = ideal()
    parameters["slices"][k - 1]["mirror_error"] = [error] * len(HELD)
    return parameters


def ramp_dnl(parameters):
    inputs, codes = model.ramp(model.Pipeline(parameters))
    transitions = transitions_from_ramp(inputs, codes, bits=model.BITS)
    dnl, _ = dnl_inl(transitions)
    return dnl, missing_codes(transitions)


# ---------------------------------------------------------------------------
# Ideal converter
# ---------------------------------------------------------------------------
def test_ideal_parameters_give_no_dnl():
    dnl, missing = ramp_dnl(ideal())
    assert missing == 0
    assert np.abs(dnl).max() < 0.01


def test_code_centres_convert_to_their_codes():
    # The even slices decide on complemented residues, so without the
    # inversion of d2, d4 and d6 the codes would come out scrambled.
    centres = (np.arange(2**model.BITS) + 0.5) * LSB
    codes = model.Pipeline(ideal()).convert(centres)
    assert list(codes) == list(range(2**model.BITS))


def test_even_bit_inversion_sets_code_one():
    # One LSB and a half in: slices 1 to 6 see a residue below their threshold.
    codes = model.Pipeline(ideal()).convert([1.5 * LSB, 2.5 * LSB])
    assert list(codes) == [1, 2]


# ---------------------------------------------------------------------------
# R18: the node current enters both the decision and the transfer
# ---------------------------------------------------------------------------
def test_slice1_mirror_error_gives_no_mid_scale_dnl():
    dnl, missing = ramp_dnl(with_mirror_error(1, 0.0025))
    assert missing == 0
    assert abs(dnl[63]) < 0.01


@pytest.mark.parametrize("error", [0.0025, -0.0025])
def test_slice2_mirror_error_carries_its_weight_at_mid_scale(error):
    dnl, _ = ramp_dnl(with_mirror_error(2, error))
    weight = 1.5 * 2 ** (8 - 2)
    assert weight == 96
    assert abs(dnl[63]) == pytest.approx(weight * abs(error), rel=0.15)


def test_slice2_error_sign_moves_mid_scale_code_both_ways():
    high, _ = ramp_dnl(with_mirror_error(2, 0.0025))
    low, _ = ramp_dnl(with_mirror_error(2, -0.0025))
    assert np.sign(high[63]) == -np.sign(low[63]) != 0


def test_large_slice2_error_misses_a_code():
    # A low ratio hands slice 3 too little span, which narrows the mid-scale code
    _, missing = ramp_dnl(with_mirror_error(2, -0.012))
    _, none = ramp_dnl(with_mirror_error(2, 0.012))
    assert missing == 1
    assert none == 0


# ---------------------------------------------------------------------------
# Dynamic terms
# ---------------------------------------------------------------------------
def test_still_dynamic_terms_change_nothing():
    static = model.Pipeline(ideal()).convert(np.linspace(0, model.FULL_SCALE, 300))
    dynamic = model.Pipeline(ideal(dynamic=True)).convert(np.linspace(0, model.FULL_SCALE, 300))
    assert list(static) == list(dynamic)


def test_decision_error_moves_mid_scale_edge():
    parameters = ideal(dynamic=True)
    parameters["senders"]["small"]["decision_error_a"] = 0.5 * 2 * LSB
    # D1 = 1 where u + c < 0, so a positive c delays the mid-scale edge by a quarter LSB
    dnl, _ = ramp_dnl(parameters)
    assert dnl[62] == pytest.approx(0.25, abs=0.02)
    assert dnl[63] == pytest.approx(-0.25, abs=0.02)


def test_noiseless_sine_reaches_ideal_sndr():
    figures = model.figures(ideal(dynamic=True))
    assert figures["sndr_db"] == pytest.approx(6.02 * model.BITS + 1.76 - 1.0, abs=1.0)


def test_sampling_noise_lowers_sndr():
    parameters = ideal(dynamic=True)
    parameters["sampling_noise_a"]["first"] = 0.5 * 2 * LSB
    assert model.figures(parameters)["sndr_db"] < model.figures(ideal(dynamic=True))["sndr_db"] - 2


def second_harmonic(codes):
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    image = model.SINE_POINTS - 2 * model.SINE_CYCLES
    return spectrum[image] / spectrum[model.SINE_CYCLES]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_conveyor_lag_rising_with_current_gives_its_second_harmonic(order):
    # tau = tau0 + k I delays the sine by k A w / 2 of second harmonic
    slope = 4.5e-3
    photo = [0.0, 5e-6, 10e-6]
    tau = [10e-9 + slope * current for current in photo]
    parameters = ideal(dynamic=True)
    parameters["conveyor_lag"] = {"photo_a": photo, "tau_s": tau if order == "rising" else tau[::-1]}
    amplitude = model.FULL_SCALE / 2 * 10 ** (model.SINE_DBFS / 20)
    omega = 2 * np.pi * model.SINE_CYCLES / model.SINE_POINTS * model.SAMPLE_RATE
    expected = slope * amplitude * omega / 2
    assert second_harmonic(model.sine(model.Pipeline(parameters))) == pytest.approx(expected, rel=0.1)


def test_constant_conveyor_lag_gives_no_second_harmonic():
    parameters = ideal(dynamic=True)
    parameters["conveyor_lag"] = {"photo_a": [0.0, 10e-6], "tau_s": [20e-9, 20e-9]}
    assert second_harmonic(model.sine(model.Pipeline(parameters))) < 10 ** (-55 / 20)


@pytest.mark.parametrize("reference", [9.9e-6, 10.1e-6])
def test_ramp_and_sine_span_the_reference_current(reference):
    parameters = ideal(dynamic=True)
    parameters["reference_a"] = reference
    pipeline = model.Pipeline(parameters)
    inputs, _ = model.ramp(pipeline)
    assert inputs[-1] - inputs[0] == pytest.approx((1 + 2 * model.RAMP_MARGIN) * reference)
    calls = []
    pipeline.convert = lambda photo, slope, noise: calls.append(photo) or np.zeros(len(photo), int)
    model.sine(pipeline)
    assert calls[0].mean() == pytest.approx(reference / 2, rel=1e-3)


def test_missing_reference_current_fails():
    parameters = ideal()
    del parameters["reference_a"]
    with pytest.raises(model.ParameterError):
        model.check_parameters(parameters)


def test_spread_figures_read_slice_2_and_3_and_unit():
    parameters = ideal()
    parameters["slices"][1]["mirror_error"] = [0.001, 0.002, 0.003]
    parameters["slices"][2]["mirror_error"] = [-0.001, -0.001, -0.001]
    parameters["slices"][0]["pedestal_a"] = 10.02e-6
    figures = model.spread_figures(parameters)
    assert figures["ratio2_error_pct"] == pytest.approx(0.2)
    assert figures["ratio3_error_pct"] == pytest.approx(-0.1)
    assert figures["unit_error_pct"] == pytest.approx(0.2)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / model.PARAMETER_FILE
    path.write_text(json.dumps(ideal(dynamic=True)))
    assert model.load_parameters(path)["dynamic"] is True


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "absent.json")


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / model.PARAMETER_FILE
    path.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


@pytest.mark.parametrize(
    "garble",
    [
        lambda p: p["slices"].pop(),
        lambda p: p["slices"][3].pop("second_a"),
        lambda p: p["slices"][1]["mirror_error"].pop(),
        lambda p: p["slices"][0].__setitem__("first_a", float("nan")),
        lambda p: p["slices"][0].__setitem__("first_a", "40u"),
        lambda p: p["conveyor"].__setitem__("photo_a", [10e-6, 0.0]),
        lambda p: p.pop("array"),
        lambda p: p.__setitem__("dynamic", "no"),
        lambda p: p.__setitem__("receivers", {}),
    ],
)
def test_garbled_parameters_fail(garble):
    parameters = ideal()
    garble(parameters)
    with pytest.raises(model.ParameterError):
        model.Pipeline(parameters)


def test_dynamic_set_without_its_sections_fails():
    parameters = ideal()
    parameters["dynamic"] = True
    with pytest.raises(model.ParameterError):
        model.check_parameters(parameters)


def test_model_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / model.PARAMETER_FILE
    path.write_text("{ not json")
    assert model.main([str(path)]) == 1
    assert "model:" in capsys.readouterr().err


def test_model_command_prints_every_figure(tmp_path, capsys):
    path = tmp_path / model.PARAMETER_FILE
    path.write_text(json.dumps(ideal(dynamic=True)))
    assert model.main([str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("dnl_max_lsb", "dnl_min_lsb", "missing_codes", "sndr_db", "ratio2_error_pct", "ratio3_error_pct", "unit_error_pct"):
        assert f"{name} = " in printed
