# ============================================================================
# gatenetlist.py         Yosys JSON to kit-cell SPICE subcircuit
# ============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY = "vdd"
GROUND = "vss"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit subcircuit headers
# ----------------------------------------------------------------------------

def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set and no --kit file was given")
    return Path(pdk_root) / KIT_SPICE


def spice_lines(text):
    """SPICE lines with their '+' continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_kit(path):
    """Map each .subckt name in the kit SPICE to its pin list and device count."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error.strerror}") from None

    cells = {}
    current = None
    for line in spice_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], 0)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            pins, devices = cells[current]
            cells[current] = (pins, devices + 1)
    if not cells:
        raise NetlistError(f"kit SPICE {path} holds no .subckt header")
    return cells


def read_kit_pins(path):
    """Map each .subckt name in the kit SPICE to its pin list, in header order."""
    return {name: pins for name, (pins, _) in read_kit(path).items()}


def device_free(kit):
    """Cells of a read_kit map whose subcircuit holds no device (tap and fill cells)."""
    return {name for name, (_, devices) in kit.items() if devices == 0}


# ----------------------------------------------------------------------------
# Yosys JSON
# ----------------------------------------------------------------------------

def load_design(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"malformed JSON in {path}: {error}") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"malformed Yosys JSON in {path}: no 'modules' object")
    return design


def find_top(design, name=None):
    modules = design["modules"]
    if name is not None:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the netlist")
        top = name
    else:
        tops = [key for key, module in modules.items()
                if isinstance(module, dict)
                and _attribute_set(module.get("attributes", {}).get("top"))]
        if len(tops) != 1:
            raise NetlistError(f"expected one top module, found {len(tops)}; use --top")
        top = tops[0]

    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"malformed Yosys JSON: module {top} has no '{key}' object")
    return top, module


def library_directions(design):
    """Pin directions of the blackbox cell modules that read_liberty -lib leaves."""
    directions = {}
    for name, module in design["modules"].items():
        if not isinstance(module, dict):
            continue
        if not _attribute_set(module.get("attributes", {}).get("blackbox")):
            continue
        ports = module.get("ports", {})
        if isinstance(ports, dict):
            directions[name] = {pin: entry.get("direction") for pin, entry in ports.items()
                                if isinstance(entry, dict)}
    return directions


def _attribute_set(value):
    if value is None:
        return False
    if isinstance(value, int):
        return value != 0
    return str(value).strip("0") != ""


def bit_indices(entry):
    """HDL index of each bit of a port or net, LSB first as Yosys lists them."""
    width = len(entry["bits"])
    offset = int(entry.get("offset", 0))
    if entry.get("upto"):
        return [offset + width - 1 - i for i in range(width)]
    return [offset + i for i in range(width)]


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if name[:1].isalpha() or name[:1] == "_" else "n" + name


def natural_key(text):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.split(r"(\d+)", text)]


def _bits(entry, what):
    bits = entry.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"malformed Yosys JSON: {what} has no bits")
    for bit in bits:
        if not isinstance(bit, (int, str)) or isinstance(bit, bool):
            raise NetlistError(f"malformed Yosys JSON: {what} has bit {bit!r}")
    return bits


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def name_ports(module):
    """Return the port list [(node, direction)] and a bit-to-node map."""
    ports = []
    nodes = {}
    for port, entry in module["ports"].items():
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {port} has direction {direction!r}; "
                               "only input and output are supported")
        bits = _bits(entry, f"port {port}")
        indices = bit_indices(entry)
        for bit, index in zip(bits, indices):
            node = spice_name(port if len(bits) == 1 else f"{port}{index}")
            if isinstance(bit, str):
                raise NetlistError(f"port {node} is the constant {bit!r}; "
                                   "drive it from a tie cell (hilomap)")
            if node in (SUPPLY, GROUND):
                raise NetlistError(f"port {node} clashes with the supply node names")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} are the same net; "
                                   "insert a buffer between them (insbuf)")
            nodes[bit] = node
            ports.append((node, direction))
    return ports, nodes


