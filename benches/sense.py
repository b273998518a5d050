# ============================================================================
# sense.py   Read swing and trim search, one mismatch sample
# ============================================================================
# Each trim step of the whole read path would solve the operating point of
# the array again, so the search runs on slice 0 and its data lines alone.
# The trim netlist draws its own mismatch, so every transistor of slice 0 and
# of the group's columns is given the threshold shift printed by the reads,
# and both shifts are compared before the offset is used. The trim path's
# switches pass static levels, so their own draws do not enter the offset.
# A command bench's netlist holds only the cells that the bench lists, so the
# routed keel_logic is written into the reads deck here. The kit cells that it
# calls must stand in the bench's cell list.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keel import sense  # noqa: E402

READS = ROOT / "benches" / "sense.sp"
TRIM = ROOT / "benches" / "sense_trim.sp"
LEVELS = [ROOT / "spice" / "keel_column.spice", ROOT / "spice" / "keel_rwslice.spice"]
ROUTED = ROOT / "build" / "routed" / "keel_logic.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)

# trim instance and its twin in the read netlist
TWINS = {"xslice0": "xslice0", "xcol0": "xcol0", "xcol1": "xcol1", "xcol2": "xcol2", "xcol3": "xcol3"}
DRAWN = ("xcol", "xslice")


def body(deck):
    """A deck's lines without its title, comments, includes and end."""
    lines = deck.read_text().split("\n")[1:]
    kept = [line for line in lines if line.strip() and not line.startswith("*")
            and not re.match(r"(?i)\.include\b|\.end\s*$", line)]
    if ".control" not in kept:
        raise SystemExit(f"sense: {deck} has no control block")
    return kept


def kinds(deck):
    """{instance: subcircuit} of the top-level instances of a deck."""
    found = {}
    for line in body(deck):
        words = [word for word in line.split() if "=" not in word]
        if line[0] in "xX":
            found[words[0].lower()] = words[-1].lower()
    return found


def pairs(cells):
    """{trim device path: read device path} for every transistor of the twin instances."""
    found = {}
    trim = kinds(TRIM)
    for instance, twin in TWINS.items():
        if instance not in trim:
            raise SystemExit(f"sense: {TRIM} has no instance {instance}")
        for device in sense.devices(cells, instance, trim[instance]):
            found[device] = "m." + twin + device[len("m." + instance):]
    return found


def flat_nodes(lines, cells):
    """Inner nodes of a drawn column or slice in the extraction's names, xcol0.xbit3_q for xcol0.xbit3.q."""
    if "keel_bitcell" in cells:
        return lines
    pattern = re.compile(r"(?i)(?<![\w.])((?:%s)\d+\.)((?:x\w*\.)+)" % "|".join(DRAWN))
    return [pattern.sub(lambda match: match[1] + match[2].replace(".", "_"), line) for line in lines]


def levels(cells):
    """The level files whose subcircuit the netlist does not hold, as for a drawn slice or column."""
    return [path for path in LEVELS if path.stem not in cells]


def routed_logic(cells):
    """The routed keel_logic netlist, once every cell that it calls is in the netlist."""
    if not ROUTED.is_file():
        raise SystemExit(f"sense: {ROUTED} is missing; make routed writes it")
    text = ROUTED.read_text()
    try:
        called = sense.called(text, "keel_logic")
    except sense.SenseError as error:
        raise SystemExit(f"sense: {ROUTED}: {error}") from None
    if "keel_logic" in cells:
        raise SystemExit("sense: the netlist already defines keel_logic")
    missing = [cell for cell in called if cell not in cells]
    if missing:
        raise SystemExit(f"sense: {ROUTED} calls {', '.join(missing)}, "
                         "which the bench's cell list in signoff/keel.toml must name")
    return text


def simulate(folder, name, head, netlist, deck, commands, extra=""):
    """Run a deck with commands put first in its control block. Returns the log's text."""
    own = levels(sense.subcircuits(netlist.read_text()))
    lines = flat_nodes(body(deck), sense.subcircuits(netlist.read_text()))
    start = lines.index(".control") + 1
    lines[start:start] = commands
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* sense {name}", head, f'.include "{netlist}"',
                               *[f'.include "{level}"' for level in own], extra, *lines, ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        # Line buffering keeps a note on stderr out of the middle of a printed value.
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise SystemExit(f"sense: ngspice failed on {path}; see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = sense.subcircuits(netlist.read_text())
    cells.update(sense.subcircuits("\n".join(path.read_text() for path in levels(cells))))
    twins = pairs(cells)
    logic = routed_logic(cells)

    # reads, and the threshold shifts of the twins
    shown = ["set numdgt=17", *[f"print @{device}[delvto]" for device in twins.values()]]
    read_text = simulate(folder, "reads", head, netlist, READS, shown, logic)

    try:
        reads = sense.figures(read_text, ["swing1_mv", "swing0_mv", "sense_delay_ns"])
        read_shifts = sense.thresholds(read_text)
        carried = [f"alter @{device}[delvto] = {read_shifts[twin]!r}" for device, twin in twins.items()
                   if twin in read_shifts]
    except sense.SenseError as error:
        raise SystemExit(f"sense: reads: {error}") from None

    # trim search with the same shifts
    shown = ["set numdgt=17", *carried, *[f"print @{device}[delvto]" for device in twins]]
    trim_text = simulate(folder, "trim", head, netlist, TRIM, shown)
    try:
        sense.same_mismatch(read_shifts, sense.thresholds(trim_text), twins)
        offset = sense.figures(trim_text, ["offset_mv"])["offset_mv"]
    except sense.SenseError as error:
        raise SystemExit(f"sense: trim: {error}") from None

    swing1, swing0 = reads["swing1_mv"], reads["swing0_mv"]
    print(f"swing1_mv = {swing1:.6g}")
    print(f"swing0_mv = {swing0:.6g}")
    print(f"swing_mv = {sense.smaller_swing(swing1, swing0):.6g}")
    print(f"offset_mv = {offset:.6g}")
    print(f"margin_mv = {sense.margin(swing1, swing0, offset):.6g}")
    print(f"sense_delay_ns = {reads['sense_delay_ns']:.6g}")
    print(f"carried_devices = {len(twins)}")


if __name__ == "__main__":
    main()
