# ============================================================================
# test_thermal.py   Noise column, noise output and the flip-rate estimate
# ============================================================================

import math

import numpy as np
import pytest

from keel import model, thermal
from test_model import column


# ----------------------------------------------------------------------------
# Probed column
# ----------------------------------------------------------------------------

def test_noise_column_moves_only_the_probed_pull_up_gate():
    text = column()
    devices = model.cell_devices(text)
    probed = thermal.noise_column(text, devices, row=8)
    lines = probed.splitlines()
    assert lines[0].startswith(".subckt keel_column_noise ")
    assert lines[0].endswith(" xbit8_q xbit8_qb thermal_gate")
    gate, _ = devices[8, "pu_q"]
    moved = [line for line in lines if "thermal_gate" in line and not line.startswith(".subckt")]
    assert moved == [f"X{gate[1:]} xbit8_q thermal_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"]


def test_noise_column_needs_the_column():
    with pytest.raises(thermal.ThermalError):
        thermal.noise_column(".subckt other a\n.ends\n", model.cell_devices(column()))


# ----------------------------------------------------------------------------
# Noise output
# ----------------------------------------------------------------------------

GOOD = "q = 0.685126\nqb = 0.685126\ngain = 0.388096\nonoise_total = 0.00145741\n"


def test_read_output_gives_every_figure():
    assert thermal.read_output(GOOD) == (0.685126, 0.685126, 0.388096, 0.00145741)


def test_read_output_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(thermal.ThermalError, match="gain"):
        thermal.read_output(GOOD.replace("gain = 0.388096", "gain = "))
    with pytest.raises(thermal.ThermalError, match="onoise_total"):
        thermal.read_output(GOOD.replace("onoise_total", "other"))
    with pytest.raises(thermal.ThermalError, match="'0.4x'"):
        thermal.read_output(GOOD.replace("0.388096", "0.4x"))


def test_input_noise_divides_by_the_gain():
    assert thermal.input_noise(0.6, 0.6, 0.4, 0.002) == pytest.approx(0.005)
    assert thermal.input_noise(0.6, 0.6, 0.2, 0.002) == pytest.approx(0.010)


def test_input_noise_needs_the_metastable_point():
    with pytest.raises(thermal.ThermalError, match="metastable"):
        thermal.input_noise(1.2, 0.1, 0.4, 0.002)
    with pytest.raises(thermal.ThermalError):
        thermal.input_noise(0.6, 0.6, 0.0, 0.002)


# ----------------------------------------------------------------------------
# Flip rate
# ----------------------------------------------------------------------------

def test_a_cell_at_its_noise_flips_with_probability_q_of_one():
    assert thermal.flip_rate([0.004], 0.004) == pytest.approx(0.158655, abs=1e-6)
    assert thermal.flip_rate([-0.004], 0.004) == pytest.approx(0.158655, abs=1e-6)
    assert thermal.flip_rate([0.0], 0.004) == pytest.approx(0.5)


def test_gaussian_offsets_give_the_arctangent_rate():
    offsets = np.random.default_rng(1).normal(0, 0.025, 200000)
    assert thermal.flip_rate(offsets, 0.002) == pytest.approx(math.atan(0.002 / 0.025) / math.pi, rel=0.02)


def test_within_share_counts_cells_inside_one_sigma():
    assert thermal.within_share([0.001, -0.003, 0.010, -0.0005], 0.002) == 0.5
    with pytest.raises(thermal.ThermalError):
        thermal.flip_rate([], 0.002)
