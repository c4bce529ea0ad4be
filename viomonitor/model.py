# ---------------------------------------------------------------------------
# model.py   behavioural model of the seven-slice pipeline
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

IB             = 10e-6
FULL_SCALE     = 10e-6
SLICES         = 7
BITS           = 7
MATCHED        = (2, 3)
PARAMETER_FILE = "parameters.json"

RAMP_POINTS    = 2**15
RAMP_MARGIN    = 0.05
SINE_POINTS    = 4096
SINE_CYCLES    = 2039
SINE_DBFS      = -1.0
SAMPLE_RATE    = 1e6
NOISE_SEED     = 1
MID_HELD       = IB + 10e-6


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------
def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _table(value, where: str, length: int | None = None) -> np.ndarray:
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{where} must be a list of at least two numbers")
    numbers = np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])
    if length is not None and numbers.size != length:
        raise ParameterError(f"{where} holds {numbers.size} values, {length} expected")
    return numbers


def _rising(values: np.ndarray, where: str) -> None:
    if not np.all(np.diff(values) > 0):
        raise ParameterError(f"{where} must rise strictly")


def _section(parameters: dict, name: str) -> dict:
    value = parameters.get(name)
    if not isinstance(value, dict):
        raise ParameterError(f"section {name} is missing")
    return value


def check_parameters(parameters) -> dict:
    """Raise ParameterError unless every figure the model reads is present and sound."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a mapping")
    dynamic = parameters.get("dynamic")
    if not isinstance(dynamic, bool):
        raise ParameterError("dynamic must be true or false")

    conveyor = _section(parameters, "conveyor")
    photo = _table(conveyor.get("photo_a"), "conveyor.photo_a")
    _rising(photo, "conveyor.photo_a")
    _table(conveyor.get("output_a"), "conveyor.output_a", photo.size)
    _number(conveyor.get("gain"), "conveyor.gain")
    _number(conveyor.get("pedestal_a"), "conveyor.pedestal_a")

    slices = parameters.get("slices")
    if not isinstance(slices, list) or len(slices) != SLICES:
        raise ParameterError(f"slices must list {SLICES} slices")
    for k, entry in enumerate(slices, start=1):
        if not isinstance(entry, dict):
            raise ParameterError(f"slice {k} is not a mapping")
        held = _table(entry.get("held_a"), f"slice {k} held_a")
        _rising(held, f"slice {k} held_a")
        _table(entry.get("mirror_error"), f"slice {k} mirror_error", held.size)
        for name in ("first_a", "pedestal_a", "second_a"):
            if not _number(entry.get(name), f"slice {k} {name}") > 0:
                raise ParameterError(f"slice {k} {name} must be positive")

    if not _number(parameters.get("reference_a"), "reference_a") > 0:
        raise ParameterError("reference_a must be positive")

    array = _section(parameters, "array")
    for name in ("base_scale", "small_scale"):
        if not _number(array.get(name), f"array.{name}") > 0:
            raise ParameterError(f"array.{name} must be positive")

    dynamic_sections = ("receivers", "senders", "tracking", "sampling_noise_a", "conveyor_lag")
    if not dynamic:
        present = [name for name in dynamic_sections if name in parameters]
        if present:
            raise ParameterError(f"dynamic is false but {', '.join(present)} given")
        return parameters

    for kind in ("small", "matched"):
        receiver = _section(_section(parameters, "receivers"), kind)
        for name in ("gain_error", "offset_a", "settling_rise", "settling_fall"):
            _number(receiver.get(name), f"receivers.{kind}.{name}")
        sender = _section(_section(parameters, "senders"), kind)
        _number(sender.get("decision_error_a"), f"senders.{kind}.decision_error_a")
        codes = _table(sender.get("codes_a"), f"senders.{kind}.codes_a")
        if not np.all(np.diff(codes) >= 0):
            raise ParameterError(f"senders.{kind}.codes_a must not fall")
        for name in ("first_shift_a", "pedestal_shift_a", "second_shift_a"):
            _table(sender.get(name), f"senders.{kind}.{name}", codes.size)
    tracking = _section(parameters, "tracking")
    held = _table(tracking.get("held_a"), "tracking.held_a")
    _rising(held, "tracking.held_a")
    _table(tracking.get("tau_s"), "tracking.tau_s", held.size)
    noise = _section(parameters, "sampling_noise_a")
    for name in ("first", "small", "matched"):
        if not _number(noise.get(name), f"sampling_noise_a.{name}") >= 0:
            raise ParameterError(f"sampling_noise_a.{name} must not be negative")
    lag = _section(parameters, "conveyor_lag")
    photo = _table(lag.get("photo_a"), "conveyor_lag.photo_a")
    _rising(photo, "conveyor_lag.photo_a")
    _table(lag.get("tau_s"), "conveyor_lag.tau_s", photo.size)
    return parameters


def load_parameters(path: str | Path) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot be read ({error})") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from error
    return check_parameters(parameters)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def kind(k: int) -> str:
    return "matched" if k in MATCHED else "small"


def _curve(x: list[float], y: list[float]) -> Callable[[float], float]:
    """Linear through the table, extended along its end segments."""
    xs, ys = np.asarray(x, float), np.asarray(y, float)

    def value(point: float) -> float:
        if point <= xs[0]:
            return float(ys[0] + (point - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
        if point >= xs[-1]:
            return float(ys[-1] + (point - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
        return float(np.interp(point, xs, ys))

    return value


def first_held(conveyor, conveyor_tau, tracking_tau, current: float, rate: float) -> float:
    """Current that S/H 1 holds for a photocurrent and its slope in A/s.

    The conveyor's pole and S/H 1's tracking lag both act as a delay of the
    input, each with its own time constant at the present current.
    """
    held = conveyor(current - conveyor_tau(current) * rate)
    gain = (conveyor(current + 1e-9) - conveyor(current - 1e-9)) / 2e-9
    return held - tracking_tau(held) * gain * rate


def held_record(parameters: dict, photo, slope) -> np.ndarray:
    """S/H 1's held currents for photocurrents and slopes, from the conveyor and lag tables alone."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a mapping")
    conveyor = _section(parameters, "conveyor")
    lag = _section(parameters, "conveyor_lag")
    tracking = _section(parameters, "tracking")
    tables = {}
    for where, section, x, y in (
        ("conveyor", conveyor, "photo_a", "output_a"),
        ("conveyor_lag", lag, "photo_a", "tau_s"),
        ("tracking", tracking, "held_a", "tau_s"),
    ):
        points = _table(section.get(x), f"{where}.{x}")
        _rising(points, f"{where}.{x}")
        tables[where] = _curve(points, _table(section.get(y), f"{where}.{y}", points.size))
    photo, slope = np.asarray(photo, float), np.asarray(slope, float)
    if photo.shape != slope.shape:
        raise ParameterError("photocurrents and slopes differ in length")
    return np.array(
        [
            first_held(tables["conveyor"], tables["conveyor_lag"], tables["tracking"], current, rate)
            for current, rate in zip(photo, slope)
        ]
    )


