# ============================================================================
# model.py   Power-up offset model of the bit cell
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import signature, wake

ROLES = ("pu_q", "pu_qb", "pd_q", "pd_qb", "pg_q", "pg_qb")
REFERENCE = ROLES.index("pu_q")

# A cell's offset is the weighted sum of its six devices' threshold shifts
# plus a systematic skew, in volts of pu_q threshold. A positive offset
# leaves q high, which is a one.
#
#   offset = sum(weight[role] * shift[role]) + skew

DRAW = re.compile(r"^\s*dv_(\d+)_(\d+)_(\w+?)\s*=\s*(\S+)", re.M)
SPLIT = re.compile(r"^\s*(q|qb)_t(\d+)_(\d+)_(\d+)\s*=\s*(\S+)", re.M)

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# Every cell of a mismatch-free die is one experiment: its six threshold
# shifts are set to a known draw, and the split of its nodes while it is
# still linear is regressed on those shifts. The pull-down and pass-gate
# draws are larger because their weights are small.

CALIBRATION_SEED = 130
INJECTION_V = {"pu": 0.003, "pd": 0.010, "pg": 0.010}
WINDOW_NS = (30.0, 32.0)
WINDOW_STEP_NS = 0.05
LINEAR_FIT = 0.99


class ModelError(ValueError):
    pass


@dataclass
class Weights:
    weights: np.ndarray
    skew: float
    time_ns: float
    fit: float
    agreement: float
    growth_ns: float = float("nan")
    vdda: float = float("nan")


# ----------------------------------------------------------------------------
# Cell devices
# ----------------------------------------------------------------------------

def cell_devices(text):
    """{(row, role): (instance, kind)} of the cells of the keel_column subcircuit in `text`.

    Roles follow the nets: a pull-up or pull-down is gated by the opposite
    node of its own, and a pass gate is gated by the row's wordline.
    """
    found = re.search(r"(?ims)^\.subckt\s+keel_column\b(.*?)^\.ends", text)
    if not found:
        raise ModelError("the netlist holds no keel_column subcircuit")
    devices = {}
    for line in re.sub(r"\n\+", " ", found.group(1)).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        name, drain, gate, source, _, model = fields[:6]
        kind = "pfet" if "pfet_01v8" in model else "nfet" if "nfet_01v8" in model else None
        if kind is None:
            continue
        ends = {drain, source}
        node_gate = re.fullmatch(r"xbit(\d+)_(q|qb)", gate)
        line_gate = re.fullmatch(r"wl(\d+)", gate)
        if node_gate:
            row = int(node_gate.group(1))
            side = "qb" if node_gate.group(2) == "q" else "q"
            if f"xbit{row}_{side}" not in ends:
                continue
            role = ("pu_" if kind == "pfet" else "pd_") + side
        elif line_gate and kind == "nfet":
            row = int(line_gate.group(1))
            sides = [end for end in ends if re.fullmatch(rf"xbit{row}_(q|qb)", end)]
            if len(sides) != 1:
                continue
            role = "pg_" + sides[0].rsplit("_", 1)[1]
        else:
            continue
        if (row, role) in devices:
            raise ModelError(f"row {row} has two {role} devices")
        devices[row, role] = (name.lower(), kind)
    missing = [f"{row} {role}" for row in range(signature.ROWS) for role in ROLES if (row, role) not in devices]
    if missing:
        raise ModelError(f"no device found for {len(missing)} cell roles, such as row {missing[0]}")
    return devices


def device_path(column, device):
    name, kind = device
    return f"@m.xcol{column}.{name}.msky130_fd_pr__{kind}_01v8[delvto]"


def cells():
    return [(row, column) for row in range(signature.ROWS) for column in range(signature.COLUMNS)]


# ----------------------------------------------------------------------------
# Threshold shifts of a sample
# ----------------------------------------------------------------------------

def draw_readout(devices, target):
    """Echo lines that write every cell device's threshold shift to the file `target` before the run.

    The shifts go to a file of their own, because the run's messages would
    interleave with them in the log.
    """
    lines = []
    for row, column in cells():
        for role in ROLES:
            mode = ">" if not lines else ">>"
            lines.append(f'echo "dv_{row}_{column}_{role} = $&{device_path(column, devices[row, role])}" {mode} {target}')
    return lines


def control(lines):
    return [".control", *lines, ".endc"]


