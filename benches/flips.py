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

from keel import model, signature, wake  # noqa: E402

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 25.0


def main():
    try:
        folder, head, netlist, seed = wake.environment()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        devices = model.cell_devices(netlist.read_text(errors="replace"))
        def readout(run):
            return model.control(model.draw_readout(devices, f"{run}.draws"))

        nominal = wake.wake(folder, "nominal", head, netlist, seed, NOMINAL_VDD, NOMINAL_TEMP, readout)
        corner = wake.wake(folder, "corner", head, netlist, seed, vdd, temp, readout)
        flips = wake.flip_fraction(nominal, corner)
        draws = model.sample_draws(folder, wake.runs("nominal"))
        if not np.array_equal(draws, model.sample_draws(folder, wake.runs("corner"))):
            raise model.ModelError("the two wakes of a die drew different threshold shifts")
        at_nominal, shift = model.calibrate(folder, "calibration_nominal", head, netlist, devices,
                                            NOMINAL_VDD, NOMINAL_TEMP)
        at_corner, _ = model.calibrate(folder, "calibration_corner", head, netlist, devices, vdd, temp)
    except KeyError as missing:
        raise SystemExit(f"flips: {missing.args[0]} is not set; run the bench through signoff") from None
    except (ValueError, wake.WakeError, signature.SignatureError, model.ModelError) as error:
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

    # model of the same dies
    shifts = draws - shift
    offset_nominal, offset_corner = model.offsets(shifts, at_nominal), model.offsets(shifts, at_corner)
    model_flips = model.flip_fraction(offset_nominal, offset_corner)
    transistor_bits = np.array([die.bits for die in nominal])
    print(f"model_flip_fraction = {model_flips:.6f}")
    print(f"model_error = {abs(model_flips - flips):.6f}")
    print(f"model_ones_fraction = {float(np.mean(model.bits(offset_nominal))):.6f}")
    print(f"model_bit_agreement = {float(np.mean(model.bits(offset_nominal) == transistor_bits)):.6f}")
    print(f"offset_sigma_mv = {model.offset_sigma(shifts, at_nominal) * 1e3:.3f}")
    print(f"skew_change_sigma = {model.skew_change_sigma(shifts, at_nominal, at_corner):.5f}")
    print(f"offset_correlation = {model.offset_correlation(shifts, at_nominal, at_corner):.6f}")
    for label, weights in (("nominal", at_nominal), ("corner", at_corner)):
        print(f"{label}_skew_mv = {weights.skew * 1e3:.4f}")
        print(f"{label}_decision_ns = {weights.time_ns:.2f}")
        print(f"{label}_calibration_fit = {weights.fit:.5f}")
        print(f"{label}_calibration_agreement = {weights.agreement:.4f}")
        for role, weight in zip(model.ROLES, weights.weights):
            print(f"{label}_weight_{role} = {weight:.5f}")
    minutes, peak = wake.usage()
    print(f"ngspice: {2 * wake.DIES + 2} runs, {minutes:.2f} CPU-minutes, peak {peak:.0f} MB")


if __name__ == "__main__":
    main()