@dataclass
class Slice:
    mirror: Callable[[float], float]
    first: float
    pedestal: float
    second: float
    decision_error: float = 0.0
    first_shift: Callable[[float], float] = lambda x: 0.0
    pedestal_shift: Callable[[float], float] = lambda x: 0.0
    second_shift: Callable[[float], float] = lambda x: 0.0
    # the S/H that receives this slice's transfer
    gain_error: float = 0.0
    offset: float = 0.0
    settling_rise: float = 0.0
    settling_fall: float = 0.0
    noise: float = 0.0


class Pipeline:
    """The equations of the viomonitor architecture, section 8, one conversion at a time."""

    def __init__(self, parameters: dict):
        check_parameters(parameters)
        self.dynamic = parameters["dynamic"]
        conveyor = parameters["conveyor"]
        self.conveyor = _curve(conveyor["photo_a"], conveyor["output_a"])
        # the converter measures against the current that enters IREF
        self.full_scale = parameters["reference_a"]
        self.slices = []
        for k, entry in enumerate(parameters["slices"], start=1):
            self.slices.append(
                Slice(
                    mirror=_curve(entry["held_a"], entry["mirror_error"]),
                    first=entry["first_a"],
                    pedestal=entry["pedestal_a"],
                    second=entry["second_a"],
                )
            )
        self.conveyor_tau = lambda photo: 0.0
        self.tracking_tau = lambda held: 0.0
        self.first_noise = 0.0
        self.first_gain_error = 0.0
        self.first_offset = 0.0
        if self.dynamic:
            self._add_dynamics(parameters)

    def _add_dynamics(self, parameters: dict) -> None:
        lag = parameters["conveyor_lag"]
        self.conveyor_tau = _curve(lag["photo_a"], lag["tau_s"])
        tracking = parameters["tracking"]
        self.tracking_tau = _curve(tracking["held_a"], tracking["tau_s"])
        self.first_noise = parameters["sampling_noise_a"]["first"]
        self.first_gain_error = parameters["receivers"]["small"]["gain_error"]
        self.first_offset = parameters["receivers"]["small"]["offset_a"]
        for k, stage in enumerate(self.slices, start=1):
            sender = parameters["senders"][kind(k)]
            stage.decision_error = sender["decision_error_a"]
            codes = sender["codes_a"]
            stage.first_shift = _curve(codes, sender["first_shift_a"])
            stage.pedestal_shift = _curve(codes, sender["pedestal_shift_a"])
            stage.second_shift = _curve(codes, sender["second_shift_a"])
            if k < SLICES:
                receiver = parameters["receivers"][kind(k + 1)]
                stage.gain_error = receiver["gain_error"]
                stage.offset = receiver["offset_a"]
                stage.settling_rise = receiver["settling_rise"]
                stage.settling_fall = receiver["settling_fall"]
                stage.noise = parameters["sampling_noise_a"][kind(k + 1)]

    def convert(self, photo, slope=None, noise: np.random.Generator | None = None) -> np.ndarray:
        """Codes for photocurrents sampled in order, with their slopes in A/s for the lags."""
        photo = np.asarray(photo, float)
        slope = np.zeros_like(photo) if slope is None else np.asarray(slope, float)
        previous = [IB] * (SLICES + 1)
        codes = np.empty(photo.size, dtype=int)
        self.decisions = np.zeros((photo.size, SLICES), dtype=int)
        for n, (current, rate) in enumerate(zip(photo, slope)):
            held = first_held(self.conveyor, self.conveyor_tau, self.tracking_tau, current, rate)
            x = (1 + self.first_gain_error) * held - IB + self.first_offset
            if noise is not None:
                x += self.first_noise * noise.standard_normal()

            code = 0
            for k, stage in enumerate(self.slices, start=1):
                # node current, shared by the decision and the transfer (R18)
                u = stage.first - 2 * (1 + stage.mirror(IB + x)) * (IB + x)
                decision = int(u + stage.decision_error < 0)
                self.decisions[n, k - 1] = decision
                bit = decision if k % 2 else 1 - decision
                code |= bit << (SLICES - k)
                if k == SLICES:
                    break

                # transfer into S/H k+1, with R14 shifts at the sampling instant
                delivered = (
                    u
                    + stage.first_shift(x)
                    + stage.pedestal
                    + stage.pedestal_shift(x)
                    + decision * (stage.second + stage.second_shift(x))
                )
                t = (1 + stage.gain_error) * delivered - IB + stage.offset
                if noise is not None:
                    t += stage.noise * noise.standard_normal()
                last = previous[k]
                settling = stage.settling_rise if t > last else stage.settling_fall
                x = t + settling * (last - t)
                previous[k] = x
            codes[n] = code
        return codes


