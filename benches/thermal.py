# ============================================================================
# thermal.py   Thermal-noise flip rate of the four dies, an estimate
# ============================================================================
# The dies' threshold shifts are read without a transient, the model is
# calibrated at the row's supply and temperature, and .noise runs on a
# mismatch-free cell held at its metastable point with VDDA as it is when
# the cells decide.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from keel import model, signature, thermal, wake  # noqa: E402


def main():
    try:
        folder, head, netlist, seed = wake.environment()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        text = netlist.read_text(errors="replace")
        devices = model.cell_devices(text)

        # threshold shifts of the four dies
        for number, run in enumerate(wake.runs("draw")):
            lines = model.control(model.draw_readout(devices, f"{run}.draws") + ["quit"])
            wake.simulate(folder, run, wake.deck(wake.header(head, wake.die_seed(seed, number)), netlist, lines))
        draws = model.sample_draws(folder, wake.runs("draw"))

        # model at the row's condition
        weights, shift = model.calibrate(folder, "calibration", head, netlist, devices, vdd, temp)
        offsets = model.offsets(draws - shift, weights)

        # noise of the metastable cell
        (folder / "keel_column_noise.spice").write_text(thermal.noise_column(text, devices))
        noise_head = model.mismatch_off(wake.header(head, model.CALIBRATION_SEED, vdd, temp))
        lines = thermal.noise_lines(weights.vdda, vdd)
        wake.simulate(folder, "noise", "\n".join([f"{wake.TITLE}, thermal noise", noise_head, *lines, ".end", ""]))
        q, qb, gain, output = thermal.read_result(folder)
        noise = thermal.input_noise(q, qb, gain, output)
        rate = thermal.flip_rate(offsets, noise)
    except KeyError as missing:
        raise SystemExit(f"thermal: {missing.args[0]} is not set; run the bench through signoff") from None
    except (ValueError, wake.WakeError, signature.SignatureError, model.ModelError, thermal.ThermalError) as error:
        raise SystemExit(f"thermal: {error}") from None

    print("thermal: an estimate from .noise, not a transient")
    print(f"flip_rate = {rate:.6f}")
    print(f"noise_mv = {noise * 1e3:.4f}")
    print(f"offset_sigma_mv = {model.offset_sigma(draws - shift, weights) * 1e3:.3f}")
    print(f"cells_within_noise = {thermal.within_share(offsets, noise):.6f}")
    print(f"model_ones_fraction = {float(np.mean(model.bits(offsets))):.6f}")
    print(f"metastable_v = {(q + qb) / 2:.4f}")
    print(f"vdda_v = {weights.vdda:.4f}")
    print(f"decision_ns = {weights.time_ns:.2f}")
    print(f"noise_gain = {gain:.5g}")
    print(f"output_noise_mv = {output * 1e3:.4f}")
    minutes, peak = wake.usage()
    print(f"ngspice: {wake.DIES + 2} runs, {minutes:.2f} CPU-minutes, peak {peak:.0f} MB")


if __name__ == "__main__":
    main()
