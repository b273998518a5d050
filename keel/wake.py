# ============================================================================
# wake.py   Woken dies: decks, runs, signatures and figures
# ============================================================================

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import signature

ROOT = Path(__file__).resolve().parent.parent
DIE_NETLIST = ROOT / "benches" / "die.spice"
COLUMN = ROOT / "spice" / "keel_column.spice"
TITLE = "KEEL wake of one die from the clamped state"

# ----------------------------------------------------------------------------
# Wake sequence
# ----------------------------------------------------------------------------
# One state a 10 ns cycle, as the sequencer steps it. The transient stops
# 25 ns after the soft start, 5 ns into READY.

DIES = 4
STATE_NS = 10.0
RELEASE_NS = 1 * STATE_NS
RAMP_NS = 2 * STATE_NS
FULL_NS = 3 * STATE_NS
READY_NS = 4 * STATE_NS
STOP_NS = RAMP_NS + 25.0
STEP_NS = 0.1

SETTLED = 0.9
NODE = re.compile(r"^\s*(q|qb)_(\d+)_(\d+)\s*=\s*(\S+)", re.M)
LOW = re.compile(r"^\s*low_(blb?\d+)\s*=\s*(\S+)", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
BITLINES = [f"{side}{column}" for column in range(signature.COLUMNS) for side in ("bl", "blb")]

# Two cells at the ends of row 0, whose nodes the wake decks print for the
# datasheet's plot, as (row, column)
PRINTED_CELLS = ((0, 0), (0, 15))


class WakeError(ValueError):
    pass


@dataclass
class Die:
    bits: np.ndarray
    split: np.ndarray
    bitline_low: float
    ramp_ns: float


# ----------------------------------------------------------------------------
# Seeds and headers
# ----------------------------------------------------------------------------

def die_seed(seed, die):
    """Seed of die `die` of a sample: four consecutive seeds a sample, so no two samples share a die."""
    if not 0 <= die < DIES:
        raise WakeError(f"die {die} is not one of the {DIES} dies")
    if seed < 1:
        raise WakeError(f"sample seed {seed} is not a positive integer")
    return DIES * seed + die


def sample_seed(text):
    """The seed of a sample as SIGNOFF_SEED gives it."""
    if text is None or not text.strip():
        raise WakeError("no sample seed: the wake settles from mismatch alone, so the bench needs samples")
    try:
        return int(text)
    except ValueError:
        raise WakeError(f"sample seed {text!r} is not an integer") from None


def header(text, seed, vdd=None, temp=None):
    """The corner's header with the die's seed, and the supply and temperature if given."""
    if not re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\b", text):
        raise WakeError("the header does not switch mismatch on (MC_MM_SWITCH=1)")
    text, seeds = re.subn(r"(?mi)^(\.options?\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if seeds != 1:
        raise WakeError(f"the header sets the seed {seeds} times, not once")
    if temp is not None:
        text, count = re.subn(r"(?mi)^\.temp\s.*$", f".temp {temp:g}", text)
        if count != 1:
            raise WakeError(f"the header sets .temp {count} times, not once")
    if vdd is not None:
        text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise WakeError(f"the header sets .param vdd {count} times, not once")
    return text


def deck(head, netlist, extra=()):
    """A one-die wake deck. The same header gives the same deck, so the same draws.

    The column's connection level is included only where the netlist does not
    hold keel_column already, as it does once the column is drawn. Extra
    lines (measures, control lines) draw nothing, so they leave the draws alone.
    """
    text = Path(netlist).read_text(errors="replace") if Path(netlist).is_file() else ""
    level = [] if re.search(r"(?mi)^\.subckt\s+keel_column\b", text) else [f'.include "{COLUMN}"']
    return "\n".join([TITLE, head, f'.include "{netlist}"', *level, f'.include "{DIE_NETLIST}"', *extra,
                      ".end", ""])


def printed(drawn=True):
    """Vectors of the wake's printed table, VDDA and then q and qb of each printed cell."""
    return ["vdda"] + [signature.cell_node(f"xcol{column}", row, side, drawn)
                       for row, column in PRINTED_CELLS for side in ("q", "qb")]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in ngspice and return its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise WakeError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if ERROR.search(output):
        raise WakeError(f"ngspice reported an error on {path}; see {log}")
    return output


def runs(name):
    return [f"{name}_die{number}" for number in range(DIES)]


def wake(folder, name, head, netlist, seed, vdd=None, temp=None, extra=None):
    """Wake the four dies of a sample one run each, and read them.

    `extra` gives each run's added lines from its name.
    """
    dies = []
    for number, run in enumerate(runs(name)):
        text = deck(header(head, die_seed(seed, number), vdd, temp), netlist, extra(run) if extra else ())
        log = simulate(folder, run, text)
        try:
            dies.append(read_die(log))
        except WakeError as error:
            raise WakeError(f"{name} die {number}: {error}") from None
    return dies


def usage():
    """CPU time and peak memory of the ngspice runs of this process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60, used.ru_maxrss / 1024


def environment():
    """(folder, header text, netlist, sample seed) from the variables signoff sets."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise WakeError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    except OSError as error:
        raise WakeError(f"can't read the header: {error}") from None
    if not netlist.is_file():
        raise WakeError(f"no cell netlist at {netlist}")
    return folder, head, netlist, sample_seed(os.environ.get("SIGNOFF_SEED"))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def number(name, text):
    try:
        return float(text)
    except ValueError:
        raise WakeError(f"{name} has no value ({text!r}): its measure failed") from None


def measured(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise WakeError(f"{name} was measured {len(found)} times, not once")
    return number(name, found[0])


def read_die(log):
    """Cell bits, node splits as a share of VDDA, lowest bitline and ramp of one die's log."""
    vdda = measured(log, "vdda")
    if vdda <= 0:
        raise WakeError(f"VDDA is {vdda:g} V at ready, so the array never powered up")

    nodes = {(kind, int(row), int(column)): number(f"{kind}_{row}_{column}", value)
             for kind, row, column, value in NODE.findall(log)}
    split = np.empty((signature.ROWS, signature.COLUMNS))
    for row in range(signature.ROWS):
        for column in range(signature.COLUMNS):
            if ("q", row, column) not in nodes or ("qb", row, column) not in nodes:
                raise WakeError(f"the nodes of the cell in row {row}, column {column} were not measured")
            split[row, column] = (nodes["q", row, column] - nodes["qb", row, column]) / vdda

    lows = {line: number(f"low_{line}", value) for line, value in LOW.findall(log)}
    missing = [line for line in BITLINES if line not in lows]
    if missing:
        raise WakeError(f"the lowest level of {', '.join(missing[:4])} was not measured")

    return Die((split > 0).astype(np.uint8), split, min(lows.values()), measured(log, "ramp_ns"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def signatures(dies):
    return [signature.from_cells(die.bits) for die in dies]


def unsettled(dies):
    return sum(int(np.count_nonzero(np.abs(die.split) < SETTLED)) for die in dies)


def least_split(dies):
    return min(float(np.abs(die.split).min()) for die in dies)


def bitline_min_mv(dies):
    """Lowest bitline of any die between RELEASE and READY, in mV."""
    if not dies:
        raise WakeError("no die to take a bitline from")
    return min(die.bitline_low for die in dies) * 1e3


def slowest_ramp_ns(dies):
    return max(die.ramp_ns for die in dies)


def flip_fraction(nominal, corner):
    """Share of the bits of the same dies that differ between two wakes."""
    first, second = np.asarray(signatures(nominal)), np.asarray(signatures(corner))
    if first.shape != second.shape or first.size == 0:
        raise WakeError(f"wakes of {len(nominal)} and {len(corner)} dies can't be compared")
    return float(np.count_nonzero(first != second)) / first.size


def report(dies, out):
    """Write the signature file and print the wake's figures."""
    found = signatures(dies)
    signature.write(out, found)
    print(f"ones_fraction = {signature.ones_fraction(found):.6f}")
    print(f"mean_hd = {signature.mean_pairwise_hamming(found):.6f}")
    print(f"unsettled_cells = {unsettled(dies)}")
    print(f"least_split = {least_split(dies):.6f}")
    print(f"bitline_min_mv = {bitline_min_mv(dies):.2f}")
    print(f"ramp_ns = {slowest_ramp_ns(dies):.4f}")
    for number, bits in enumerate(found):
        print(f"die {number} signature {signature.to_hex(bits)}")
