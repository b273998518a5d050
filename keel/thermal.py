# ============================================================================
# thermal.py   Thermal-noise estimate of the power-up value
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

from . import model

# The probed cell sits mid-column, away from the column's ends. The sweep
# starts above the pull-ups' flicker corner, because only thermal noise
# changes between two wakes a few nanoseconds apart.
ROW = 8
START_HZ = 1e5
STOP_HZ = 1e11
POINTS_PER_DECADE = 10
METASTABLE_MV = 1.0
OUTPUT = "thermal.out"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class ThermalError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Probed column
# ----------------------------------------------------------------------------

def noise_column(text, devices, row=ROW):
    """keel_column as keel_column_noise: the probed cell's nodes and its pu_q gate become ports.

    A source between the new gate port and qb then shifts pu_q exactly as a
    threshold shift does, so the noise is referred to the model's offset.
    """
    found = re.search(r"(?ims)^\.subckt\s+keel_column\b.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise ThermalError("the netlist holds no keel_column subcircuit")
    lines = re.sub(r"\n\+", " ", found.group(0)).splitlines()
    gate, _ = devices[row, "pu_q"]
    header = lines[0].split()
    header[1] = "keel_column_noise"
    out = [" ".join(header + [f"xbit{row}_q", f"xbit{row}_qb", "thermal_gate"])]
    moved = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == gate:
            if fields[2] != f"xbit{row}_qb":
                raise ThermalError(f"pu_q of row {row} is gated by {fields[2]}, not xbit{row}_qb")
            fields[2] = "thermal_gate"
            line = " ".join(fields)
            moved += 1
        out.append(line)
    if moved != 1:
        raise ThermalError(f"pu_q of row {row} was found {moved} times in keel_column")
    return "\n".join(out) + "\n"


def noise_lines(vdda, vdd):
    """The probed column held at its metastable point, and the noise run."""
    wordlines = " ".join(["0"] * 16)
    half = vdda / 2
    return [
        '.include "keel_column_noise.spice"',
        ".option sparse",
        f"vvdda vdda 0 {vdda:.4f}",
        f"vvdd  vdd  0 {vdd:.4f}",
        "vbl   bl   0 0",
        "vblb  blb  0 0",
        "vdl   dl   0 0",
        "vdlb  dlb  0 0",
        f"vpre  pre_n 0 {vdd:.4f}",
        "vsel  sel  0 0",
        f"vseln sel_n 0 {vdd:.4f}",
        f"xcell {wordlines} pre_n sel sel_n bl blb dl dlb vdda vdd 0 q qb gate keel_column_noise",
        "vthermal gate qb dc 0 ac 1",
        f".nodeset v(q)={half:.4f} v(qb)={half:.4f}",
        ".control",
        "op",
        "let q_node = v(q)",
        "let qb_node = v(qb)",
        f'echo "q = $&q_node" > {OUTPUT}',
        f'echo "qb = $&qb_node" >> {OUTPUT}',
        f"noise v(q,qb) vthermal dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        "let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])",
        f'echo "gain = $&gain" >> {OUTPUT}',
        "setplot noise2",
        f'echo "onoise_total = $&onoise_total" >> {OUTPUT}',
        "quit",
        ".endc",
    ]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_output(text):
    """(q, qb, gain, onoise_total) of the noise run's output."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise ThermalError(f"{name} of the noise run is {value!r}") from None
    missing = [name for name in ("q", "qb", "gain", "onoise_total") if name not in values]
    if missing:
        raise ThermalError(f"the noise run gave no {', '.join(missing)}")
    return values["q"], values["qb"], values["gain"], values["onoise_total"]


def input_noise(q, qb, gain, onoise_total):
    """Input-referred noise in volts: the output noise over the band, through the gain at low frequency.

    Below the regeneration pole the cell integrates its noise like a
    single pole, so the band is the equivalent noise bandwidth of that pole.
    """
    if abs(q - qb) * 1e3 > METASTABLE_MV:
        raise ThermalError(f"the probed cell sits at q - qb = {(q - qb) * 1e3:.2f} mV, not at its metastable point")
    if gain <= 0 or onoise_total <= 0:
        raise ThermalError(f"the noise run gave gain {gain:g} and output noise {onoise_total:g}")
    return onoise_total / gain


def flip_rate(offsets, noise):
    """Expected share of cells whose power-up value the noise reverses.

    A cell of offset o against Gaussian noise of sigma n flips with
    probability Q(|o| / n).
    """
    offsets = np.abs(np.asarray(offsets, dtype=float)).reshape(-1)
    if offsets.size == 0 or noise <= 0:
        raise ThermalError("a flip rate needs offsets and a positive noise")
    return float(np.mean([0.5 * math.erfc(value / noise / math.sqrt(2)) for value in offsets]))


def within_share(offsets, noise):
    """Share of cells whose offset lies within one noise sigma."""
    offsets = np.abs(np.asarray(offsets, dtype=float)).reshape(-1)
    return float(np.mean(offsets < noise))


def read_result(folder):
    path = Path(folder) / OUTPUT
    try:
        return read_output(path.read_text(errors="replace"))
    except OSError as error:
        raise ThermalError(f"the noise run wrote no output: {error}") from None
