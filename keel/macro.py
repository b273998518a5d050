# ============================================================================
# macro.py   Macro bench pattern and its error count
# ============================================================================

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import signature

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 2.0
SAMPLE_BEFORE_EDGE_NS = 0.5
HOLD_WINDOW_NS = 1.0
SETTLED = 0.9

RESET_EDGE = 0
WAKE_EDGE = 1
READY_EDGE = 5
FIRST_READ_EDGE = 6
FUNC_EDGE = FIRST_READ_EDGE + signature.WORDS
FIRST_PATTERN_EDGE = FUNC_EDGE + 1
PATTERN_ROWS = signature.ROWS
DROP_EDGE = FIRST_PATTERN_EDGE + 2 * PATTERN_ROWS
REWAKE_READY_EDGE = DROP_EDGE + 6
LAST_EDGE = REWAKE_READY_EDGE


class MacroError(ValueError):
    pass


def edge(number):
    """Time of rising clock edge `number`, in ns."""
    return FIRST_EDGE_NS + PERIOD_NS * number


def input_time(number):
    """Inputs sampled at edge `number` change this long after the edge before it."""
    return edge(number - 1) + INPUT_DELAY_NS


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Access:
    edge: int
    write: bool
    address: int
    data: int = 0


def pattern_address(row):
    """One word in every row, the column select stepping through 0 to 3."""
    return 4 * row + row % 4