def name_nets(module, nodes):
    """Give every internal net one node name, preferring readable HDL names."""
    candidates = {}
    for net, entry in module["netnames"].items():
        bits = _bits(entry, f"net {net}")
        indices = bit_indices(entry)
        for bit, index in zip(bits, indices):
            if isinstance(bit, int) and bit not in nodes:
                label = net if len(bits) == 1 else f"{net}_{index}"
                rank = (int(bool(entry.get("hide_name"))), net.startswith("_"), len(label), label)
                candidates.setdefault(bit, []).append((rank, spice_name(label)))

    # SPICE names are case-insensitive
    used = {node.lower() for node in nodes.values()} | {SUPPLY, GROUND}
    for bit in sorted(candidates):
        node = min(candidates[bit])[1]
        if node.lower() in used:
            node = f"{node}_n{bit}"
        if node.lower() in used:
            raise NetlistError(f"net {bit} has no free node name ({node} is taken)")
        used.add(node.lower())
        nodes[bit] = node
    return nodes


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def build_instances(module, kit_pins, nodes, library=None, skip=()):
    instances = []
    library = library or {}
    used = set()
    taken = {node.lower() for node in nodes.values()}
    driven = set()
    directions_known = True
    for cell, entry in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        if entry.get("type") in skip:
            continue
        name = "x" + spice_name(cell)
        if name.lower() in used:
            raise NetlistError(f"two cells map to the instance name {name}")
        used.add(name.lower())

        cell_type = entry.get("type")
        if cell_type not in kit_pins:
            raise NetlistError(f"cell {cell} is of type {cell_type}, "
                               "which is missing from the kit SPICE")
        pins = kit_pins[cell_type]
        connections = entry.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"malformed Yosys JSON: cell {cell} has no connections")
        # Yosys lists directions of connected pins only, so an open output
        # takes its direction from the library cell
        directions = dict(library.get(cell_type, {}))
        directions.update(entry.get("port_directions", {}))
        directions_known = directions_known and all(pin in directions for pin in connections)

        for pin in connections:
            if pin not in pins or pin in POWER_PINS:
                raise NetlistError(f"pin {pin} of cell {cell} ({cell_type}) cannot be mapped "
                                   f"to the kit header ({' '.join(pins)})")

        terminals = []
        for pin in pins:
            if pin in POWER_PINS:
                terminals.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"pin {pin} of cell {cell} ({cell_type}) is not connected")
                # An unused output (tie cell, clock tree dummy load) still
                # needs a node of its own
                floating = f"{name}_{pin}_nc"
                if floating.lower() in taken:
                    raise NetlistError(f"node {floating} for open pin {pin} of cell {cell} "
                                       "clashes with a net name")
                terminals.append(floating)
                continue
            bits = connections[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} ({cell_type}) "
                                   f"must be one bit, got {bits!r}")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of cell {cell} ({cell_type}) is the bare "
                                   f"constant {bit!r}; map constants to tie cells (hilomap)")
            if bit not in nodes:
                raise NetlistError(f"pin {pin} of cell {cell} ({cell_type}) is on net {bit}, "
                                   "which has no name in the netlist")
            terminals.append(nodes[bit])
            if directions.get(pin) == "output":
                driven.add(bit)

        instances.append((name, terminals, cell_type))
    return instances, driven, directions_known


def write_spice(top, ports, instances, description, notes=(), elements=()):
    counts = {}
    for _, _, cell_type in instances:
        counts[cell_type] = counts.get(cell_type, 0) + 1

    lines = [f"* {line}" for line in description]
    lines.append(f"* {len(instances)} cells")
    lines += [f"* {count:4d} {cell_type}" for cell_type, count in sorted(counts.items())]
    lines += [f"* {note}" for note in notes]
    lines += [
        "",
        f".subckt {top} " + " ".join(node for node, _ in ports) + f" {SUPPLY} {GROUND}",
    ]
    for name, terminals, cell_type in instances:
        lines.append(f"{name} " + " ".join(terminals) + f" {cell_type}")
    lines += list(elements)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def gate_netlist(design, kit_pins, top_name=None, skip=()):
    """Return top, module, ports, nodes and instances of a Yosys design."""
    top, module = find_top(design, top_name)
    ports, nodes = name_ports(module)
    if not any(direction == "output" for _, direction in ports):
        raise NetlistError(f"module {top} has no output port")
    nodes = name_nets(module, nodes)
    instances, driven, directions_known = build_instances(
        module, kit_pins, nodes, library_directions(design), skip)
    if not instances:
        raise NetlistError(f"module {top} has no cells")

    # Output ports need a cell driver
    if directions_known:
        outputs = {node for node, direction in ports if direction == "output"}
        for bit, node in nodes.items():
            if node in outputs and bit not in driven:
                raise NetlistError(f"output port {node} is not driven by any cell")
    return top, module, ports, nodes, instances


def convert(json_path, kit_path=None, top_name=None):
    kit_pins = read_kit_pins(kit_path if kit_path else default_kit_spice())
    design = load_design(json_path)
    top, _, ports, _, instances = gate_netlist(design, kit_pins, top_name)
    description = [
        f"{top} gate netlist, generated by keel/gatenetlist.py from the",
        f"synthesised netlist {json_path}. Do not edit.",
    ]
    return write_spice(top, ports, instances, description)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".tmp")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells "
                                                 "as one SPICE subcircuit.")
    parser.add_argument("json", help="netlist written by Yosys's write_json")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the top module)")
    args = parser.parse_args(argv)

    try:
        text = convert(args.json, args.kit, args.top)
    except NetlistError as error:
        print(f"gatenetlist: error: {error}", file=sys.stderr)
        return 1

    write_atomic(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
