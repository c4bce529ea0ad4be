# ---------------------------------------------------------------------------
# characterise.py   model parameters from ngspice block decks
# ---------------------------------------------------------------------------
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from viomonitor.model import IB, MATCHED, PARAMETER_FILE, SLICES, ParameterError, check_parameters

SWEEP_UA      = tuple(range(0, 21, 2))
SWITCH_BOOST  = 0.88
TICK          = 62.5e-9
PERIOD        = 16 * TICK
START         = 1e-6
EDGE          = 0.2e-9
NGSPICE       = os.environ.get("NGSPICE", "ngspice")
RUN_TIMEOUT_S = 600

# Sender codes, x in uA. Each level is held for two conversions, so the second
# is settled and the first is a step from the level before, both ways.
CODES_UA = (1, 1, 19, 19, 1, 1, 6, 6, 14, 14, 9, 9, 11, 11)

# Sender and receiver positions of the two transient pairs. The operating
# deck's slice in the sender's position gives the gate level of each code.
PAIRS = {"small": (1, 2), "matched": (3, 4)}

# Node currents of the threshold probes, in A. They grow threefold, because
# the decision error at ff_hot lies beyond 160 nA.
PROBES_A = tuple(sign * 15e-9 * 3**step for step in range(5) for sign in (1, -1))

# Nominal currents of the array's outputs: conveyor, then 2 Ib + Ra, Ib, Rb
NOMINAL = {"cpo": 50e-6, "cpi": 20e-6, "pa": 40e-6, "pi": 10e-6, "pr": 20e-6}

ARRAY_NAMES = ["cpo", "cpi"] + [f"{kind}{k}" for k in range(1, SLICES + 1) for kind in ("pa", "pi", "pr")]


class CharacterisationError(RuntimeError):
    """A deck that did not run, or a figure that could not be read."""


