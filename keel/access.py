# ============================================================================
# access.py   Read access time, clock edge to data out
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import macro, signature


class AccessError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_waves(path):
    """{name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no waveform file")
    lines = path.read_text(errors="replace").strip().split("\n")
    names = lines[0].split()
    if len(lines) < 3 or not names or names[0] != "time":
        raise AccessError(f"{path}: no header line that starts with time, or no data")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise AccessError(f"{path} line {number}: {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise AccessError(f"{path} line {number}: not a number in {line!r}") from None
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise AccessError(f"{path}: time does not increase")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing(time, wave, level, rising, start, stop=np.inf):
    """First time in [start, stop) at which wave crosses level in the given direction, interpolated."""
    above = wave >= level
    steps = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    for step in steps:
        fraction = (level - wave[step]) / (wave[step + 1] - wave[step])
        moment = time[step] + fraction * (time[step + 1] - time[step])
        if start <= moment < stop:
            return float(moment)
    return None


def clock_edge(time, clock, vdd, near):
    """The rising clock edge at vdd/2 that lies within a quarter period of `near`."""
    quarter = macro.PERIOD_NS * 1e-9 / 4
    moment = crossing(time, clock, vdd / 2, True, near - quarter, near + quarter)
    if moment is None:
        raise AccessError(f"no rising clock edge near {near * 1e9:.3f} ns")
    return moment


def access_time(time, clock, data, vdd, edge_near, rising):
    """Clock edge to data crossing vdd/2 in the expected direction, before the next rising edge."""
    start = clock_edge(time, clock, vdd, edge_near)
    following = crossing(time, clock, vdd / 2, True, start + 1e-12)
    moment = crossing(time, data, vdd / 2, rising, start, following if following is not None else np.inf)
    if moment is None:
        direction = "rise" if rising else "fall"
        raise AccessError(f"data did not {direction} through {vdd / 2:g} V within the cycle of the edge at {start * 1e9:.3f} ns")
    return moment - start


# ----------------------------------------------------------------------------
# Read bench
# ----------------------------------------------------------------------------

def bench_reads(waves, vdd, reads):
    """{(bit, 'rise' or 'fall'): access time in s} over the reads, each (edge time, word before, word read)."""
    missing = [name for name in ("time", "clk", *(f"dout{bit}" for bit in range(4))) if name not in waves]
    if missing:
        raise AccessError(f"the waveform file has no {', '.join(missing)}")
    found = {}
    for edge_time, before, after in reads:
        for bit in range(4):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old == new:
                continue
            key = (bit, "rise" if new else "fall")
            delay = access_time(waves["time"], waves["clk"], waves[f"dout{bit}"], vdd, edge_time, bool(new))
            found[key] = max(found.get(key, 0.0), delay)
    return found


# Words 0, 63, 0, 63 with an idle cycle after the first read, so that one timed
# read follows an idle cycle and the others follow reads
READ_EDGES = (6, 8, 9, 10)
READS = [(macro.edge(8) * 1e-9, 0x0, 0xF), (macro.edge(9) * 1e-9, 0xF, 0x0), (macro.edge(10) * 1e-9, 0x0, 0xF)]

# The bench also writes the wordline, bitlines and sense enable of one read for
# the datasheet's plot: bit 0 of word 63 at edge 8, after the idle cycle
PLOTTED_READ = (8, 0x3F, 0)


def plotted_vectors():
    """Wordline, bitline pair and sense enable of the plotted read, as the read bench names them."""
    _, word, bit = PLOTTED_READ
    row, column = signature.cell_of(word, bit)
    return [f"wl{row}_{column % 4}", f"xarray.bl{column}", f"xarray.blb{column}", "sae"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = bench_reads(read_waves(folder / "read.txt"), vdd, READS)
    except (KeyError, ValueError) as error:
        sys.exit(f"access: {error}")
    missing = [(bit, way) for bit in range(4) for way in ("rise", "fall") if (bit, way) not in found]
    if missing:
        sys.exit(f"access: no read measured for {missing}")
    for (bit, way), delay in sorted(found.items()):
        print(f"access_ns_{way}{bit} = {delay * 1e9:.4f}")
    print(f"access_ns = {max(found.values()) * 1e9:.4f}")


if __name__ == "__main__":
    main()
