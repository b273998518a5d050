# ============================================================================
# routed.py              Routed flow netlist to SPICE with wire loads
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from keel import gatenetlist
from keel.gatenetlist import GROUND, SUPPLY, NetlistError

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = "6_final.v"
PARASITICS = "6_final.spef"
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INDEX = re.compile(r"\*\d+")


# ----------------------------------------------------------------------------
# Flow netlist through Yosys
# ----------------------------------------------------------------------------

def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set and no --liberty file was given")
    return Path(pdk_root) / LIBERTY


def read_verilog(verilog, liberty, top=None, yosys="yosys"):
    """Read a gate-level Verilog netlist of kit cells into Yosys JSON."""
    for path, what in ((verilog, "routed netlist"), (liberty, "Liberty")):
        if not Path(path).is_file():
            raise NetlistError(f"cannot read {what} {path}: no such file")
        if '"' in str(path):
            raise NetlistError(f"{what} path {path} holds a double quote, which Yosys cannot take")

    with tempfile.TemporaryDirectory(prefix="keel_routed_") as work:
        design_json = Path(work) / "netlist.json"
        hierarchy = f"hierarchy -top {top}" if top else "hierarchy -auto-top"
        script = "; ".join([
            f'read_liberty -lib "{liberty}"',
            f'read_verilog "{verilog}"',
            hierarchy,
            f'write_json "{design_json}"',
        ])
        try:
            result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        except FileNotFoundError:
            raise NetlistError(f"cannot run {yosys}: no such program") from None
        if result.returncode != 0:
            output = (result.stderr + result.stdout).strip().splitlines()
            errors = [line for line in output if "ERROR" in line] or output[-3:]
            raise NetlistError(f"Yosys cannot read {verilog}: " + " ".join(errors))
        return gatenetlist.load_design(design_json)


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------

