# ============================================================================
# flips.py   Four dies woken at nominal and at the row's condition
# ============================================================================
# Both wakes use the same four die seeds, so every device keeps its mismatch
# draw and only the supply and temperature change.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from keel import signature, wake  # noqa: E402

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 25.0


def main():
    try:
        folder, head, netlist, seed = wake.environment()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        nominal = wake.wake(folder, "nominal", head, netlist, seed, NOMINAL_VDD, NOMINAL_TEMP)
        corner = wake.wake(folder, "corner", head, netlist, seed, vdd, temp)
        flips = wake.flip_fraction(nominal, corner)
    except KeyError as missing:
        raise SystemExit(f"flips: {missing.args[0]} is not set; run the bench through signoff") from None
    except (ValueError, wake.WakeError, signature.SignatureError) as error:
        raise SystemExit(f"flips: {error}") from None

    nominal_bits, corner_bits = wake.signatures(nominal), wake.signatures(corner)
    signature.write(folder / "nominal.txt", nominal_bits)
    signature.write(folder / "corner.txt", corner_bits)
    print(f"flip_fraction = {flips:.6f}")
    print(f"flipped_bits = {int(np.count_nonzero(np.asarray(nominal_bits) != np.asarray(corner_bits)))}")
    print(f"nominal_ones_fraction = {signature.ones_fraction(nominal_bits):.6f}")
    print(f"corner_ones_fraction = {signature.ones_fraction(corner_bits):.6f}")
    print(f"unsettled_cells = {wake.unsettled(nominal) + wake.unsettled(corner)}")
    print(f"corner_bitline_min_mv = {wake.bitline_min_mv(corner):.2f}")
    minutes, peak = wake.usage()
    print(f"ngspice: {2 * wake.DIES} runs, {minutes:.2f} CPU-minutes, peak {peak:.0f} MB")


if __name__ == "__main__":
    main()
