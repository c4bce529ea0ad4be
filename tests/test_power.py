# ---------------------------------------------------------------------------
# test_power.py   decision replay and supply figures
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from viomonitor.power import DECISIONS, PowerError, figure, replay


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------
# Replay
# ---------------------------------------------------------------------------
def test_replay_keeps_edges_and_drops_flat_stretches():
    time = np.linspace(0, 1e-6, 1001)
    record = {"time": time}
    for k, name in enumerate(DECISIONS):
        record[name] = np.where(time > (k + 1) * 0.1e-6, 1.8, 0.0)
    text = replay(record)
    for k, name in enumerate(DECISIONS):
        when, volts = pwl_points(text, name)
        assert when.size == 4
        assert when[0] == 0 and when[-1] == pytest.approx(1e-6)
        assert np.interp([(k + 1) * 0.1e-6 - 2e-9, (k + 1) * 0.1e-6 + 2e-9], when, volts).tolist() == [0.0, 1.8]


def test_replay_follows_an_edge_inside_the_band():
    time = np.linspace(0, 100e-9, 101)
    ramp = np.clip((time - 40e-9) / 20e-9, 0, 1) * 1.8
    record = {"time": time, **{name: ramp for name in DECISIONS}}
    when, volts = pwl_points(replay(record), "d3")
    inside = (ramp >= 0.18) & (ramp <= 1.62)
    assert np.allclose(np.interp(time, when, volts)[inside], ramp[inside], atol=1e-4)
    assert volts.min() == 0.0 and volts.max() == pytest.approx(1.8)


def test_replay_drops_coupling_glitches():
    time = np.linspace(0, 1e-6, 1001)
    low = np.where((time > 0.3e-6) & (time < 0.31e-6), 0.05, 0.0)
    record = {"time": time, **{name: low for name in DECISIONS}}
    record["d1"] = np.full(time.size, 1.8) - low
    text = replay(record)
    assert pwl_points(text, "d2")[0].size == 2
    assert pwl_points(text, "d1")[1].tolist() == [1.8, 1.8]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_figure_read_from_log(tmp_path):
    log = tmp_path / "analog.log"
    log.write_text("analog codes 126 126, valid 1 1\nivdda_ua = 914.167\n")
    assert figure(log, "ivdda_ua") == pytest.approx(914.167)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "logic.log"
    log.write_text("power: the cell sequencer does not present full-scale codes, so no supply figure\n")
    with pytest.raises(PowerError, match="ivddd_ua"):
        figure(log, "ivddd_ua")
