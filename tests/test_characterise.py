# ---------------------------------------------------------------------------
# test_characterise.py   reading the characterisation decks' results
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from viomonitor import characterise as chz

T = chz.TICK


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def operating_table(mirror=0.001, gain=1.998, pedestal=10.1e-6):
    x_ua = np.array(chz.SWEEP_UA, dtype=float)
    x = x_ua * 1e-6
    table = {"v-sweep": x_ua, "i(vc)": pedestal + gain * x / 2}
    for k in range(1, chz.SLICES + 1):
        held = table["i(vc)"] if k == 1 else chz.IB + x
        table[f"i(vmpa{k})"] = np.full_like(x, 40.4e-6)
        table[f"i(vmpi{k})"] = np.full_like(x, 10.1e-6)
        table[f"i(vmpr{k})"] = np.full_like(x, 20.2e-6)
        table[f"i(vr{k})"] = 40.4e-6 - 2 * (1 + mirror) * held
        table[f"v(xs{k}.g)"] = 0.7 + 0.01 * held / 1e-6
    table["i(vmcpo)"] = np.full_like(x, 50.5e-6)
    table["i(vmcpi)"] = np.full_like(x, 20.2e-6)
    table["i(vref)"] = np.full_like(x, 10.1e-6)
    return table


def transient_table(gain_error=0.002, offset=5e-9, rise=0.01, fall=0.02, decision_error=30e-9, flip_codes=()):
    """Piecewise-constant record of both pairs, one conversion a period."""
    codes = chz.CODES_UA
    probes = chz.PROBES_A
    count = len(codes) + len(probes)
    time = np.arange(0, chz.START + count * chz.PERIOD, T / 20)
    table = {"time": time}
    index = np.clip(((time - chz.START) // chz.PERIOD).astype(int), -1, count - 1)
    phase = (time - chz.START) - index * chz.PERIOD

    # settled held current of each code, then the step towards it
    delivered = [30e-6 - 2 * code * 1e-6 + (20e-6 if code > 10 else 0) for code in codes]
    settled = [(1 + gain_error) * value + offset for value in delivered]
    held = []
    for n, value in enumerate(settled):
        if n and codes[n] != codes[n - 1]:
            factor = rise if value > settled[n - 1] else fall
            held.append(value + factor * (settled[n - 1] - value))
        else:
            held.append(value)
    decisions = [int(code > 10) ^ (code in flip_codes) for code in codes]
    decisions += [int(u + decision_error < 0) for u in probes]
    held += [20e-6] * len(probes)
    delivered += [20e-6] * len(probes)

    def per_conversion(values, before=0.0):
        lookup = np.array(values)
        return np.where(index >= 0, lookup[np.maximum(index, 0)], before)

    previous = np.concatenate([[chz.IB], held[:-1]])
    tracked = per_conversion(delivered)
    holding = per_conversion(held)
    earlier = np.where(index >= 0, previous[np.maximum(index, 0)], chz.IB)
    output = np.where(phase >= 9.5 * T, holding, np.where(phase >= 7 * T, tracked, earlier))
    for sender, receiver in chz.PAIRS.values():
        table[f"i(vt{sender})"] = np.where((phase >= 2 * T) & (phase < 8 * T), tracked, 0.0)
        table[f"v(td{sender})"] = 1.8 * per_conversion(decisions)
        table[f"i(vmtpa{receiver})"] = np.full_like(time, 40e-6)
        table[f"i(vrt{receiver})"] = 40e-6 - 2 * output
        table[f"i(vmtpa{sender})"] = np.full_like(time, 40e-6) + np.where(phase >= 7 * T, 3e-9, 0.0)
        table[f"i(vmtpi{sender})"] = np.full_like(time, 10e-6)
        table[f"i(vmtpr{sender})"] = np.full_like(time, 20e-6)
    return table


# ---------------------------------------------------------------------------
# Table reading
# ---------------------------------------------------------------------------
def test_table_round_trip(tmp_path):
    path = tmp_path / "operating.txt"
    write_table(path, operating_table())
    table = chz.read_table(path, chz.operating_vectors())
    assert table["i(vc)"][0] == pytest.approx(10.1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(chz.CharacterisationError):
        chz.read_table(tmp_path / "operating.txt", ["i(vc)"])


def test_table_without_a_column_fails(tmp_path):
    columns = operating_table()
    del columns["i(vr4)"]
    path = tmp_path / "operating.txt"
    write_table(path, columns)
    with pytest.raises(chz.CharacterisationError, match="i\\(vr4\\)"):
        chz.read_table(path, chz.operating_vectors())


@pytest.mark.parametrize("garble", ["1.0 2.0 nan", "1.0 abc 3.0", "1.0 2.0"])
def test_garbled_table_row_fails(tmp_path, garble):
    path = tmp_path / "table.txt"
    path.write_text(f"v-sweep i(vc) i(vr1)\n0 1e-5 2e-5\n{garble}\n")
    with pytest.raises(chz.CharacterisationError):
        chz.read_table(path, ["i(vc)", "i(vr1)"])


def test_echoed_value_must_be_there_and_finite(tmp_path):
    log = tmp_path / "small_signal.log"
    log.write_text("lag_0 -0.1 -0.12\nnoise_1 nan\n")
    assert chz.echoed(log, "lag_0", 2) == [-0.1, -0.12]
    with pytest.raises(chz.CharacterisationError):
        chz.echoed(log, "noise_1", 1)
    with pytest.raises(chz.CharacterisationError):
        chz.echoed(log, "noise_2", 1)


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
def test_operating_parameters_recover_mirror_and_conveyor():
    parameters = chz.operating_parameters(operating_table(mirror=0.001, gain=1.998, pedestal=10.1e-6))
    for entry in parameters["slices"]:
        assert np.allclose(entry["mirror_error"], 0.001)
        assert entry["pedestal_a"] == pytest.approx(10.1e-6)
    assert parameters["conveyor"]["gain"] == pytest.approx(1.998)
    assert parameters["conveyor"]["pedestal_a"] == pytest.approx(10.1e-6)
    assert parameters["array"]["base_scale"] == pytest.approx(1.01)


def test_mirror_error_sign_follows_the_output_units():
    high = chz.operating_parameters(operating_table(mirror=0.002))
    low = chz.operating_parameters(operating_table(mirror=-0.002))
    assert high["slices"][1]["mirror_error"][0] == pytest.approx(0.002)
    assert low["slices"][1]["mirror_error"][0] == pytest.approx(-0.002)


def test_sender_gates_hit_the_probe_currents():
    table = operating_table()
    gates = chz.sender_gates(table)
    assert len(gates["small"]) == len(chz.CODES_UA) + len(chz.PROBES_A)
    node, gate = table["i(vr3)"], table["v(xs3.g)"]
    order = np.argsort(gate)
    for level, probe in zip(gates["matched"][len(chz.CODES_UA):], chz.PROBES_A):
        assert np.interp(level, gate[order], node[order]) == pytest.approx(probe, abs=1e-10)


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------
def test_transient_parameters_recover_hold_settling_and_decision():
    result = chz.transient_parameters(transient_table(), 1.8)
    for kind in ("small", "matched"):
        receiver = result["receivers"][kind]
        assert receiver["gain_error"] == pytest.approx(0.002, abs=1e-5)
        assert receiver["offset_a"] == pytest.approx(5e-9, abs=2e-10)
        assert receiver["settling_rise"] == pytest.approx(0.01, abs=1e-4)
        assert receiver["settling_fall"] == pytest.approx(0.02, abs=1e-4)
        sender = result["senders"][kind]
        assert sender["decision_error_a"] == pytest.approx(30e-9)
        assert np.allclose(sender["first_shift_a"], 3e-9)


def test_rise_and_fall_are_not_swapped():
    result = chz.transient_parameters(transient_table(rise=0.03, fall=0.005), 1.8)
    assert result["receivers"]["small"]["settling_rise"] == pytest.approx(0.03, abs=1e-4)
    assert result["receivers"]["small"]["settling_fall"] == pytest.approx(0.005, abs=1e-4)


def test_negative_decision_error_is_read_with_its_sign():
    result = chz.transient_parameters(transient_table(decision_error=-100e-9), 1.8)
    assert result["senders"]["small"]["decision_error_a"] == pytest.approx(-90e-9)


def test_wrong_code_decision_fails():
    with pytest.raises(chz.CharacterisationError, match="decided"):
        chz.transient_parameters(transient_table(flip_codes=(19,)), 1.8)


def test_decision_beyond_every_probe_fails():
    with pytest.raises(chz.CharacterisationError, match="one decision"):
        chz.transient_parameters(transient_table(decision_error=5e-6), 1.8)


# ---------------------------------------------------------------------------
# Simulator failures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "output, status",
    [("Error: unknown subckt\n", 0), ("doAnalyses: TRAN:  Timestep too small\n", 0), ("", 1)],
)
def test_failed_ngspice_run_fails(tmp_path, monkeypatch, output, status):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setattr(chz, "NGSPICE", str(fake))
    with pytest.raises(chz.CharacterisationError):
        chz.run_deck("operating", "* deck\n.end\n", tmp_path)


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(chz.CharacterisationError, match="SIGNOFF_DIR"):
        chz.environment()