def read_draws(log):
    """Threshold shifts (rows, columns, roles) in volts from a log of draw_readout."""
    values = {}
    for row, column, role, text in DRAW.findall(log):
        if role not in ROLES:
            raise ModelError(f"unknown device role {role} in the threshold shifts")
        try:
            values[int(row), int(column), role] = float(text)
        except ValueError:
            raise ModelError(f"the threshold shift of row {row}, column {column}, {role} is {text!r}") from None
    shifts = np.empty((signature.ROWS, signature.COLUMNS, len(ROLES)))
    for row, column in cells():
        for index, role in enumerate(ROLES):
            if (row, column, role) not in values:
                raise ModelError(f"no threshold shift for row {row}, column {column}, {role}")
            shifts[row, column, index] = values[row, column, role]
    return shifts


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"can't read the threshold shifts: {error}") from None


def sample_draws(folder, names):
    """Threshold shifts (dies, rows, columns, roles) that the runs `names` wrote."""
    return np.array([read_draws(read_text(Path(folder) / f"{name}.draws")) for name in names])


# ----------------------------------------------------------------------------
# Calibration die
# ----------------------------------------------------------------------------

def injections(seed=CALIBRATION_SEED):
    """Known threshold shifts (rows, columns, roles) for the calibration die."""
    scale = np.array([INJECTION_V[role[:2]] for role in ROLES])
    draw = np.random.default_rng(seed).standard_normal((signature.ROWS, signature.COLUMNS, len(ROLES)))
    return draw * scale


def window():
    count = int(round((WINDOW_NS[1] - WINDOW_NS[0]) / WINDOW_STEP_NS)) + 1
    return [WINDOW_NS[0] + step * WINDOW_STEP_NS for step in range(count)]


def calibration_lines(devices, injected, target):
    """Measures of every cell's nodes across the window, and the control lines that set the draw.

    The header's own mismatch must be off, so each device's shift is its
    corner value, printed first, plus the injected one.
    """
    lines = ["* cell nodes and VDDA across the decision window"]
    for step, time in enumerate(window()):
        lines.append(f".meas tran vdda_t{step} find v(vdda) at={time:.3f}n")
        for row, column in cells():
            for side in ("q", "qb"):
                node = signature.cell_node(f"xcol{column}", row, side)
                lines.append(f".meas tran {side}_t{step}_{row}_{column} find v({node}) at={time:.3f}n")
    alters = []
    for row, column in cells():
        for index, role in enumerate(ROLES):
            path = device_path(column, devices[row, role])
            alters.append(f"alter {path} = {path} + {injected[row, column, index]:.6e}")
    return lines + control(draw_readout(devices, target) + alters)


def mismatch_off(head):
    """The header with the kit's mismatch factor set to zero after it."""
    if not re.search(r"(?mi)^\.param\s+mismatch_factor\s*=", head):
        raise ModelError("the header sets no mismatch_factor, so its mismatch can't be switched off")
    return head.rstrip("\n") + "\n.param mismatch_factor=0\n"


def corner_shifts(shifts):
    """The shift of each role where every cell has the same one, as in a die without mismatch."""
    flat = np.asarray(shifts).reshape(-1, len(ROLES))
    spread = np.ptp(flat, axis=0)
    if np.any(spread > 1e-9):
        role = ROLES[int(np.argmax(spread))]
        raise ModelError(f"the {role} shifts of the calibration die differ by {spread.max() * 1e3:.3f} mV, "
                         "so its mismatch is not off")
    return flat[0]


def read_splits(log):
    """Node splits q - qb (times, rows, columns) in volts from a calibration log."""
    values = {}
    for side, step, row, column, text in SPLIT.findall(log):
        try:
            values[side, int(step), int(row), int(column)] = float(text)
        except ValueError:
            raise ModelError(f"{side}_t{step}_{row}_{column} has no value ({text!r}): its measure failed") from None
    times = window()
    splits = np.empty((len(times), signature.ROWS, signature.COLUMNS))
    for step in range(len(times)):
        for row, column in cells():
            try:
                splits[step, row, column] = values["q", step, row, column] - values["qb", step, row, column]
            except KeyError:
                raise ModelError(f"the nodes of row {row}, column {column} at "
                                 f"{times[step]:.2f} ns were not measured") from None
    return splits


