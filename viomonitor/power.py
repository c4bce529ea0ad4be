# ---------------------------------------------------------------------------
# power.py   converting supply current from analog and logic runs
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from viomonitor.characterise import CharacterisationError, run_deck
from viomonitor.codes import RecordError, read_record

ANALOG_DECK  = "benches/power.sp"
LOGIC_DECK   = "benches/power_logic.sp"
COSIM        = "benches/sequencer_cosim.inc"
SEQUENCER    = "build/sequencer.vvp"
DECISIONS    = [f"d{k}" for k in range(1, 8)]
FLAT_VOLTS   = 1e-3
EDGE_BAND    = 0.1
FIGURE       = re.compile(r"^(ivdda_ua|ivddd_ua) = (\S+)$", re.M)


class PowerError(RuntimeError):
    """A run that did not give its supply figure."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def settings() -> dict[str, str]:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PowerError(f"{', '.join(missing)} not set; run through signoff sim")
    found = {name: os.environ[name] for name in names}
    found["ROOT"] = str(Path.cwd())
    return found


def assemble(path: str, found: dict[str, str]) -> str:
    """A bench file with the corner's header and cells after its title line."""
    title, _, body = (Path(found["ROOT"]) / path).read_text().partition("\n")
    body = body.replace(f"$ROOT/{COSIM}", Path(COSIM).name)
    body = body.replace("$ROOT", found["ROOT"]).replace("$PDK_ROOT", found["PDK_ROOT"])
    return "\n".join([title, f".include {found['SIGNOFF_HEADER']}", f".include {found['SIGNOFF_NETLIST']}", body])


def place_sequencer(found: dict[str, str]) -> None:
    """Link the compiled sequencer into the run folder under a lower-case name.

    ngspice lower-cases d_cosim's sim_args, so the project's own path, which
    may hold capitals, cannot stand there.
    """
    folder = Path(found["SIGNOFF_DIR"])
    source = Path(found["ROOT"]) / SEQUENCER
    if not source.is_file():
        raise PowerError(f"{source} is missing; run make first")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(source)
    text = (Path(found["ROOT"]) / COSIM).read_text().replace(f"$ROOT/{SEQUENCER}", "./sequencer.vvp")
    (folder / Path(COSIM).name).write_text(text)


def replay(record: dict[str, np.ndarray]) -> str:
    """PWL sources that repeat the recorded decisions edge by edge.

    Coupling glitches within 10% of a rail are set to the rail, because they
    switch no gate and every PWL corner is a time step of the logic run.
    The rail is the highest level that any decision reaches.
    """
    time = record["time"]
    rail = max(float(record[name].max()) for name in DECISIONS)
    lines = []
    for name in DECISIONS:
        volts = record[name]
        volts = np.where(volts < EDGE_BAND * rail, 0.0, np.where(volts > (1 - EDGE_BAND) * rail, rail, volts))
        moving = np.abs(np.diff(volts)) > FLAT_VOLTS
        keep = np.zeros(volts.size, dtype=bool)
        keep[[0, -1]] = True
        keep[:-1] |= moving
        keep[1:] |= moving
        points = " ".join(f"{when:.6e} {value:.5f}" for when, value in zip(time[keep], volts[keep]))
        lines.append(f"V{name} {name} 0 pwl({points})")
    return "\n".join(lines) + "\n"


def figure(log: Path, name: str) -> float:
    values = dict(FIGURE.findall(log.read_text()))
    if name not in values:
        raise PowerError(f"{log.name} printed no {name}; see {log}")
    return float(values[name])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def main() -> int:
    try:
        found = settings()
        folder = Path(found["SIGNOFF_DIR"])

        # VDDA with the sequencer in d_cosim
        place_sequencer(found)
        analog_seconds = run_deck("analog", assemble(ANALOG_DECK, found), folder)
        ivdda = figure(folder / "analog.log", "ivdda_ua")

        # VDDD from the cell sequencer alone
        record = read_record(folder / "decisions.txt", required=("time", *DECISIONS))
        (folder / "decisions.inc").write_text(replay(record))
        logic_seconds = run_deck("logic", assemble(LOGIC_DECK, found), folder)
        ivddd = figure(folder / "logic.log", "ivddd_ua")
    except (PowerError, CharacterisationError, RecordError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"power: analog run {analog_seconds:.0f} s, logic run {logic_seconds:.0f} s", file=sys.stderr)
    print(f"ivdda_ua = {ivdda:.4f}")
    print(f"ivddd_ua = {ivddd:.4f}")
    print(f"supply_ua = {ivdda + ivddd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
