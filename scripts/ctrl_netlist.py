#!/usr/bin/env python3
"""Write the controller's SPICE netlist of kit cells from Yosys's JSON.

Yosys's own write_spice leaves out the supply pins and orders a cell's pins
as Liberty does, so every instance here takes its pin order from the kit's
.subckt line instead.
"""

import argparse
import json
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
FET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    cells = {}
    name = None
    try:
        handle = open(path, encoding="utf-8", errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error}")
    with handle:
        lines = []
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unparsed .subckt line in {path}: {line}")
            name = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[name] = {"pins": pins, "devices": 0, "fets": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xm" and \
                any(FET.fullmatch(word) for word in words[1:]):
            cells[name]["devices"] += 1
            cells[name]["fets"].append(words)
    if not cells:
        raise NetlistError(f"no .subckt lines in {path}")
    return cells


def port_bit_names(name, port):
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if len(bits) == 1 and "offset" not in port:
        return [(bits[0], name)]
    offset = port.get("offset", 0)
    width = len(bits)
    names = []
    for index, bit in enumerate(bits):
        number = offset + (width - 1 - index if port.get("upto") else index)
        names.append((bit, f"{name}{number}"))
    return names


def net_name(text):
    text = text.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def prune(module, port_nets, drop):
    """The cells left when the dropped ports go, and the cells removed.

    A cell stays while one of its outputs drives a kept output port or an
    input of a cell that stays.
    """
    kept_outputs = {bit for bit, (name, direction) in port_nets.items()
                    if direction == "output" and name not in drop}
    cells = dict(module["cells"])

    for name, cell in cells.items():
        if not isinstance(cell.get("port_directions"), dict):
            raise NetlistError(f"cell {name} has no port directions, so "
                               "its outputs are unknown")

    def pins(cell, direction):
        return [bits[0] for pin, bits in cell["connections"].items()
                if cell["port_directions"].get(pin) == direction]

    while True:
        read = kept_outputs | {bit for cell in cells.values()
                               for bit in pins(cell, "input")}
        dead = [name for name, cell in cells.items()
                if not any(bit in read for bit in pins(cell, "output"))]
        if not dead:
            break
        for name in dead:
            del cells[name]
    removed = {name: cell for name, cell in module["cells"].items()
               if name not in cells}
    for name, cell in cells.items():
        for bit in pins(cell, "input"):
            if bit in port_nets and port_nets[bit][0] in drop:
                raise NetlistError(
                    f"cell {name} reads the dropped port {port_nets[bit][0]}")
    return cells, removed, read


def stand_ins(removed, read, kit_cells, bit_name, supply, ground):
    """The input devices of the removed cells on every net that stays, one
    merged set of devices for each net, cell type and pin.

    A removed flip-flop still loads the clock that it shared with those that
    stay, so its input stage stays in the netlist with its output open.
    """
    counts = {}
    for cell in removed.values():
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "input" and \
                    bits[0] in read:
                key = (bits[0], cell["type"], pin)
                counts[key] = counts.get(key, 0) + 1
    lines = []
    devices = 0
    for index, ((bit, kind, pin), count) in enumerate(sorted(
            counts.items(), key=lambda item: (str(item[0][0]), item[0][1:]))):
        kit = kit_cells[kind]
        for fet in kit["fets"]:
            if fet[2] != pin:
                continue
            nodes = []
            for node in fet[1:5]:
                if node == pin:
                    nodes.append(bit_name(bit))
                elif node in POWER_PINS:
                    nodes.append(supply)
                elif node in GROUND_PINS:
                    nodes.append(ground)
                else:
                    nodes.append(f"load{index}_{net_name(node)}")
            size = [re.sub(r"^w=([0-9.e+]+)u$",
                           lambda width: f"w={float(width.group(1)) * count:.10g}u",
                           word) for word in fet[6:]]
            lines.append(f"xload{index}_{fet[0]} {' '.join(nodes)} "
                         f"{fet[5]} {' '.join(size)}")
            devices += 1
    return lines, devices


def build(design, top, kit_cells, ports, supply, ground, open_pins,
          drop=frozenset()):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the JSON")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key} section")

    # port nets
    names = {}
    port_names = []
    port_nets = {}
    for name, port in module["ports"].items():
        for bit, flat in port_bit_names(name, port):
            if not isinstance(bit, int):
                raise NetlistError(f"port {flat} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(
                    f"ports {names[bit]} and {flat} share one net")
            port_nets[bit] = (flat, port.get("direction"))
            if flat in drop:
                continue
            names[bit] = flat
            port_names.append(flat)
    unknown = sorted(set(drop) - {flat for flat, _ in port_nets.values()})
    if unknown:
        raise NetlistError(f"dropped ports {unknown} are not in the JSON")
    if sorted(port_names) != sorted(ports):
        missing = sorted(set(ports) - set(port_names))
        extra = sorted(set(port_names) - set(ports))
        raise NetlistError(
            f"port list differs from the JSON: missing {missing}, "
            f"not expected {extra}")

    # internal nets
    used = set(names.values()) | {supply, ground}
    for name, net in sorted(module["netnames"].items()):
        bits = net.get("bits")
        if not isinstance(bits, list):
            raise NetlistError(f"net {name} has no bits")
        if net.get("hide_name", 1):
            continue
        base = net_name(name)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            flat = base if len(bits) == 1 else f"{base}_{index}"
            while flat in used:
                flat += "_"
            names[bit] = flat
            used.add(flat)

    def bit_name(bit):
        if bit not in names:
            flat = bit if isinstance(bit, str) else f"n{bit}"
            while flat in used:
                flat += "_"
            names[bit] = flat
            used.add(flat)
        return names[bit]

    # instances
    kept, removed, read = prune(module, port_nets, drop) if drop else \
        (module["cells"], {}, set())
    instances = []
    devices = 0
    for index, (name, cell) in enumerate(module["cells"].items()):
        if name not in kept:
            continue
        kind = cell.get("type")
        connections = cell.get("connections")
        if not isinstance(kind, str) or not isinstance(connections, dict):
            raise NetlistError(f"cell {name} has no type or connections")
        if kind not in kit_cells:
            raise NetlistError(f"cell {name} has unknown type {kind}")
        kit = kit_cells[kind]
        unknown = sorted(set(connections) - set(kit["pins"]))
        if unknown:
            raise NetlistError(
                f"cell {name} ({kind}) has pins {unknown} not in the kit")
        label = f"x{index}" if cell.get("hide_name", 1) else \
            "x" + net_name(name)
        nodes = []
        for pin in kit["pins"]:
            if pin in POWER_PINS:
                nodes.append(supply)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(
                        f"cell {name} pin {pin} is not one bit: {bits!r}")
                if not isinstance(bits[0], int):
                    raise NetlistError(
                        f"cell {name} pin {pin} is tied to constant "
                        f"{bits[0]!r}")
                nodes.append(bit_name(bits[0]))
            elif (kind, pin) in open_pins:
                nodes.append(bit_name(f"{label}_{pin}_open"))
            else:
                raise NetlistError(f"cell {name} ({kind}) misses pin {pin}")
        instances.append(f"{label} {' '.join(nodes)} {kind}")
        devices += kit["devices"]
    if not instances:
        raise NetlistError(f"module {top} has no cells")
    if removed:
        lines, count = stand_ins(removed, read, kit_cells, bit_name, supply,
                                 ground)
        instances += lines
        devices += count
    return port_names, instances, devices