def read_port_order(path, top):
    """Pins of the .subckt header of top in a SPICE file, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read port reference {path}: {error.strerror}") from None

    for line in gatenetlist.spice_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top:
            return [field for field in fields[2:] if "=" not in field]
    raise NetlistError(f"port reference {path} has no .subckt {top} header")


def order_ports(ports, reference, source):
    """Put the (node, direction) ports in the order of the reference pin list."""
    if reference[-2:] != [SUPPLY, GROUND]:
        raise NetlistError(f"the .subckt header of {source} must end with {SUPPLY} {GROUND}")
    signals = reference[:-2]
    repeated = sorted({name for name in signals if signals.count(name) > 1})
    if repeated:
        raise NetlistError(f"{source} lists the ports {' '.join(repeated)} more than once")

    directions = dict(ports)
    routed_only = [node for node, _ in ports if node not in signals]
    reference_only = [name for name in signals if name not in directions]
    if routed_only or reference_only:
        message = f"the port sets of the routed netlist and {source} differ"
        if routed_only:
            message += "; only in the routed netlist: " + " ".join(routed_only)
        if reference_only:
            message += "; only in the reference: " + " ".join(reference_only)
        raise NetlistError(message)
    return [(name, directions[name]) for name in signals]


# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

HEADER_KEYWORDS = {
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT",
}
HEADER_SECTIONS = {"*NAME_MAP", "*PORTS", "*PHYSICAL_PORTS", "*POWER_NETS", "*GROUND_NETS"}
NET_SECTIONS = {"*CONN", "*CAP", "*RES", "*INDUC"}
DIRECTIONS = {"I", "O", "B"}


def is_number(text):
    return NUMBER.fullmatch(text) is not None


def read_spef(path):
    """Return the design name, bus delimiters and [(net, farads)] of a SPEF file.

    Each net carries the total capacitance of its *D_NET line, which in the
    flow's SPEF includes the coupling capacitance to other nets.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read SPEF {path}: {error.strerror}") from None

    def fail(number, message):
        raise NetlistError(f"{path}:{number}: {message}")

    design = None
    bus = ("[", "]")
    unit = None
    names = {}
    nets = []
    seen = set()
    section = None
    net = None
    started = False

    for number, line in enumerate(text.splitlines(), start=1):
        line = re.sub(r"(?<!\\)//.*", "", line)
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0] if tokens[0].startswith("*") and not INDEX.fullmatch(tokens[0]) else None

        if not started:
            if keyword != "*SPEF":
                fail(number, "not a SPEF file, the first statement is not *SPEF")
            started = True
            continue

        # Header and name map
        if net is None and keyword in HEADER_KEYWORDS:
            if section is not None:
                fail(number, f"{keyword} after the {section} section")
            if keyword == "*DESIGN":
                if len(tokens) != 2:
                    fail(number, "*DESIGN takes one name")
                design = tokens[1].strip('"')
            elif keyword == "*BUS_DELIMITER":
                delimiters = "".join(tokens[1:])
                if len(delimiters) not in (1, 2):
                    fail(number, "*BUS_DELIMITER takes one or two characters")
                bus = (delimiters[0], delimiters[1:])
            elif keyword == "*C_UNIT":
                if (len(tokens) != 3 or not is_number(tokens[1]) or float(tokens[1]) <= 0
                        or tokens[2].upper() not in CAP_UNITS):
                    fail(number, "*C_UNIT must be a positive number and PF or FF")
                unit = float(tokens[1]) * CAP_UNITS[tokens[2].upper()]
            continue
        if net is None and keyword in HEADER_SECTIONS:
            if nets:
                fail(number, f"{keyword} after the first *D_NET")
            section = keyword
            continue
        if net is None and keyword is None and section is not None:
            if section == "*NAME_MAP":
                if len(tokens) != 2 or not INDEX.fullmatch(tokens[0]):
                    fail(number, "a *NAME_MAP entry must be *INDEX NAME")
                if tokens[0] in names:
                    fail(number, f"name map index {tokens[0]} is given twice")
                names[tokens[0]] = tokens[1]
            elif section in ("*PORTS", "*PHYSICAL_PORTS"):
                if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
                    fail(number, "a port entry must be NAME I, O or B")
            continue

        # Nets
        if keyword == "*D_NET":
            if net is not None:
                fail(number, f"*D_NET before the *END of net {net}")
            if unit is None:
                fail(number, "*D_NET before any *C_UNIT, so its capacitance has no unit")
            if len(tokens) not in (3, 5) or not is_number(tokens[2]):
                fail(number, "a *D_NET line must be *D_NET NET TOTAL_CAP [*V CONFIDENCE]")
            if len(tokens) == 5 and (tokens[3] != "*V" or not is_number(tokens[4])):
                fail(number, "a *D_NET line must be *D_NET NET TOTAL_CAP [*V CONFIDENCE]")
            name = tokens[1]
            if INDEX.fullmatch(name):
                if name not in names:
                    fail(number, f"net {name} is not in the *NAME_MAP")
                name = names[name]
            if name in seen:
                fail(number, f"net {name} has a second *D_NET")
            total = float(tokens[2])
            if total < 0:
                fail(number, f"net {name} has a negative total capacitance")
            seen.add(name)
            nets.append((name, total * unit, number))
            net = name
            section = None
            continue
        if net is None:
            if keyword in ("*R_NET", "*D_PNET", "*R_PNET", "*DEFINE", "*PDEFINE"):
                fail(number, f"{keyword} is not supported")
            fail(number, f"unexpected line {line.strip()!r}")

        if keyword in NET_SECTIONS:
            if len(tokens) != 1:
                fail(number, f"{keyword} stands on a line of its own")
            section = keyword
        elif keyword == "*END":
            if len(tokens) != 1:
                fail(number, "*END stands on a line of its own")
            net = None
            section = None
        elif section == "*CONN":
            if keyword not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
                fail(number, "a *CONN entry must be *P or *I, a pin and I, O or B")
        elif section == "*CAP":
            if (len(tokens) not in (3, 4) or not tokens[0].isdigit()
                    or not is_number(tokens[-1])):
                fail(number, "a *CAP entry must be ID NODE [NODE] VALUE")
        elif section in ("*RES", "*INDUC"):
            if len(tokens) != 4 or not tokens[0].isdigit() or not is_number(tokens[-1]):
                fail(number, f"a {section} entry must be ID NODE NODE VALUE")
        else:
            fail(number, f"unexpected line {line.strip()!r} in net {net}")

    if not started:
        raise NetlistError(f"SPEF {path} is empty")
    if net is not None:
        raise NetlistError(f"SPEF {path} ends inside the *D_NET of net {net}")
    if not nets:
        raise NetlistError(f"SPEF {path} holds no *D_NET")
    return design, bus, nets


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def net_bits(module):
    """Map (net name, bit index) to Yosys bit, and (net name, None) for one-bit nets."""
    bits = {}
    for net, entry in module["netnames"].items():
        for bit, index in zip(entry["bits"], gatenetlist.bit_indices(entry)):
            bits[(net, index)] = bit
            if len(entry["bits"]) == 1:
                bits[(net, None)] = bit
    return bits