# ---------------------------------------------------------------------------
# Run environment
# ---------------------------------------------------------------------------
def environment() -> dict[str, str]:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set; run through signoff sim")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise CharacterisationError(f"{name} names {settings[name]}, which does not exist")
    settings["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    settings["SAMPLE_DYNAMICS"] = os.environ.get("VIOMONITOR_SAMPLE_DYNAMICS", "")
    settings["ROOT"] = str(Path.cwd())
    return settings


def deck_head(title: str, settings: dict[str, str]) -> list[str]:
    root = settings["ROOT"]
    return [
        f"* {title}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {root}/spice/viomonitor_slice.sp",
        f".include {root}/spice/viomonitor_slice_matched.sp",
        "",
        "Vdda   vdda 0 {vdd}",
        "",
    ]


def run_deck(name: str, text: str, folder: Path) -> float:
    """Run one deck in batch mode; any ngspice error fails the whole characterisation."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    try:
        result = subprocess.run(
            [NGSPICE, "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=RUN_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise CharacterisationError(f"{name}: ngspice did not finish in {RUN_TIMEOUT_S} s") from error
    log.write_text(result.stdout)
    markers = ("simulation(s) aborted", "timestep too small", "no such vector", "valid modelname", "singular matrix")
    failures = [
        line
        for line in result.stdout.splitlines()
        if line.lower().startswith(("error", "fatal")) or any(marker in line.lower() for marker in markers)
    ]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise CharacterisationError(f"{name}: ngspice failed ({detail}); see {log}")
    return time.monotonic() - start


def read_table(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """A wrdata table with one scale column and a header line of vector names."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot be read ({error})") from error
    if len(lines) < 2:
        raise CharacterisationError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise CharacterisationError(f"{path}: columns {', '.join(missing)} missing")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CharacterisationError(f"{path}: a row is not numeric ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise CharacterisationError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.isfinite(rows).all():
        raise CharacterisationError(f"{path}: a value is not a number")
    return {name: rows[:, header.index(name.lower())] for name in [header[0], *columns]}


def control(lines: list[str]) -> list[str]:
    return [
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *lines,
        ".endc",
        ".end",
        "",
    ]


# ---------------------------------------------------------------------------
# Shared deck parts
# ---------------------------------------------------------------------------
def slice_cell(k: int) -> str:
    return "viomonitor_slice_matched" if k in MATCHED else "viomonitor_slice"


def cascode_line(k: int) -> str:
    return "vcnm" if k in MATCHED else "vcn"


def bias(prefix: str) -> list[str]:
    """Reference source, bias and source array; every array output through an ammeter."""
    p = prefix
    lines = [
        f"Iref{p}  vdda {p}irefs 10u",
        f"Rref{p}  vdda {p}irefs 10meg",
        f"Cref{p}  {p}irefs 0 1p",
        f"Vref{p}  {p}irefs {p}iref 0",
        f"XBIAS{p} {p}iref {p}vbp {p}vcp {p}vcn {p}vcnm 0 vdda 0 vdda 0 viomonitor_bias",
        f"XSRC{p}  " + " ".join(f"{p}{name}a" for name in ARRAY_NAMES) + f" {p}vbp vdda viomonitor_sources",
    ]
    lines += [f"Vm{p}{name} {p}{name}a {p}{name} 0" for name in ARRAY_NAMES]
    return lines + [""]


def slice_instance(prefix: str, k: int, position: int, phases: str, line: str) -> str:
    p = prefix
    return (
        f"X{p}{k} {p}in{k} {p}res{k} {p}d{k} {p}db{k} {phases} "
        f"{p}pa{position} {p}pi{position} {p}pr{position} {p}vbp {p}vcp {p}{line} vdda 0 {slice_cell(position)}"
    )


def forced_switches(name: str, line: str) -> list[str]:
    """Hold both S/H switches on from bench sources, as the bootstraps do while tracking.

    An operating point never charges the bootstrap capacitors, so their gates
    are driven SWITCH_BOOST VDDA above the line instead.
    """
    return [
        f"Bsg{name} {name}.xsh.sgg 0 v = v({line}) + {{{SWITCH_BOOST}*vdd}}",
        f"Bsi{name} {name}.xsh.sgi 0 v = v({line}) + {{{SWITCH_BOOST}*vdd}}",
    ]


def held_at_dump(prefix: str, k: int) -> list[str]:
    p = prefix
    return [f"Vr{p}{k} {p}res{k} {p}rh{k} 0", f"Er{p}{k} {p}rh{k} 0 x{p}{k}.xst.dump 0 1"]


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def stepped(levels: list[float], change: float) -> str:
    """One level a conversion, changed `change` seconds before the conversion starts.

    A sender changed in tick 8 kicks the receiver just as it samples, so the
    change is made in tick 15, while the sender sits clamped.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        moment = START + index * PERIOD - change
        points += [(moment, levels[index - 1]), (moment + 1e-9, levels[index])]
    return pwl(points)


def phase(name: str, node: str, first_tick: int, ticks: int, count: int) -> str:
    start = START + first_tick * TICK
    width = ticks * TICK - EDGE
    return f"V{name} {node} 0 pulse(0 {{vdd}} {start:.9g} {EDGE:g} {EDGE:g} {width:.9g} {PERIOD:.9g} {count})"


# Compare in tick 1 and transfer in ticks 2 to 7, the converter's odd half
def odd_phases(count: int) -> list[str]:
    return [
        phase("cmp", "cmpo", 1, 1, count),
        phase("xfr", "xfro", 2, 6, count),
        "XDCO   cmpo co cob cos cosb col vdda 0 viomonitor_phase_driver",
        "XDTO   xfro to tob tos tosb tol vdda 0 viomonitor_phase_driver",
        "Cwco   co   0  60f",
        "Cwcos  cos  0  60f",
        "Cwcol  col  0  60f",
        "Cwto   to   0  40f",
        "Cwtos  tos  0  100f",
        "",
    ]


# ---------------------------------------------------------------------------
# Operating part: mirrors, sources and conveyor
# ---------------------------------------------------------------------------
# Every S/H tracks its own bench current Ib + x while its stage sits in the
# compare state, with the residue node held at its own dump level. That is
# the level it was clamped to, and at x = 10 uA the dump carries the same
# current in reset and compare, so the node current is read where the
# decision is made. Vx carries x in uA, and the conveyor sees x / 2.
TRACKING = "vdda 0 vdda vdda 0 vdda vdda 0 vdda"


def operating_part() -> list[str]:
    lines = bias("")
    lines += [
        "Vx     sweep 0 0",
        "Gpd    iin   0 sweep 0 0.5u",
        "Cpd    iin   0 2p",
        "Rdark  iin   0 1g",
        "XCONV  iin l0 vdda 0 0 cpo cpi vbp vcp vdda 0 viomonitor_conveyor",
        "Vc     l0    in1 0",
    ]
    for k in range(2, SLICES + 1):
        lines.append(f"Ib{k}    vdda  in{k} {IB:g}")
        lines.append(f"Gx{k}    vdda  in{k} sweep 0 1u")
    for k in range(1, SLICES + 1):
        lines.append(slice_instance("", k, k, TRACKING, cascode_line(k)).replace(f"X{k} ", f"XS{k} ", 1))
        lines += forced_switches(f"xs{k}", f"in{k}")
        lines += [f"Vr{k}    res{k} rh{k} 0", f"Er{k}    rh{k} 0 xs{k}.xst.dump 0 1"]
    return lines + [""]


def operating_vectors() -> list[str]:
    vectors = ["i(vc)", "i(vref)"] + [f"i(vr{k})" for k in range(1, SLICES + 1)]
    vectors += [f"v(xs{k}.g)" for k in sorted({sender for sender, _ in PAIRS.values()} | set(NOISE_AT))]
    return vectors + [f"i(vm{name})" for name in ARRAY_NAMES]


def array_classes(table: dict[str, np.ndarray]) -> dict[str, float]:
    """Mean unit current of each class against its nominal, over the sweep."""
    def ratio(names: list[str]) -> float:
        delivered = sum(np.mean(table[f"i(vm{name})"]) for name in names)
        return float(delivered / sum(NOMINAL[name.rstrip("0123456789")] for name in names))

    base = ["cpo", "cpi"] + [f"{kind}{k}" for k in (1, 2, 3) for kind in ("pa", "pi", "pr")]
    small = [f"{kind}{k}" for k in (4, 5, 6, 7) for kind in ("pa", "pi", "pr")]
    return {"base_scale": ratio(base), "small_scale": ratio(small)}


def operating_parameters(table: dict[str, np.ndarray]) -> dict:
    x = table["v-sweep"] * 1e-6
    held = {1: table["i(vc)"]} | {k: IB + x for k in range(2, SLICES + 1)}
    slices = []
    for k in range(1, SLICES + 1):
        first = table[f"i(vmpa{k})"]
        node = table[f"i(vr{k})"]
        slices.append(
            {
                "held_a": held[k].tolist(),
                "mirror_error": ((first - node) / (2 * held[k]) - 1).tolist(),
                "first_a": float(np.mean(first)),
                "pedestal_a": float(np.mean(table[f"i(vmpi{k})"])),
                "second_a": float(np.mean(table[f"i(vmpr{k})"])),
            }
        )
    photo = x / 2
    gain, pedestal = np.polyfit(photo, held[1], 1)
    return {
        "conveyor": {
            "photo_a": photo.tolist(),
            "output_a": held[1].tolist(),
            "gain": float(gain),
            "pedestal_a": float(pedestal),
        },
        "slices": slices,
        "array": array_classes(table),
        "reference_a": float(np.mean(table["i(vref)"])),
    }


# ---------------------------------------------------------------------------
# Transient part: charge injection, settling and sources at sampling
# ---------------------------------------------------------------------------
# Two pairs run the odd-half phases. In each a sender slice holds its gate at
# a bench voltage and transfers into the S/H of a receiver of the other kind,
# whose stage reads its held current with the node at its dump level. The
# gate levels come from the operating points of the same corner, which hold
# the same devices because the nominal run has no mismatch.
def transient_part(gates: dict[str, list[float]]) -> list[str]:
    count = len(next(iter(gates.values())))
    lines = bias("t") + odd_phases(count + 1) + ["Vline  tline 0 0.9", ""]
    for kind, (sender, receiver) in PAIRS.items():
        lines += [
            f"* {kind} sender into the other kind",
            slice_instance("t", sender, sender, "0 vdda 0 co cob cos col tos tosb", cascode_line(sender)).replace(
                f"t{sender} tin{sender} ", f"t{sender} tline ", 1
            ),
            f"Vg{sender} xt{sender}.g 0 " + stepped(gates[kind], TICK),
            f"Vt{sender} tres{sender} tin{receiver} 0",
            f"Cwr{sender} tres{sender} 0 30f",
            slice_instance("t", receiver, receiver, "to tob tos vdda 0 vdda vdda 0 vdda", cascode_line(receiver)),
            *held_at_dump("t", receiver),
            "",
        ]
    return lines


def transient_vectors() -> list[str]:
    vectors = []
    for sender, receiver in PAIRS.values():
        vectors += [f"i(vt{sender})", f"v(td{sender})", f"i(vrt{receiver})", f"i(vmtpa{receiver})"]
        vectors += [f"i(vmtpa{sender})", f"i(vmtpi{sender})", f"i(vmtpr{sender})"]
    return vectors


def window(table: dict[str, np.ndarray], name: str, start: float, stop: float) -> float:
    time_axis = table["time"]
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 2:
        raise CharacterisationError(f"transient has fewer than two points from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(table[name][inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def conversion_figures(table: dict[str, np.ndarray], sender: int, receiver: int, count: int, supply: float) -> list[dict]:
    """Per conversion: decision, delivered and held currents, sources at sampling."""
    rows = []
    for index in range(count):
        begin = START + index * PERIOD
        sampling = (begin + 7.3 * TICK, begin + 7.9 * TICK)
        holding = (begin + 10 * TICK, begin + 15.5 * TICK)
        def output(span: tuple[float, float]) -> float:
            return window(table, f"i(vmtpa{receiver})", *span) - window(table, f"i(vrt{receiver})", *span)

        latched = window(table, f"v(td{sender})", begin + 3 * TICK, begin + 6 * TICK)
        rows.append(
            {
                "decision": int(latched > supply / 2),
                "delivered_a": window(table, f"i(vt{sender})", *sampling),
                "tracked_a": output(sampling) / 2,
                "held_a": output(holding) / 2,
                "first_a": window(table, f"i(vmtpa{sender})", *sampling),
                "pedestal_a": window(table, f"i(vmtpi{sender})", *sampling),
                "second_a": window(table, f"i(vmtpr{sender})", *sampling),
            }
        )
    return rows


def transient_parameters(table: dict[str, np.ndarray], supply: float) -> dict:
    """h, q and s of each receiving S/H kind; decision error and R14 shifts of each sender."""
    count = len(CODES_UA)
    settled = [index for index in range(1, count) if CODES_UA[index] == CODES_UA[index - 1]]
    steps = [index for index in range(1, count) if CODES_UA[index] != CODES_UA[index - 1]]
    receivers, senders = {}, {}
    for kind, (sender, receiver) in PAIRS.items():
        rows = conversion_figures(table, sender, receiver, count + len(PROBES_A), supply)
        for i in settled:
            expected = int(CODES_UA[i] > 10)
            if rows[i]["decision"] != expected:
                raise CharacterisationError(
                    f"{kind} sender decided {rows[i]['decision']} for x = {CODES_UA[i]} uA, {expected} expected"
                )

        # receiving S/H gain and offset against the current delivered to it
        delivered = np.array([rows[i]["delivered_a"] for i in settled])
        held = np.array([rows[i]["delivered_a"] * rows[i]["held_a"] / rows[i]["tracked_a"] for i in settled])
        slope, offset = np.polyfit(delivered, held, 1)

        # settling factor of each step, against the settled value that follows it
        rise, fall = [], []
        for i in steps:
            final = rows[i + 1]["held_a"]
            previous = rows[i - 1]["held_a"]
            (rise if final > previous else fall).append((rows[i]["held_a"] - final) / (previous - final))
        if not rise or not fall:
            raise CharacterisationError(f"{kind} pair: the code list has no step in one direction")
        other = "matched" if kind == "small" else "small"
        receivers[other] = {
            "gain_error": float(slope - 1),
            "offset_a": float(offset),
            "settling_rise": float(max(rise, key=abs)),
            "settling_fall": float(max(fall, key=abs)),
        }

        # decision error: D = 1 where u + c < 0, so the flip lies at u = -c
        probes = sorted(zip(PROBES_A, (row["decision"] for row in rows[count:])))
        ones = [u for u, decision in probes if decision == 1]
        zeros = [u for u, decision in probes if decision == 0]
        if not ones or not zeros:
            raise CharacterisationError(f"{kind} sender gave one decision for every probe")
        flip = (max(ones) + min(zeros)) / 2
        resolution = (max(max(ones), min(zeros)) - min(max(ones), min(zeros))) / 2

        # sender's sources at the sampling instant against the quiet operating
        # point, averaged over the settled conversions of each code
        codes = sorted({CODES_UA[i] for i in settled})
        senders[kind] = {
            "decision_error_a": float(-flip),
            "decision_resolution_a": float(resolution),
            "codes_a": [code * 1e-6 for code in codes],
        }
        for name, vector in (("first", "pa"), ("pedestal", "pi"), ("second", "pr")):
            quiet = float(table[f"i(vmt{vector}{sender})"][0])
            senders[kind][f"{name}_shift_a"] = [
                float(np.mean([rows[i][f"{name}_a"] for i in settled if CODES_UA[i] == code])) - quiet
                for code in codes
            ]
    return {"receivers": receivers, "senders": senders}


def sender_gates(table: dict[str, np.ndarray]) -> dict[str, list[float]]:
    """Gate voltage of each sender for every code and then every probe.

    The probes need the node current to a few nA, so the gate is found from a
    cubic through the sweep points nearest the threshold.
    """
    x = table["v-sweep"] * 1e-6
    gates = {}
    for kind, (k, _) in PAIRS.items():
        gate = table[f"v(xs{k}.g)"]
        held = table["i(vc)"] if k == 1 else IB + x
        node = table[f"i(vr{k})"]
        if not (np.all(np.diff(gate) > 0) and np.all(np.diff(node) < 0)):
            raise CharacterisationError(f"slice {k}: gate or node current is not monotonic over the sweep")
        levels = [float(np.interp(IB + code * 1e-6, held, gate)) for code in CODES_UA]
        near = np.argsort(np.abs(node))[:5]
        fit = np.polyfit(node[near], gate[near], 3)
        levels += [float(np.polyval(fit, probe)) for probe in PROBES_A]
        gates[kind] = levels
    return gates


# ---------------------------------------------------------------------------
# Small-signal part: tracking lag, conveyor pole and sampling noise
# ---------------------------------------------------------------------------
# The operating part again, with an AC photocurrent. The conveyor's pole is
# read from the phase of its output current, S/H 1's tracking time constant
# from the phase of its gate against that current, both at PROBE_HZ. The
# sampling noise is the gate noise of each tracking S/H, integrated over
# every frequency and turned into held current by the memory's gm.
PROBE_HZ   = 1e6
NOISE_AT   = (1, 2, 4)
PHOTO_UA   = (0.0, 1.0, 2.5, 5.0, 7.5, 10.0)


def small_signal_control(noise: bool = True) -> list[str]:
    lines = []
    for index, photo in enumerate(PHOTO_UA):
        lines += [
            f"alter vx dc = {2 * photo:g}",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let ph_c{index} = cph(i(vc))",
            f"let ph_g{index} = cph(v(xs1.g))",
            f"echo lag_{index} $&ph_c{index} $&ph_g{index}",
        ]
    if not noise:
        return lines
    lines.append("alter vx dc = 10")
    for k in NOISE_AT:
        lines += [f"noise v(xs{k}.g) Iac dec 10 1k 10g", f"echo noise_{k} $&onoise_total"]
    return lines
# ---------------------------------------------------------------------------
# Characterisation run
# ---------------------------------------------------------------------------
def operating_deck(settings: dict[str, str]) -> str:
    lines = deck_head("viomonitor characterisation, operating points", settings) + operating_part()
    vectors = operating_vectors()
    lines += control(
        [
            "save " + " ".join(vectors),
            f"dc Vx {SWEEP_UA[0]} {SWEEP_UA[-1]} {SWEEP_UA[1] - SWEEP_UA[0]}",
            "wrdata operating.txt " + " ".join(vectors),
        ]
    )
    return "\n".join(lines)


def transient_deck(settings: dict[str, str], gates: dict[str, list[float]]) -> str:
    count = len(next(iter(gates.values())))
    lines = deck_head("viomonitor characterisation, slice transients", settings) + transient_part(gates)
    vectors = transient_vectors()
    lines += control(
        [
            "save " + " ".join(vectors),
            f"tran 0.5n {START + count * PERIOD:.9g} 0 2n",
            "wrdata transient.txt " + " ".join(vectors),
        ]
    )
    return "\n".join(lines)


def small_signal_deck(settings: dict[str, str], noise: bool = True) -> str:
    lines = deck_head("viomonitor characterisation, tracking lag and sampling noise", settings)
    lines += operating_part() + ["Iac    iin 0 dc 0 ac 1", ""]
    return "\n".join(lines + control(small_signal_control(noise)))


def echoed(log: Path, name: str, fields: int) -> list[float]:
    for line in log.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                break
            if len(values) == fields and all(np.isfinite(values)):
                return values
            break
    raise CharacterisationError(f"{log}: no valid line {name} with {fields} values")


def small_signal_parameters(folder: Path, operating: dict[str, np.ndarray], noise: bool = True) -> dict:
    log = folder / "small_signal.log"
    omega = 2 * np.pi * PROBE_HZ
    lags = []
    for index, photo in enumerate(PHOTO_UA):
        conveyor, gate = echoed(log, f"lag_{index}", 2)
        lags.append(
            {
                "photo_a": photo * 1e-6,
                "conveyor_tau_s": float(-np.tan(conveyor) / omega),
                "tracking_tau_s": float(-np.tan(gate - conveyor) / omega),
            }
        )
    figures = {
        "conveyor_lag": {
            "photo_a": [lag["photo_a"] for lag in lags],
            "tau_s": [lag["conveyor_tau_s"] for lag in lags],
        },
        "tracking": {
            "held_a": [IB + 2 * lag["photo_a"] for lag in lags],
            "tau_s": [lag["tracking_tau_s"] for lag in lags],
        },
    }
    if not noise:
        return figures
    x = operating["v-sweep"] * 1e-6
    sampled = {}
    for k in NOISE_AT:
        held = operating["i(vc)"] if k == 1 else IB + x
        gm = float(np.interp(IB + 10e-6, held[1:], np.diff(held) / np.diff(operating[f"v(xs{k}.g)"])))
        (gate_noise,) = echoed(log, f"noise_{k}", 1)
        sampled["first" if k == 1 else slice_kind(k)] = gm * gate_noise
    return figures | {"sampling_noise_a": sampled}


def slice_kind(k: int) -> str:
    return "matched" if k in MATCHED else "small"


def characterise(settings: dict[str, str]) -> dict:
    folder = Path(settings["SIGNOFF_DIR"])
    nominal = not settings["SIGNOFF_SEED"]
    # make mismatch-corners runs the transients for every sample as well, on
    # the transient part's own copy of the cells, which draws its own mismatch
    dynamic = nominal or settings.get("SAMPLE_DYNAMICS") == "1"
    seconds = {"operating": run_deck("operating", operating_deck(settings), folder)}
    operating = read_table(folder / "operating.txt", operating_vectors())
    parameters = {
        "corner": settings["SIGNOFF_CORNER"],
        "seed": int(settings["SIGNOFF_SEED"]) if not nominal else None,
        "dynamic": dynamic,
    }
    parameters |= operating_parameters(operating)
    if dynamic:
        gates = sender_gates(operating)
        seconds["transient"] = run_deck("transient", transient_deck(settings, gates), folder)
        transient = read_table(folder / "transient.txt", transient_vectors())
        parameters |= transient_parameters(transient, float(settings["SIGNOFF_VDD"]))
        seconds["small_signal"] = run_deck("small_signal", small_signal_deck(settings), folder)
        parameters |= small_signal_parameters(folder, operating)
    parameters["run_seconds"] = {name: round(value, 1) for name, value in seconds.items()}
    return parameters


def main() -> int:
    try:
        settings = environment()
        parameters = characterise(settings)
        check_parameters(parameters)
    except (CharacterisationError, ParameterError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = Path(settings["SIGNOFF_DIR"]) / PARAMETER_FILE
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"characterise: {path.name} written, runs of {parameters['run_seconds']} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