def wrap(words, width=78):
    lines = []
    line = ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys JSON of the mapped design")
    parser.add_argument("kit", help="the kit's SPICE netlist of its cells")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="tayro_ctrl")
    parser.add_argument("--ports", required=True,
                        help="subcircuit ports in order, buses flattened")
    parser.add_argument("--supply", default="VDDC")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--drop", default="",
                        help="ports to leave out, with every cell that "
                             "serves only them")
    parser.add_argument("--name", help="subcircuit name (default: --top)")
    parser.add_argument("--open", action="append", default=[],
                        metavar="CELL:PIN",
                        help="output pin that may be left unconnected")
    args = parser.parse_args(argv)

    try:
        open_pins = set()
        for item in args.open:
            cell, _, pin = item.partition(":")
            if not cell or not pin:
                raise NetlistError(f"--open needs CELL:PIN, got {item!r}")
            open_pins.add((cell, pin))
        ports = args.ports.split()
        if len(set(ports)) != len(ports):
            raise NetlistError("--ports names a port twice")
        try:
            with open(args.json, encoding="utf-8") as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.json}: {error}")
        if not isinstance(design, dict):
            raise NetlistError(f"{args.json} is not a Yosys JSON design")
        kit_cells = read_kit_cells(args.kit)
        port_names, instances, devices = build(
            design, args.top, kit_cells, ports, args.supply, args.ground,
            open_pins, frozenset(args.drop.split()))
    except NetlistError as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1

    name = args.name or args.top
    text = [f"* {name}: kit cells, written by scripts/ctrl_netlist.py "
            "from the Yosys netlist"]
    text += wrap([".subckt", name] + ports + [args.supply, args.ground])
    text += instances
    text.append(f".ends {name}")
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"ctrl_netlist: {args.output}: {len(instances)} cells, "
          f"{devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
