# ---------------------------------------------------------------------------
# cell_netlist.py   SPICE netlist of kit cells from Yosys JSON
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}


class NetlistError(ValueError):
    """A gate netlist that cannot be written as kit cells."""


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
def kit_ports(path: str | Path) -> dict[str, list[str]]:
    """Port order of every .subckt in a kit SPICE file, keyed by cell name."""
    text = Path(path).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------
def port_nets(module: dict) -> tuple[list[str], dict[int, str]]:
    """Subcircuit ports in declaration order, a bus bit as name and index (code[3] gives code3)."""
    names, nets = [], {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            net = re.sub(r"\W", "", f"{name}{index}" if len(bits) > 1 else name).lower()
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {net} are one net, which a subcircuit cannot express")
            names.append(net)
            nets[bit] = net
    return names, nets


def convert(netlist: dict, top: str, ports: dict[str, list[str]], name: str) -> str:
    """The module top as one .subckt of kit cells, powered from vddd and vss."""
    try:
        module = netlist["modules"][top]
    except KeyError as error:
        raise NetlistError(f"the netlist holds no module {top}") from error
    names, nets = port_nets(module)
    clash = [net for net in names if net in SUPPLIES.values()]
    if clash:
        raise NetlistError(f"port names {clash} clash with the supply nets")

    header = [*names, "vddd", "vss"]
    lines = [f".subckt {name} {' '.join(header[:8])}"]
    lines += [f"+ {' '.join(header[start:start + 8])}" for start in range(8, len(header), 8)]
    counts: dict[str, int] = {}
    for number, cell in enumerate(netlist["modules"][top]["cells"].values()):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"cell {kind} is not in the kit netlist")
        counts[kind] = counts.get(kind, 0) + 1
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction")
            if bits is None and direction == "output":
                nodes.append(f"open{number}_{pin.lower()}")
                continue
            if bits is None:
                raise NetlistError(f"pin {pin} of a {kind} is not connected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"pin {pin} of a {kind} is tied to {bits}")
            nodes.append(nets.get(bits[0], f"n{bits[0]}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")

    summary = [f"* {count:>4}  {kind}" for kind, count in sorted(counts.items())]
    return "\n".join(["* cells", *summary, "", *lines, ""])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m viomonitor.cell_netlist", description="Yosys JSON to a SPICE netlist of kit cells.")
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--top", default="viomonitor_sequencer")
    parser.add_argument("--name", default="viomonitor_sequencer_cells")
    options = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(options.json).read_text())
        body = convert(netlist, options.top, kit_ports(options.kit), options.name)
    except (OSError, ValueError) as error:
        print(f"cell_netlist: {error}", file=sys.stderr)
        return 1

    rule = "* " + "-" * 76
    banner = [rule, f"* {Path(options.output).name}    {options.top} as kit cells, generated", rule]
    source = f"* Written by viomonitor.cell_netlist from {Path(options.json).name}. Do not edit."
    Path(options.output).write_text("\n".join([*banner, source, *body.split("\n")]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
