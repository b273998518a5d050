# ============================================================================
# plots.py   Datasheet plots from the sign-off run folders
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keel import access, macro, signature, wake  # noqa: E402

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "keel.limits.toml"
WAKE_RUN = Path("signature") / "tt_025C_1v80_sample_1"
WAKE_LOG = "wake_die0.log"
READ_RUN = Path("read") / "ss_105C_1v62"
READ_VDD = 1.62
FLIPS = Path("flips")

# 640 x 400 pixels
INCHES = (6.4, 4.0)
DPI = 100

HEADER = re.compile(r"^Index\s+time\s+(.+?)\s*$")
ROW = re.compile(r"^(\d+)\s+(.*)$")
DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)
FLIP_RUN = re.compile(r"_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)_sample_(\d+)$")


class PlotError(ValueError):
    pass


def finite(text):
    value = float(text)
    if not np.isfinite(value):
        raise ValueError(text)
    return value


# ----------------------------------------------------------------------------
# Wake table
# ----------------------------------------------------------------------------

def print_table(path, names):
    """(time, {name: wave}) from the .print tran table of an ngspice log.

    ngspice cuts a column's name to 15 characters and splits a wide print into
    tables of three vectors, each counting its rows from 0 again. The columns
    are therefore taken in the order of the .print line and their cut names
    checked against `names`.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    counts = DATA_ROWS.findall(text)
    if len(counts) != 1:
        raise PlotError(f"{path}: {len(counts)} lines give the number of data rows, not one")

    tables, columns = [], None
    for number, line in enumerate(text.split("\n"), 1):
        header = HEADER.match(line)
        if header:
            columns = header.group(1).split()
            continue
        row = ROW.match(line)
        if columns is None or not row:
            continue
        if int(row.group(1)) == 0:
            tables.append((columns, []))
        values = row.group(2).split()
        if not tables or int(row.group(1)) != len(tables[-1][1]) or len(values) != len(columns) + 1:
            raise PlotError(f"{path} line {number}: not a row of the printed table: {line!r}")
        try:
            tables[-1][1].append([finite(value) for value in values])
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number in {line!r}") from None
    if not tables:
        raise PlotError(f"{path}: no printed table")

    time, printed = None, []
    for columns, rows in tables:
        if len(rows) != int(counts[0]):
            raise PlotError(f"{path}: a printed table has {len(rows)} rows, the run {counts[0]}")
        data = np.array(rows)
        if time is None:
            time = data[:, 0]
        elif not np.array_equal(time, data[:, 0]):
            raise PlotError(f"{path}: the printed tables differ in time")
        printed += zip(columns, data[:, 1:].T)
    cut = [column for column, _ in printed]
    if len(cut) != len(names) or not all(f"v({name})".startswith(column.lower()) for column, name in zip(cut, names)):
        raise PlotError(f"{path}: the printed columns {' '.join(cut)} are not v() of {' '.join(names)}")
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return time, {name: wave for name, (_, wave) in zip(names, printed)}


# ----------------------------------------------------------------------------
# Read waves, bit maps and flip fractions
# ----------------------------------------------------------------------------

def read_waves(path):
    """{name: wave} of the read bench with the plotted read's vectors."""
    try:
        waves = access.read_waves(path)
    except access.AccessError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in ("clk", "dout0", *access.plotted_vectors()) if name not in waves]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    broken = [name for name, wave in waves.items() if not np.all(np.isfinite(wave))]
    if broken:
        raise PlotError(f"{path}: {', '.join(broken)} not a number somewhere")
    return waves


def bit_maps(path):
    """The 16 x 16 cell bits of each die of a signature file."""
    try:
        dies = signature.read(path)
    except signature.SignatureError as error:
        raise PlotError(str(error)) from None
    if len(dies) != wake.DIES:
        raise PlotError(f"{path}: {len(dies)} dies, a sample has {wake.DIES}")
    maps = np.zeros((len(dies), signature.ROWS, signature.COLUMNS), dtype=np.uint8)
    for word in range(signature.WORDS):
        for bit in range(signature.WORD_BITS):
            maps[(slice(None), *signature.cell_of(word, bit))] = dies[:, word * signature.WORD_BITS + bit]
    return maps


