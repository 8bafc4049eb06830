#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

Pins are connected by name in the order of the kit's own .subckt lines, with
the supplies on VDD and VSS. Port bits are named in upper case with their
index appended (a[3] becomes A3), and the subcircuit's ports follow --ports.

With --wire-load BASE,STEP every net gets a capacitor to VSS of BASE plus STEP
for each load on it (fF), a wire-load model by fan-out. A load is a cell input
pin, or the port where the net leaves the block.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def kit_pins(spice):
    """{cell: [pin, ...]} from the .subckt lines of the kit's netlist."""
    pins = {}
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise ValueError(f"no .subckt line in {spice}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def wire_load(text):
    """(base, step) in fF from 'BASE,STEP'; both must be numbers of zero or more."""
    try:
        base, step = (float(field) for field in text.split(","))
    except ValueError:
        raise ValueError(f"--wire-load {text!r} is not BASE,STEP in fF") from None
    if not (base >= 0 and step >= 0):
        raise ValueError(f"--wire-load {text!r} has a negative or unknown figure")
    return base, step


def fan_outs(module, outputs):
    """{net bit: loads}: cell input pins on each net, and one for each output port bit."""
    loads = {}
    for cell, info in module["cells"].items():
        directions = info.get("port_directions")
        if not directions:
            raise ValueError(f"cell {cell} gives no pin directions, so its loads are unknown")
        for pin, bits in info["connections"].items():
            if pin not in directions:
                raise ValueError(f"pin {pin} of cell {cell} has no direction")
            for bit in bits:
                if isinstance(bit, int):
                    loads.setdefault(bit, 0)
                    if directions[pin] == "input":
                        loads[bit] += 1
    for bit in outputs:
        loads[bit] = loads.get(bit, 0) + 1
    return loads


def convert(netlist, top, pins, ports, source, wire=None):
    modules = netlist["modules"]
    if top not in modules:
        raise ValueError(f"module {top} not in the netlist")
    module = modules[top]

    # port bits keep their port names
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port.upper() + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise ValueError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            if name in SUPPLIES:
                raise ValueError(f"port {name} clashes with a supply")
            names[bit] = name
    found = sorted(names.values())
    if sorted(ports) != found:
        raise ValueError(f"--ports {' '.join(ports)} does not list exactly the port bits {' '.join(found)}")

    # internal nets by their public names where they have one, top-level names first
    taken = set(names.values()) | set(SUPPLIES)
    for net, info in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), "." in item[0], item[0])):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(net) + (f"_{index}" if len(info["bits"]) > 1 else "")
            if name in taken:
                name = f"{name}_n{bit}"
            names[bit] = name
            taken.add(name)

    lines = []
    for count, (cell, info) in enumerate(sorted(module["cells"].items())):
        kind = info["type"]
        if kind not in pins:
            raise ValueError(f"cell {cell} is {kind}, which is not in the kit's netlist")
        connections = info["connections"]
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in connections:
                raise ValueError(f"pin {pin} of {cell} ({kind}) is not connected")
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"pin {pin} of {cell} ({kind}) is tied to {bits!r}")
            nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        extra = set(connections) - set(pins[kind])
        if extra:
            raise ValueError(f"{cell} ({kind}) has pins {sorted(extra)} that the kit's netlist lacks")
        label = spice_name(cell) if not cell.startswith("$") else f"{kind.removeprefix('sg13g2_')}_{count}"
        lines.append(f"X{label} {' '.join(nodes)} {kind}")

    if wire is not None:
        base, step = wire
        outputs = [bit for info in module["ports"].values() if info["direction"] == "output" for bit in info["bits"]]
        lines.append(f"* estimated wire load: {base:g} fF a net and {step:g} fF a load")
        for bit, count in sorted(fan_outs(module, outputs).items()):
            if bit not in names:
                names[bit] = f"n{bit}"
            lines.append(f"CW_{names[bit]} {names[bit]} VSS {base + step * count:g}f")

    header = [
        f"* {top}, generated by scripts/netlist_to_spice.py from {source}; do not edit",
        ".include build/kit_stdcells.spice",
        "",
        f".subckt {top} {' '.join(ports + list(SUPPLIES))}",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--ports", required=True, help="the subcircuit's ports in order, without supplies")
    parser.add_argument("--wire-load", metavar="BASE,STEP", help="estimated wire load in fF: a net, and a load on it")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        wire = None if args.wire_load is None else wire_load(args.wire_load)
        text = convert(json.loads(Path(args.netlist).read_text()), args.top, kit_pins(args.kit), args.ports.split(),
                       args.netlist, wire)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"netlist_to_spice: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
