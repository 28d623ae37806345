#!/usr/bin/env python3
"""Write a Yosys gate netlist (JSON) as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")
CONSTANTS = {"0": "vss", "1": "vdd"}
SEQUENTIAL = re.compile(r"__(df|dl|edf|sdf|sdl)")
LATCH = re.compile(r"__(dl|sdl)")
TIE = re.compile(r"__conb_")
BUFFER = re.compile(r"__buf_\d+$")


class NetlistError(ValueError):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in a kit cell netlist."""
    pins = {}
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\")).strip("_")
    if not cleaned or cleaned[0].isdigit():
        cleaned = "n" + cleaned
    return cleaned


def load_module(path, top):
    with open(path) as handle:
        try:
            design = json.load(handle)
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: {error}") from None
    try:
        module = design["modules"][top]
        module["ports"], module["cells"]
    except (KeyError, TypeError):
        raise NetlistError(f"{path}: no module {top} with ports and cells") from None
    directions = {}
    for name, cell in design["modules"].items():
        if name != top:
            directions[name] = {pin: port.get("direction")
                                for pin, port in cell.get("ports", {}).items()}
    return module, directions


def port_bits(module):
    """(spice name, bit) for every port bit, in declaration order, LSB first."""
    order = []
    for name, port in module["ports"].items():
        bits = port.get("bits")
        if not bits:
            raise NetlistError(f"port {name} has no bits")
        for index, bit in enumerate(bits):
            order.append((spice_name(name) + (str(index) if len(bits) > 1 else ""), bit))
    return order


def net_names(module):
    """A unique SPICE name for every bit of the module."""
    names = {}
    taken = set(SUPPLIES)
    for name, bit in port_bits(module):
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to a constant")
        if name in taken or bit in names:
            raise NetlistError(f"port {name} is declared twice or shares a net")
        names[bit] = name
        taken.add(name)
    candidates = sorted(module.get("netnames", {}).items(),
                        key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0]))
    for name, net in candidates:
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(name) + (f"_{index}" if len(bits) > 1 else "")
            if base in taken:
                base = f"n{bit}"
            names[bit] = base
            taken.add(base)
    return names


def net_of(bits, names, where):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{where}: expected one bit, got {bits!r}")
    bit = bits[0]
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"{where}: undefined value {bit!r}")
        return CONSTANTS[bit]
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def check_structure(module, max_depth):
    """No latch, registered outputs (a flop, or a buffer on a flop of its own) that
    drive nothing else, and at most max_depth gates between sequential cells."""
    cells = module["cells"]
    drivers, loads = {}, {}
    for name, cell in cells.items():
        if LATCH.search(cell["type"]):
            raise NetlistError(f"{name}: latch {cell['type']}")
        for pin, bits in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{name}.{pin}: no direction")
            for bit in bits:
                if direction == "output":
                    drivers[bit] = name
                else:
                    loads.setdefault(bit, []).append(name)

    depth = {}

    def level(bit, trail=()):
        if isinstance(bit, str) or bit not in drivers:
            return 0
        if bit in depth:
            return depth[bit]
        cell = cells[drivers[bit]]
        if SEQUENTIAL.search(cell["type"]) or TIE.search(cell["type"]):
            depth[bit] = 0
            return 0
        if bit in trail:
            raise NetlistError(f"combinational loop through {drivers[bit]}")
        inputs = [b for pin, bits in cell["connections"].items()
                  if cell["port_directions"][pin] == "input" for b in bits]
        depth[bit] = 1 + max((level(b, trail + (bit,)) for b in inputs), default=0)
        return depth[bit]

    for name, cell in cells.items():
        if not SEQUENTIAL.search(cell["type"]):
            continue
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    if level(bit) > max_depth:
                        raise NetlistError(f"{name}.{pin}: {level(bit)} gates deep")

    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        for bit in info["bits"]:
            driver = drivers.get(bit)
            if driver is not None and BUFFER.search(cells[driver]["type"]):
                # a buffer behind the flop, which must drive that buffer alone
                flop_bit = cells[driver]["connections"]["A"][0]
                flop = drivers.get(flop_bit)
                if flop is None or not SEQUENTIAL.search(cells[flop]["type"]):
                    raise NetlistError(f"output {port} bit {bit} is not driven by a flop")
                if loads.get(flop_bit) != [driver]:
                    raise NetlistError(f"flop {flop} of output {port} bit {bit} also drives "
                                       f"{[name for name in loads[flop_bit] if name != driver]}")
            elif driver is None or not SEQUENTIAL.search(cells[driver]["type"]):
                raise NetlistError(f"output {port} bit {bit} is not driven by a flop")
            if loads.get(bit):
                raise NetlistError(f"output {port} bit {bit} also drives {loads[bit]}")


def convert(module, directions, kit_pins, top, source):
    names = net_names(module)
    ports = list(SUPPLIES) + [name for name, _ in port_bits(module)]
    lines = [f"* Generated by scripts/logic_to_spice.py from {source}, do not edit",
             f".subckt {top} {' '.join(ports)}"]
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"{cell_name}: {kind} is not a kit cell")
        connections = cell["connections"]
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise NetlistError(f"{cell_name}: pins {sorted(unknown)} are not on {kind}")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                nodes.append(net_of(connections[pin], names, f"{cell_name}.{pin}"))
            elif directions.get(kind, {}).get(pin) == "output":
                nodes.append(f"{spice_name(cell_name)}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{cell_name}: input {pin} of {kind} is not connected")
        lines.append(f"X{spice_name(cell_name)} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the mapped design")
    parser.add_argument("--kit", required=True, help="kit cell netlist (.spice)")
    parser.add_argument("--top", default="shaper_logic")
    parser.add_argument("--source", default=None, help="name of the gate netlist for the header")
    parser.add_argument("--max-depth", type=int, default=1, help="gates allowed between flops")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        module, directions = load_module(args.netlist, args.top)
        check_structure(module, args.max_depth)
        text = convert(module, directions, read_kit_pins(args.kit), args.top,
                       args.source or args.netlist)
    except (NetlistError, OSError) as error:
        print(f"logic_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