def ideal_parameters(full_scale: float = FULL_SCALE) -> dict:
    """Static parameters of exact slices: conveyor gain 2, references 2 Ib and Ib."""
    held = [IB, IB + 2 * full_scale]
    return {
        "dynamic": False,
        "conveyor": {"photo_a": [0.0, full_scale], "output_a": [IB, IB + 2 * full_scale], "gain": 2.0, "pedestal_a": 0.0},
        "slices": [
            {"held_a": held, "mirror_error": [0.0, 0.0], "first_a": 2 * IB + 2 * full_scale,
             "pedestal_a": IB, "second_a": 2 * full_scale}
            for _ in range(SLICES)
        ],
        "reference_a": full_scale,
        "array": {"base_scale": 1.0, "small_scale": 1.0},
    }


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def ramp(pipeline: Pipeline) -> tuple[np.ndarray, np.ndarray]:
    """A fine ramp beyond both ends of the range, without noise or slope."""
    scale = pipeline.full_scale
    inputs = np.linspace(-RAMP_MARGIN * scale, (1 + RAMP_MARGIN) * scale, RAMP_POINTS)
    return inputs, pipeline.convert(inputs)


def sine(pipeline: Pipeline) -> np.ndarray:
    """The coherent sine near Nyquist at -1 dBFS, with the sampling noise."""
    amplitude = pipeline.full_scale / 2 * 10 ** (SINE_DBFS / 20)
    omega = 2 * np.pi * SINE_CYCLES / SINE_POINTS * SAMPLE_RATE
    times = np.arange(SINE_POINTS) / SAMPLE_RATE
    photo = pipeline.full_scale / 2 + amplitude * np.sin(omega * times)
    slope = amplitude * omega * np.cos(omega * times)
    return pipeline.convert(photo, slope, np.random.default_rng(NOISE_SEED))


def spread_figures(parameters: dict) -> dict[str, float]:
    """Mirror ratio errors of slices 2 and 3 and one array unit's error, in %."""
    figures = {}
    for k in (2, 3):
        entry = parameters["slices"][k - 1]
        figures[f"ratio{k}_error_pct"] = 100 * _curve(entry["held_a"], entry["mirror_error"])(MID_HELD)
    unit = parameters["slices"][0]["pedestal_a"]
    figures["unit_error_pct"] = 100 * (unit / (parameters["array"]["base_scale"] * IB) - 1)
    return figures


def figures(parameters: dict) -> dict[str, float]:
    from viomonitor.linearity import dnl_inl, missing_codes, transitions_from_ramp
    from viomonitor.spectrum import sndr_db

    pipeline = Pipeline(parameters)
    inputs, codes = ramp(pipeline)
    transitions = transitions_from_ramp(inputs, codes, bits=BITS)
    dnl, _ = dnl_inl(transitions)
    results = {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "missing_codes": missing_codes(transitions),
    }
    if pipeline.dynamic:
        results["sndr_db"] = sndr_db(sine(pipeline), SINE_CYCLES, bits=BITS)
    return results | spread_figures(parameters)


def main(argv: list[str] | None = None) -> int:
    from viomonitor.codes import RecordError

    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.model", description="DNL and SNDR of the model.")
    parser.add_argument("parameters", help=f"the characterisation's {PARAMETER_FILE}")
    options = parser.parse_args(argv)
    try:
        results = figures(load_parameters(options.parameters))
    except (ParameterError, RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