def logged(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise PlotError(f"{name} is given {len(found)} times, not once")
    try:
        return finite(found[0])
    except ValueError:
        raise PlotError(f"{name} is not a number: {found[0]!r}") from None


def flip_conditions(limits=LIMITS):
    """(supplies, temperatures, samples, limit) of the flip_fraction row."""
    with open(limits, "rb") as stream:
        rows = [row for row in tomllib.load(stream).get("spec", []) if row.get("name") == "flip_fraction"]
    if len(rows) != 1:
        raise PlotError(f"{limits}: {len(rows)} flip_fraction rows, not one")
    try:
        return rows[0]["at"]["vdd"], rows[0]["at"]["temp"], rows[0]["samples"], rows[0]["max"]
    except KeyError as missing:
        raise PlotError(f"{limits}: the flip_fraction row has no {missing.args[0]}") from None


def flip_fractions(folder, supplies, temperatures, samples):
    """{(vdd, temp): [(transistors, model) a sample]} from the flips bench's run folders."""
    if not Path(folder).is_dir():
        raise PlotError(f"{folder}: no such run folder")
    found = {}
    for run in sorted(Path(folder).glob("*")):
        match = FLIP_RUN.search(run.name)
        if not match:
            raise PlotError(f"{run}: the folder name gives no temperature, supply and sample")
        temp, vdd, sample = float(match.group(1)), float(match.group(2)), int(match.group(3))
        log = run / "command.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such log")
        text = log.read_text(errors="replace")
        try:
            found[vdd, temp, sample] = (logged(text, "flip_fraction"), logged(text, "model_flip_fraction"))
        except PlotError as error:
            raise PlotError(f"{log}: {error}") from None
    table = {}
    for vdd in supplies:
        for temp in temperatures:
            for sample in range(1, samples + 1):
                if (vdd, temp, sample) not in found:
                    raise PlotError(f"{folder}: no run at {vdd:g} V, {temp:g} C, sample {sample}")
                table.setdefault((vdd, temp), []).append(found[vdd, temp, sample])
    return table


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(plt, fig, name, source):
    fig.savefig(DOC / name, dpi=DPI, metadata={"Description": f"Generated by doc/plots.py from {source}"})
    plt.close(fig)
    print(f"wrote doc/{name}")


def draw_wake(plt, spec):
    time, waves = print_table(spec / WAKE_RUN / WAKE_LOG, wake.printed())
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=INCHES, layout="constrained", width_ratios=(3, 2))
    zoom = (wake.FULL_NS - 0.5, wake.FULL_NS + 2.5)
    for panel in axes:
        panel.plot(time * 1e9, waves["vdda"], color="black", label="VDDA")
        for (row, column), color in zip(wake.PRINTED_CELLS, ("tab:blue", "tab:red")):
            for side, style in (("q", "-"), ("qb", "--")):
                node = signature.cell_node(f"xcol{column}", row, side)
                panel.plot(time * 1e9, waves[node], style, color=color, label=f"{side}, row {row} column {column}")
        panel.set_xlabel("time (ns)")
    for number, (moment, state) in enumerate(((wake.RELEASE_NS, "release"), (wake.RAMP_NS, "soft start"),
                                              (wake.FULL_NS, "full"), (wake.READY_NS, "ready"))):
        axes[0].axvline(moment, color="grey", linestyle=":")
        axes[0].annotate(state, (moment, 1.0), xycoords=("data", "axes fraction"),
                         xytext=(2, -10 - 10 * (number % 2)), textcoords="offset points", color="grey")
    axes[0].axvspan(*zoom, color="grey", alpha=0.15)
    axes[1].set_xlim(*zoom)
    axes[0].set_ylabel("V")
    axes[0].set_title("Whole wake")
    axes[1].set_title("Cells deciding after full")
    axes[0].set_ylim(top=2.2)
    axes[0].legend(loc="center left", fontsize=8)
    fig.suptitle("Wake of die 0, tt_025C_1v80, sample 1")
    save(plt, fig, "wake.png", WAKE_RUN / WAKE_LOG)


