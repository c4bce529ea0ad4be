# ---------------------------------------------------------------------------
# flow.py   sequencer through the stock OpenROAD flow, timed
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG      = "flow/sequencer.mk"
STA_SCRIPT  = "flow/sequencer_sta.tcl"
SDC         = "flow/sequencer.sdc"
DESIGN      = "viomonitor_sequencer"
KIT_LIB     = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Each corner is judged at both ends of the temperature range, and its figure
# is the worse of the two.
CORNERS = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}

SLACK       = re.compile(r"^(setup|hold)_slack_ns = (\S+)$", re.M)
DRC_COUNT   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA     = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations")


class FlowError(RuntimeError):
    """A flow step or report that gave no figure."""


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------
def read_slack(text: str) -> dict[str, float]:
    """Setup and hold slack from one timing run's output."""
    found = {kind: value for kind, value in SLACK.findall(text)}
    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} slack in the timing output")
    slack = {}
    for kind, value in found.items():
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack '{value}' is not a number") from None
        if slack[kind] != slack[kind] or abs(slack[kind]) > 1e6:
            raise FlowError(f"{kind} slack '{value}' is not a timed path")
    return slack


def worst_slack(runs: list[dict[str, float]]) -> dict[str, float]:
    """The smaller setup and hold slack over several timing runs."""
    if not runs:
        raise FlowError("no timing run to judge")
    return {kind: min(run[kind] for run in runs) for kind in ("setup", "hold")}


def read_route_violations(log: str) -> dict[str, int]:
    """Routing DRC count and antenna violations from the route step's log.

    The detailed router prints its count after each pass, and the antenna
    check runs after it, so the last of each is the routed block's.
    """
    drc = DRC_COUNT.findall(log)
    if not drc:
        raise FlowError("the route log has no final violation count")
    antenna = {"net": None, "pin": None}
    for _, count, kind in ANTENNA.findall(log):
        antenna[kind] = int(count)
    missing = [kind for kind, count in antenna.items() if count is None]
    if missing:
        raise FlowError(f"the route log has no antenna {' or '.join(missing)} count")
    return {"drc": int(drc[-1]), "antenna_nets": antenna["net"], "antenna_pins": antenna["pin"]}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(command: list[str], log: Path, env: dict[str, str]) -> str:
    with log.open("w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... exited {done.returncode}; see {log}")
    return text


def main() -> int:
    root = Path.cwd()
    for name in ("SIGNOFF_DIR", "PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB

    # Yosys's abc hangs where TERM is unset and TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    try:
        run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={root / CONFIG}",
             f"WORK_HOME={work}", f"PROJECT_ROOT={root}", "NUM_CORES=1"],
            folder / "orfs.log", env)

        results = work / "results" / "sky130hd" / DESIGN / "base"
        logs = work / "logs" / "sky130hd" / DESIGN / "base"
        figures: dict[str, float] = {}
        for corner, libraries in CORNERS.items():
            runs = []
            for library in libraries:
                timing_env = dict(env, LIB=str(kit / library), NETLIST=str(results / "6_final.v"),
                                  SPEF=str(results / "6_final.spef"), SDC=str(root / SDC))
                text = run(["sta", "-no_init", "-exit", str(root / STA_SCRIPT)],
                           folder / f"sta_{Path(library).stem}.log", timing_env)
                runs.append(read_slack(text))
                print(f"{Path(library).stem}: setup {runs[-1]['setup']:.3f} ns, hold {runs[-1]['hold']:.3f} ns")
            worst = worst_slack(runs)
            figures[f"setup_slack_{corner}_ns"] = worst["setup"]
            figures[f"hold_slack_{corner}_ns"] = worst["hold"]

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        violations = read_route_violations(route_log.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_drc = {violations['drc']}")
    print(f"antenna_nets = {violations['antenna_nets']}")
    print(f"antenna_pins = {violations['antenna_pins']}")
    print(f"route_violations = {sum(violations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
