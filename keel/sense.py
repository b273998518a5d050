# ============================================================================
# sense.py   Sense margin from the read and trim logs
# ============================================================================

import math
import re

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
THRESHOLD = re.compile(r"^\s*@(m\.\S+)\[delvto\]\s*=\s*(\S*)\s*$", re.M)
INSTANCE = re.compile(r"^\s*x\S*", re.I)

# ngspice reads a printed number back to within a unit in the last place
SAME_SHIFT_V = 1e-15


class SenseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def figures(text, names):
    """{name: value} of the lines 'name = number' for every name asked for, the last one of each."""
    found = {}
    for name, word in FIGURE.findall(text):
        if name in names:
            try:
                value = float(word)
            except ValueError:
                raise SenseError(f"{name} is not a number ({word!r})") from None
            if not math.isfinite(value):
                raise SenseError(f"{name} is not finite ({word!r})")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SenseError(f"no value of {', '.join(missing)}")
    return found


def thresholds(text):
    """{device: delvto} of the lines that print @m.PATH[delvto]."""
    found = {}
    for device, word in THRESHOLD.findall(text):
        try:
            found[device] = float(word)
        except ValueError:
            raise SenseError(f"delvto of {device} is not a number ({word!r})") from None
    if not found:
        raise SenseError("no device threshold shift was printed")
    return found


def same_mismatch(reads, trims, pairs):
    """Every trim device must carry the threshold shift of its read twin, within SAME_SHIFT_V."""
    for trim, read in pairs.items():
        if read not in reads:
            raise SenseError(f"the reads printed no delvto for {read}")
        if trim not in trims:
            raise SenseError(f"the trim search printed no delvto for {trim}")
        if abs(trims[trim] - reads[read]) > SAME_SHIFT_V:
            raise SenseError(f"{trim} has delvto {trims[trim]!r}, its twin {read} has {reads[read]!r}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subcircuits(text):
    """{name: [instance lines]} of the .subckt blocks in a SPICE text, continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SenseError(f"a .subckt line without a name: {line!r}")
            if words[1].lower() in found:
                raise SenseError(f"subcircuit {words[1]} is defined twice")
            body = found[words[1].lower()] = []
        elif keyword == ".ends":
            body = None
        elif body is not None and INSTANCE.match(line):
            body.append(line)
    return found


def called(text, name):
    """Sorted names of the subcircuits that the instances of subcircuit `name` in a SPICE text call."""
    cells = subcircuits(text)
    if name not in cells:
        raise SenseError(f"no subcircuit {name}")
    if not cells[name]:
        raise SenseError(f"subcircuit {name} has no instances")
    return sorted({[word for word in line.split() if "=" not in word][-1].lower() for line in cells[name]})


def devices(cells, instance, kind):
    """Paths m.X1.X2....mKIT of the kit transistors under an instance of a subcircuit."""
    if kind.startswith("sky130_fd_pr__"):
        return [f"m.{instance}.m{kind}"]
    if kind not in cells:
        raise SenseError(f"subcircuit {kind} of {instance} is not in the netlist")
    found = []
    for line in cells[kind]:
        words = [word for word in line.split() if "=" not in word]
        found += devices(cells, f"{instance}.{words[0].lower()}", words[-1].lower())
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def smaller_swing(swing1, swing0):
    """The smaller read swing, dl - dlb for the 1 and dlb - dl for the 0."""
    return min(swing1, -swing0)


def margin(swing1, swing0, offset):
    """Swing less the offset, worse of the read of the 1 and of the 0."""
    return min(swing1 - offset, offset - swing0)
