# ---------------------------------------------------------------------------
# sequencer_bench.py   sequencer against the model's decisions and codes
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from viomonitor.model import BITS, FULL_SCALE, SAMPLE_RATE, SINE_CYCLES, SINE_DBFS, SINE_POINTS, Pipeline, ideal_parameters

RTL          = "rtl/sequencer.sv"
BENCH        = "verification/sequencer_tb.sv"
RESET_TEST   = "verification/reset_test.sv"
SINE_SAMPLES = 256
FIGURE       = re.compile(r"^(checks|failures|unknown_outputs) = (\S+)$", re.M)


class BenchError(RuntimeError):
    """A run that did not give its figures."""


# ---------------------------------------------------------------------------
# Model vectors
# ---------------------------------------------------------------------------
def model_inputs(full_scale: float = FULL_SCALE) -> np.ndarray:
    """Every code centre in order, then the start of the sine near Nyquist."""
    lsb = full_scale / 2**BITS
    ramp = (np.arange(2**BITS) + 0.5) * lsb
    amplitude = full_scale / 2 * 10 ** (SINE_DBFS / 20)
    times = np.arange(SINE_SAMPLES) / SAMPLE_RATE
    sine = full_scale / 2 + amplitude * np.sin(2 * np.pi * SINE_CYCLES / SINE_POINTS * SAMPLE_RATE * times)
    return np.concatenate([ramp, sine])


def model_vectors(inputs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Decision words (bit k-1 is D_k) and codes of the ideal slices."""
    pipeline = Pipeline(ideal_parameters())
    codes = pipeline.convert(inputs)
    words = (pipeline.decisions << np.arange(pipeline.decisions.shape[1])).sum(axis=1)
    return words.astype(int), codes.astype(int)


def write_hex(path: Path, values: np.ndarray) -> None:
    path.write_text("".join(f"{int(value):02x}\n" for value in values))


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------
def read_figures(text: str, names: tuple[str, ...]) -> dict[str, int]:
    """The named 'name = integer' lines of a run, the last of each."""
    found: dict[str, int] = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = int(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a count") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(command: list[str], log: Path) -> str:
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited {done.returncode}; see {log}")
    return text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        print("sequencer_bench: no run folder; give --out or run through signoff sim", file=sys.stderr)
        return 1
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    words, codes = model_vectors(model_inputs())
    write_hex(folder / "decisions.hex", words)
    write_hex(folder / "codes.hex", codes)
    try:
        run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_tb", "-o", str(folder / "sequencer_tb.vvp"), RTL, BENCH],
            folder / "compile_bench.log")
        run(["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(folder / "reset_test.vvp"), RTL, RESET_TEST],
            folder / "compile_reset.log")
        bench = run(["vvp", "-n", str(folder / "sequencer_tb.vvp"), f"+decisions={folder / 'decisions.hex'}",
                     f"+codes={folder / 'codes.hex'}", f"+vectors={len(codes)}"], folder / "sequencer_tb.log")
        reset = run(["vvp", "-n", str(folder / "reset_test.vvp")], folder / "reset_test.log")
        figures = read_figures(bench, ("checks", "failures")) | read_figures(reset, ("unknown_outputs",))
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    for line in bench.splitlines():
        if line.startswith(("FAIL", "codes checked")):
            print(line)
    print(f"vectors = {len(codes)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