def pattern_data(row):
    """0101 and 1010 in turn every four rows, so each select writes both values to every bit."""
    return 0x5 if (row // 4) % 2 == 0 else 0xA


def accesses():
    found = [Access(FIRST_READ_EDGE + word, False, word) for word in range(signature.WORDS)]
    for row in range(PATTERN_ROWS):
        write_edge = FIRST_PATTERN_EDGE + 2 * row
        found.append(Access(write_edge, True, pattern_address(row), pattern_data(row)))
        found.append(Access(write_edge + 1, False, pattern_address(row)))
    return found


def levels(chosen=None, wake_drop=True, func=True):
    """{input: [(time in ns, level)]}, each level holding from its time on. A later step at the same time wins."""
    data = ("ce", "we", *(f"addr{bit}" for bit in range(6)), *(f"din{bit}" for bit in range(4)))
    steps = {name: {0.0: 0} for name in ("rst_n", "wake", "func", *data)}
    steps["rst_n"][input_time(RESET_EDGE + 1)] = 1
    steps["wake"][input_time(WAKE_EDGE + 1)] = 1
    if func:
        steps["func"][input_time(FUNC_EDGE)] = 1
    if wake_drop:
        steps["wake"][input_time(DROP_EDGE + 1)] = 0
        steps["wake"][input_time(DROP_EDGE + 2)] = 1
    for access in accesses() if chosen is None else chosen:
        start, stop = input_time(access.edge), input_time(access.edge + 1)
        for name in data:
            steps[name][stop] = 0
        steps["ce"][start] = 1
        steps["we"][start] = int(access.write)
        for bit in range(6):
            steps[f"addr{bit}"][start] = (access.address >> bit) & 1
        for bit in range(4):
            steps[f"din{bit}"][start] = (access.data >> bit) & 1 if access.write else 0
    return {name: sorted(table.items()) for name, table in steps.items()}


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def snapshots():
    """Times at which every cell node is measured: the two readies and the end of the pattern."""
    return {"ready": edge(READY_EDGE), "pattern": edge(DROP_EDGE) + PERIOD_NS - SAMPLE_BEFORE_EDGE_NS,
            "rewake": edge(REWAKE_READY_EDGE)}


def read_sample_time(access):
    return edge(access.edge + 1) - SAMPLE_BEFORE_EDGE_NS


def measures(drawn=True):
    lines = []
    for name, time in snapshots().items():
        lines.append(f".meas tran vdda_{name} find v(xmacro.vdda) at={time}n")
        for row in range(signature.ROWS):
            for column in range(signature.COLUMNS):
                column_path = f"xmacro.xarray.xcol{column}"
                for side in ("q", "qb"):
                    node = signature.cell_node(column_path, row, side, drawn)
                    lines.append(f".meas tran {side}_{name}_{row}_{column} find v({node}) at={time}n")
    for number, access in enumerate(accesses()):
        for bit in range(4):
            if access.write:
                start, stop = edge(access.edge), edge(access.edge + 1) + HOLD_WINDOW_NS
                lines.append(f".meas tran hi_{number}_{bit} max v(dout{bit}) from={start}n to={stop}n")
                lines.append(f".meas tran lo_{number}_{bit} min v(dout{bit}) from={start}n to={stop}n")
            else:
                lines.append(f".meas tran rd_{number}_{bit} find v(dout{bit}) at={read_sample_time(access)}n")
        if access.write:
            lines += write_window_measures(number, access, drawn)
    window = (edge(FIRST_PATTERN_EDGE), edge(DROP_EDGE))
    lines.append(".save " + " ".join(sorted(set(re.findall(r"[vi]\([^)]+\)", "\n".join(lines) + " v(wake) v(ready) i(vsupply)")))))
    lines.append(f".meas tran supply_a avg i(vsupply) from={window[0]}n to={window[1]}n")
    return lines + wake_measures()


def wake_windows():
    """{measure: (from, to)} in ns of the wake and ready rises, in the order they must come; None runs to the end."""
    first, second = input_time(WAKE_EDGE + 1), input_time(DROP_EDGE + 2)
    return {"wake_rise1":  (first, edge(WAKE_EDGE + 1)),
            "ready_rise1": (first, input_time(DROP_EDGE + 1)),
            "wake_rise2":  (second, edge(DROP_EDGE + 2)),
            "ready_rise2": (second, None)}


def wake_measures():
    """One rise of wake or ready in each window of wake_windows().

    Ready can rise in the first picoseconds, before reset clears its flop, so
    rises counted from time zero pair a wake with the wrong ready. Each window
    opens where the pattern raises wake instead.
    """
    lines = []
    for name, (start, stop) in wake_windows().items():
        signal = name.split("_")[0]
        window = f"from={start}n" + ("" if stop is None else f" to={stop}n")
        lines.append(f".meas tran {name} when v({signal})='vdd/2' rise=1 {window}")
    return lines


def write_window_measures(number, access, drawn=True):
    """Edges of a write's driven window and the flip of each of its cells.

    A cell that already holds the written bit never crosses, so its flip
    measure fails by design and the error count covers it instead.
    """
    start, stop = edge(access.edge), edge(access.edge + 1)
    row, column = signature.cell_of(access.address, 0)
    leg = column % 4
    window = f"from={start}n to={stop}n"
    lines = [f".meas tran wlon_{number} when v(xmacro.wl{row}_{leg})='vdd/2' rise=1 {window}",
             f".meas tran wloff_{number} when v(xmacro.wl{row}_{leg})='vdd/2' fall=1 {window}",
             f".meas tran seloff_{number} when v(xmacro.sel{leg})='vdd/2' fall=1 {window}"]
    for bit in range(4):
        row, column = signature.cell_of(access.address, bit)
        q, qb = (signature.cell_node(f"xmacro.xarray.xcol{column}", row, side, drawn) for side in ("q", "qb"))
        lines.append(f".meas tran flip_{number}_{bit} when v({q})=v({qb}) cross=1 {window}")
    return lines


def write_window(found, number):
    """(start, end) of write `number`'s driven window: wordline up to the earlier of wordline and select down."""
    opened = need(found, f"wlon_{number}")
    closed = min(need(found, f"wloff_{number}"), need(found, f"seloff_{number}"))
    if closed <= opened:
        raise MacroError(f"write {number} closes at {closed:g} s, before its wordline opens at {opened:g} s")
    return opened, closed


def flip_share(found, number, bit):
    """Share of write `number`'s window left after the cell of `bit` flips."""
    opened, closed = write_window(found, number)
    flipped = need(found, f"flip_{number}_{bit}")
    if flipped < opened:
        raise MacroError(f"the cell of write {number}, bit {bit} flipped at {flipped:g} s, before its wordline opened")
    return (closed - flipped) / (closed - opened)


# ----------------------------------------------------------------------------
# Error count
# ----------------------------------------------------------------------------

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def values(text):
    found = {}
    for name, number in VALUE.findall(text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def need(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise MacroError(f"the measure {name} is missing or failed")
    return found[name]


def cells(found, name):
    """(bits, least split as a share of VDDA) of the 16 x 16 cells in one snapshot."""
    vdda = need(found, f"vdda_{name}")
    if vdda <= 0:
        raise MacroError(f"VDDA is {vdda:g} V at the {name} snapshot")
    bits, least = [], math.inf
    for row in range(signature.ROWS):
        bits.append([])
        for column in range(signature.COLUMNS):
            split = (need(found, f"q_{name}_{row}_{column}") - need(found, f"qb_{name}_{row}_{column}")) / vdda
            bits[-1].append(int(split > 0))
            least = min(least, abs(split))
    return bits, least


def wake_times(found):
    """Wake to ready of the first wake and of the re-wake, in s.

    The four rises must come in the order of wake_windows(), so a ready ahead
    of its own wake, or one taken from the other wake, fails.
    """
    before, earlier = 0.0, "the start of the run"
    times = {}
    for name in wake_windows():
        times[name] = need(found, name)
        if times[name] <= before:
            raise MacroError(f"{name} at {times[name]:g} s does not follow {earlier} at {before:g} s")
        before, earlier = times[name], name
    return [times["ready_rise1"] - times["wake_rise1"], times["ready_rise2"] - times["wake_rise2"]]


def word_of(bits, address):
    return sum(bits[signature.cell_of(address, bit)[0]][signature.cell_of(address, bit)[1]] << bit for bit in range(4))


def judge(found, vdd):
    """Figures of one macro run: errors, wake_ns, supply_ua and the parts of errors."""
    woken, first_split = cells(found, "ready")
    expected = [row[:] for row in woken]
    parts = {"signature_errors": 0, "pattern_errors": 0, "hold_errors": 0, "cell_errors": 0}
    shares = []
    for number, access in enumerate(accesses()):
        if access.write:
            held = [need(found, f"hi_{number}_{bit}") - need(found, f"lo_{number}_{bit}") for bit in range(4)]
            parts["hold_errors"] += any(swing > vdd / 2 for swing in held)
            for bit in range(4):
                row, column = signature.cell_of(access.address, bit)
                written = (access.data >> bit) & 1
                if expected[row][column] != written:
                    shares.append(flip_share(found, number, bit))
                expected[row][column] = written
            continue
        word = sum(int(need(found, f"rd_{number}_{bit}") > vdd / 2) << bit for bit in range(4))
        kind = "pattern_errors" if access.edge >= FIRST_PATTERN_EDGE else "signature_errors"
        parts[kind] += word != word_of(expected, access.address)
    final, _ = cells(found, "pattern")
    parts["cell_errors"] = sum(final[row][column] != expected[row][column]
                               for row in range(signature.ROWS) for column in range(signature.COLUMNS))
    _, second_split = cells(found, "rewake")
    figures = dict(parts)
    figures["errors"] = sum(parts.values())
    figures["unsettled_wakes"] = int(first_split < SETTLED) + int(second_split < SETTLED)
    figures["least_split"] = min(first_split, second_split)
    wakes = wake_times(found)
    if figures["unsettled_wakes"] == 0:
        figures["wake_ns"] = max(wakes) * 1e9
    figures["supply_ua"] = -need(found, "supply_a") * 1e6
    figures["write_flips"] = len(shares)
    if shares:
        figures["write_margin_pct"] = 100 * min(shares)
    return figures, signature.from_cells(woken)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"macro: no simulation log at {log}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, woken = judge(values(log.read_text(errors="replace")), vdd)
    except (KeyError, ValueError) as error:
        sys.exit(f"macro: {error}")
    signature.write(folder / "signature.txt", [woken])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"signature {signature.to_hex(woken)}")


if __name__ == "__main__":
    main()