def fit(splits, injected, final_bits, times=None):
    """Weights and skew from the latest time at which the splits are still linear in the draw.

    The split of each cell is regressed on its six shifts and a constant.
    The weights are scaled so that pu_q weighs one.
    """
    times = window() if times is None else times
    design = np.column_stack([injected.reshape(-1, len(ROLES)), np.ones(injected.shape[0] * injected.shape[1])])
    final = np.asarray(final_bits).reshape(-1) > 0
    if splits.shape[0] != len(times):
        raise ModelError(f"{splits.shape[0]} split sets for {len(times)} times")
    best = None
    for step, time in enumerate(times):
        split = splits[step].reshape(-1)
        if np.ptp(split) <= 0:
            continue
        solution, *_ = np.linalg.lstsq(design, split, rcond=None)
        residual = split - design @ solution
        quality = 1 - np.sum(residual ** 2) / np.sum((split - split.mean()) ** 2)
        if quality >= LINEAR_FIT and solution[REFERENCE] > 0:
            best = (step, time, solution, quality)
    if best is None:
        raise ModelError(f"no time in the window has splits linear in the draw (fit {LINEAR_FIT})")
    step, time, solution, quality = best
    scale = solution[REFERENCE]
    weights, skew = solution[:len(ROLES)] / scale, solution[len(ROLES)] / scale
    agreement = float(np.mean((design[:, :len(ROLES)] @ weights + skew > 0) == final))
    return Weights(weights, float(skew), float(time), float(quality), agreement, growth(splits, design, times, step))


def growth(splits, design, times, step):
    """Time constant in ns of the regeneration, from the gain of the split on pu_q over the last step."""
    if step == 0:
        return float("nan")
    gains = [np.linalg.lstsq(design, splits[index].reshape(-1), rcond=None)[0][REFERENCE]
             for index in (step - 1, step)]
    if gains[0] <= 0 or gains[1] <= gains[0]:
        return float("nan")
    return float((times[step] - times[step - 1]) / np.log(gains[1] / gains[0]))


def calibrate(folder, name, head, netlist, devices, vdd, temp):
    """(weights, corner shifts) from one run of the calibration die at a supply and temperature."""
    injected = injections()
    text = wake.deck(mismatch_off(wake.header(head, CALIBRATION_SEED, vdd, temp)), netlist,
                     calibration_lines(devices, injected, f"{name}.draws"))
    log = wake.simulate(folder, name, text)
    baseline = corner_shifts(read_draws(read_text(Path(folder) / f"{name}.draws")))
    try:
        final = wake.read_die(log).bits
    except wake.WakeError as error:
        raise ModelError(f"{name}: {error}") from None
    weights = fit(read_splits(log), injected, final)
    weights.vdda = measured_vdda(log, weights.time_ns)
    return weights, baseline


def measured_vdda(log, time_ns):
    step = int(round((time_ns - WINDOW_NS[0]) / WINDOW_STEP_NS))
    try:
        return wake.measured(log, f"vdda_t{step}")
    except wake.WakeError as error:
        raise ModelError(f"VDDA at {time_ns:.2f} ns: {error}") from None


# ----------------------------------------------------------------------------
# Offsets and figures
# ----------------------------------------------------------------------------

def offsets(shifts, weights):
    """Offsets in volts of each cell, for shifts of any leading shape (..., roles)."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape[-1] != len(ROLES):
        raise ModelError(f"threshold shifts of {shifts.shape[-1]} devices, not {len(ROLES)}")
    return shifts @ weights.weights + weights.skew


def bits(offset):
    return (np.asarray(offset) > 0).astype(np.uint8)


def flip_fraction(nominal, corner):
    """Share of cells whose model bit differs between the offsets of two conditions."""
    nominal, corner = np.asarray(nominal), np.asarray(corner)
    if nominal.shape != corner.shape or nominal.size == 0:
        raise ModelError(f"offsets of shapes {nominal.shape} and {corner.shape} can't be compared")
    return float(np.count_nonzero(bits(nominal) != bits(corner))) / nominal.size


def offset_sigma(shifts, weights):
    """Spread of the offsets that the draw alone gives, without the skew."""
    spread = float(np.std(offsets(shifts, weights) - weights.skew))
    if spread <= 0:
        raise ModelError("the offsets have no spread")
    return spread


def skew_change_sigma(shifts, nominal, corner):
    """Change of the skew from nominal to the corner, in offset sigmas of each."""
    return corner.skew / offset_sigma(shifts, corner) - nominal.skew / offset_sigma(shifts, nominal)


def offset_correlation(shifts, nominal, corner):
    """Correlation of the cells' offsets between two conditions."""
    first = offsets(shifts, nominal).reshape(-1)
    second = offsets(shifts, corner).reshape(-1)
    return float(np.corrcoef(first, second)[0, 1])
