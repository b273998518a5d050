# ============================================================================
# flips.py   Four-die wake at nominal and at a corner condition
# ============================================================================
# Both wakes run the same netlist with the same seed, so every device keeps
# its mismatch draw and only the supply and temperature change.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from keel import signature, wake  # noqa: E402

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 25.0
DECK = ROOT / "benches" / "signature.sp"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def body():
    """The signature deck's sources and analysis, without its title, includes and end."""
    lines = DECK.read_text().split("\n")[1:]
    kept = [line for line in lines if line.strip() and not line.startswith("*")
            and not re.match(r"(?i)\.(include|end)\b", line)]
    if not any(line.lower().startswith(".tran") for line in kept):
        raise SystemExit(f"flips: {DECK} has no .tran")
    return kept


def header(text, vdd, temp):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SystemExit("flips: the header does not set .temp and .param vdd exactly once")
    return text


def simulate(folder, name, head, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* flips {name}", head, f'.include "{netlist}"',
                               f'.include "{ROOT / "spice" / "keel_column.spice"}"',
                               f'.include "{ROOT / "benches" / "dies.spice"}"', *body(), ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise SystemExit(f"flips: ngspice failed on {deck}; see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    nominal_text = simulate(folder, "nominal", header(head, NOMINAL_VDD, NOMINAL_TEMP), netlist)
    corner_text = simulate(folder, "corner", header(head, vdd, temp), netlist)
    try:
        nominal, nominal_split = wake.dies(nominal_text)
        corner, corner_split = wake.dies(corner_text)
    except (wake.WakeError, signature.SignatureError) as error:
        raise SystemExit(f"flips: {error}") from None

    signature.write(folder / "nominal.txt", nominal)
    signature.write(folder / "corner.txt", corner)
    flipped = np.asarray(nominal) != np.asarray(corner)
    print(f"flip_fraction = {flipped.mean():.6f}")
    print(f"flipped_bits = {int(flipped.sum())}")
    print(f"nominal_ones_fraction = {signature.ones_fraction(nominal):.6f}")
    print(f"corner_ones_fraction = {signature.ones_fraction(corner):.6f}")
    unsettled = np.count_nonzero(np.abs(nominal_split) < wake.SETTLED) + np.count_nonzero(np.abs(corner_split) < wake.SETTLED)
    print(f"unsettled_cells = {int(unsettled)}")


if __name__ == "__main__":
    main()
