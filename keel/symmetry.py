# ============================================================================
# symmetry.py   Extracted q and qb capacitance of the column's cells
# ============================================================================

import os
import re
import sys
from pathlib import Path

from . import signature

SUBCIRCUIT = "keel_column"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.I)


class SymmetryError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def value(word, where):
    """A SPICE number in farads, with an optional scale letter and unit."""
    match = NUMBER.match(word.strip())
    if not match:
        raise SymmetryError(f"{where}: {word!r} is not a capacitance")
    scale = match.group(2).lower()
    if scale == "meg":
        raise SymmetryError(f"{where}: {word!r} is not a capacitance")
    return float(match.group(1)) * SCALE[scale]


def subcircuit_lines(text, name):
    """The lines of subcircuit `name`, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise SymmetryError(f"{name} is defined twice")
            inside, found = True, [line]
        elif inside:
            found.append(line)
            if words[0] == ".ends":
                inside = False
    if not found:
        raise SymmetryError(f"no subcircuit {name}")
    if inside:
        raise SymmetryError(f"{name} has no .ends")
    return found


def capacitors(lines):
    """(net, net, farads) of every capacitor in the lines."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise SymmetryError(f"capacitor line {line!r} has no value")
        found.append((words[1].lower(), words[2].lower(), value(words[3], words[0])))
    return found


def net_of(node):
    """The net that a node belongs to, its resistive pieces (NET__n) included."""
    return node.split("__")[0]


def net_capacitance(found, net):
    """Total capacitance from `net` to every other net; coupling to qb counts on both sides."""
    total, touched = 0.0, False
    for first, second, farads in found:
        ends = (net_of(first), net_of(second))
        if ends.count(net) == 1:
            total += farads
            touched = True
    if not touched:
        raise SymmetryError(f"no capacitor on {net}")
    return total


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def cell_capacitances(text, rows=signature.ROWS):
    """[(Cq, Cqb)] in farads for cells 0 to rows - 1 of the column."""
    found = capacitors(subcircuit_lines(text, SUBCIRCUIT))
    return [(net_capacitance(found, f"xbit{row}_q"), net_capacitance(found, f"xbit{row}_qb")) for row in range(rows)]


def mismatch_pct(cells):
    """Largest |Cq - Cqb| over their mean, in %."""
    if not cells:
        raise SymmetryError("no cells")
    worst = 0.0
    for q, qb in cells:
        if q <= 0 or qb <= 0:
            raise SymmetryError(f"a cell node has {min(q, qb):g} F")
        worst = max(worst, abs(q - qb) / ((q + qb) / 2) * 100)
    return worst


def main():
    try:
        if len(sys.argv) > 1:
            path = Path(sys.argv[1])
        elif os.environ.get("SIGNOFF_NETLIST"):
            path = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            raise SymmetryError("give the netlist, or run under signoff with SIGNOFF_NETLIST set")
        if not path.is_file():
            raise SymmetryError(f"{path}: no netlist")
        cells = cell_capacitances(path.read_text(errors="replace"))
        worst = mismatch_pct(cells)
    except SymmetryError as error:
        sys.exit(f"symmetry: {error}")
    for row, (q, qb) in enumerate(cells):
        print(f"cq{row}_ff = {q * 1e15:.4f}")
        print(f"cqb{row}_ff = {qb * 1e15:.4f}")
    print(f"qqb_mismatch_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