def draw_read(plt, spec):
    waves = read_waves(spec / READ_RUN / "read.txt")
    edge, word, bit = access.PLOTTED_READ
    start, stop = macro.edge(edge) - 1, macro.edge(edge) + macro.PERIOD_NS
    if waves["time"][-1] * 1e9 < stop:
        raise PlotError(f"{spec / READ_RUN / 'read.txt'}: the run stops before {stop:g} ns")
    window = (waves["time"] * 1e9 >= start) & (waves["time"] * 1e9 <= stop)
    time = waves["time"][window] * 1e9
    wordline, bitline, bitline_bar, sense = access.plotted_vectors()
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=INCHES, layout="constrained")
    axes[0].plot(time, waves["clk"][window], color="black", label="clk")
    axes[0].plot(time, waves[wordline][window], color="tab:blue", label=wordline)
    axes[0].plot(time, waves[sense][window], color="tab:green", label=sense)
    axes[1].plot(time, waves[bitline][window], color="tab:blue", label=bitline.split(".")[-1])
    axes[1].plot(time, waves[bitline_bar][window], color="tab:red", label=bitline_bar.split(".")[-1])
    axes[2].plot(time, waves[f"dout{bit}"][window], color="black", label=f"dout{bit}")
    for panel in axes:
        panel.set_ylabel("V")
        panel.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    row, column = signature.cell_of(word, bit)
    axes[0].set_title(f"Read of word {word}, bit {bit} (row {row}, column {column}), ss_105C_1v62, {READ_VDD:g} V")
    axes[2].set_xlabel("time (ns)")
    save(plt, fig, "read.png", READ_RUN / "read.txt")


def draw_signature(plt, spec):
    maps = bit_maps(spec / WAKE_RUN / "signature.txt")
    fig, axes = plt.subplots(1, len(maps), figsize=(INCHES[0], INCHES[1] * 0.65), layout="constrained")
    for number, (panel, cells) in enumerate(zip(axes, maps)):
        panel.imshow(cells, cmap="gray_r", vmin=0, vmax=1, interpolation="nearest")
        panel.set_title(f"die {number}, {cells.mean():.0%} ones")
        panel.set_xticks([0, 5, 10, 15])
        panel.set_yticks([0, 5, 10, 15])
        panel.grid(False)
        panel.set_xlabel("column")
    axes[0].set_ylabel("row")
    fig.suptitle("Power-up bits of sample 1, tt_025C_1v80 (black is one)")
    save(plt, fig, "signature.png", WAKE_RUN / "signature.txt")


def draw_flips(plt, spec):
    supplies, temperatures, samples, limit = flip_conditions()
    table = flip_fractions(spec / FLIPS, supplies, temperatures, samples)
    fig, axes = plt.subplots(figsize=INCHES, layout="constrained")
    labels = []
    for place, ((vdd, temp), values) in enumerate(sorted(table.items())):
        transistors, model = np.array(values).T
        axes.plot([place - 0.1] * len(values), transistors, "o", color="tab:blue",
                  label="transistors" if place == 0 else None)
        axes.plot([place + 0.1] * len(values), model, "x", color="tab:red", label="model" if place == 0 else None)
        labels.append(f"{vdd:g} V, {temp:g} C")
    axes.axhline(limit, color="grey", linestyle="--", label="limit")
    axes.set_xticks(range(len(labels)), labels)
    top = 1.3 * max(limit, np.max(list(table.values())))
    axes.set(ylabel="flip fraction", ylim=(0, top), xlim=(-0.5, len(labels) - 0.5),
             title=f"Bits flipped from the wake at 1.8 V and 25 C, tt, {samples} samples each")
    axes.legend(loc="upper center", ncols=3)
    save(plt, fig, "flips.png", FLIPS / "*" / "command.log")


DRAWINGS = {"wake": draw_wake, "read": draw_read, "signature": draw_signature, "flips": draw_flips}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("runs", nargs="?", default="build/signoff", help="folder that holds keel/spec")
    parser.add_argument("--only", nargs="+", choices=list(DRAWINGS), default=list(DRAWINGS))
    options = parser.parse_args()
    spec = Path(options.runs) / "keel" / "spec"
    if not spec.is_dir():
        sys.exit(f"plots: no run folder {spec}")
    plt = pyplot()
    for name in options.only:
        try:
            DRAWINGS[name](plt, spec)
        except (PlotError, OSError) as error:
            sys.exit(f"plots: {name}: {error}")


if __name__ == "__main__":
    main()