def spef_bit(name, bus, bits):
    """Yosys bit of a SPEF net name, trying a bus bit before a whole name."""
    keys = []
    opening, closing = bus
    match = re.fullmatch(r"(.*?[^\\])" + re.escape(opening) + r"(\d+)" + re.escape(closing), name)
    if match:
        keys.append((unescape(match.group(1)), int(match.group(2))))
    keys.append((unescape(name), None))
    for key in keys:
        if key in bits:
            return bits[key]
    return None


def wire_capacitors(nets, bus, module, nodes, used, source):
    """Return {node: farads} of the SPEF nets, each checked against the netlist."""
    bits = net_bits(module)
    capacitance = {}
    owners = {}
    for name, farads, number in nets:
        bit = spef_bit(name, bus, bits)
        if bit is None or isinstance(bit, str) or bit not in nodes:
            raise NetlistError(f"{source}:{number}: net {name} is not in the routed netlist")
        node = nodes[bit]
        if node in owners:
            raise NetlistError(f"{source}:{number}: nets {owners[node]} and {name} "
                               f"are the same netlist node {node}")
        if node not in used:
            raise NetlistError(f"{source}:{number}: net {name} is on node {node}, "
                               "which no cell or port of the netlist uses")
        owners[node] = name
        capacitance[node] = farads
    return capacitance


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def convert(verilog, spef, ports_reference, kit_path=None, liberty=None, top=None):
    kit = gatenetlist.read_kit(kit_path if kit_path else gatenetlist.default_kit_spice())
    kit_pins = {name: pins for name, (pins, _) in kit.items()}
    empty = gatenetlist.device_free(kit)

    design = read_verilog(verilog, liberty if liberty else default_liberty(), top)
    top, module, ports, nodes, instances = gatenetlist.gate_netlist(design, kit_pins, top, empty)
    ports = order_ports(ports, read_port_order(ports_reference, top), ports_reference)

    # Device-free cells
    dropped = {}
    for entry in module["cells"].values():
        if entry.get("type") in empty:
            dropped[entry["type"]] = dropped.get(entry["type"], 0) + 1

    # Wire capacitance
    design_name, bus, nets = read_spef(spef)
    if design_name is not None and design_name != top:
        raise NetlistError(f"SPEF {spef} is of design {design_name}, the netlist of {top}")
    used = {node for node, _ in ports}
    for _, terminals, _ in instances:
        used.update(terminals)
    capacitance = wire_capacitors(nets, bus, module, nodes, used, spef)
    total = sum(capacitance.values())
    bare = len((used & set(nodes.values())) - set(capacitance))

    description = [
        f"{top} routed netlist, generated by keel/routed.py from the flow's",
        f"netlist {verilog} and parasitics {spef},",
        f"in the port order of {ports_reference}. Do not edit.",
    ]
    notes = [f"{sum(dropped.values())} device-free cells left out"]
    notes += [f"{count:4d} {cell_type}" for cell_type, count in sorted(dropped.items())]
    notes += [
        f"{len(capacitance)} wire capacitors, {total * 1e12:.6g} pF in total",
        f"{bare} nets without a *D_NET",
        "Each net's *D_NET total, coupling included, is lumped to vss.",
    ]
    elements = [f"cwire_{node} {node} {GROUND} {capacitance[node]:.6g}"
                for node in sorted(capacitance, key=gatenetlist.natural_key)]
    return gatenetlist.write_spice(top, ports, instances, description, notes, elements)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m keel.routed",
        description="Write the OpenROAD flow's routed netlist of kit cells as one SPICE "
                    f"subcircuit. RESULTS_DIR holds {NETLIST} and {PARASITICS}. Every *D_NET "
                    "of the SPEF becomes one capacitor of its total capacitance to vss, and "
                    "the ports follow the order of a reference subcircuit.",
        epilog="example: python3 -m keel.routed build/flow/results/sky130hd/keel_logic/base "
               "--ports build/logic/keel_logic.spice -o build/routed/keel_logic.spice")
    parser.add_argument("results", metavar="RESULTS_DIR", help="flow results folder")
    parser.add_argument("--ports", required=True,
                        help="SPICE file whose .subckt header gives the port order "
                             "(the netlist of make logic)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--liberty", help="Liberty of the kit cells (default: tt corner "
                                          "from $PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the top module)")
    args = parser.parse_args(argv)

    results = Path(args.results)
    try:
        if not results.is_dir():
            raise NetlistError(f"{results} is not a folder")
        text = convert(results / NETLIST, results / PARASITICS, args.ports,
                       args.kit, args.liberty, args.top)
    except NetlistError as error:
        print(f"routed: error: {error}", file=sys.stderr)
        return 1

    gatenetlist.write_atomic(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
