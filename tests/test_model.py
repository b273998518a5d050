# ============================================================================
# test_model.py   Offset model: devices, draws, calibration fit, figures
# ============================================================================

import numpy as np
import pytest

from keel import model

ROWS = range(16)


def column(skip=None, twice=None):
    """A flat keel_column with the six devices of every cell, as an extraction names them."""
    lines = [".subckt keel_column wl0 bl blb vdda vdd vss"]
    number = 0
    for row in ROWS:
        q, qb = f"xbit{row}_q", f"xbit{row}_qb"
        devices = {
            "pu_q": f"{q} {qb} vdda vdda sky130_fd_pr__pfet_01v8",
            "pu_qb": f"vdda {q} {qb} vdda sky130_fd_pr__pfet_01v8",
            "pd_q": f"vss {qb} {q} vss sky130_fd_pr__nfet_01v8",
            "pd_qb": f"{qb} {q} vss vss sky130_fd_pr__nfet_01v8",
            "pg_q": f"bl wl{row} {q} vss sky130_fd_pr__nfet_01v8",
            "pg_qb": f"{qb} wl{row} blb vss sky130_fd_pr__nfet_01v8",
        }
        for role, text in devices.items():
            if (row, role) == skip:
                continue
            copies = 2 if (row, role) == twice else 1
            for _ in range(copies):
                lines.append(f"X{number} {text} w=0.42 l=0.15")
                number += 1
    lines.append("X999 bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def weights(values, skew=0.0):
    return model.Weights(np.asarray(values, dtype=float), skew, 30.5, 1.0, 1.0)


# ----------------------------------------------------------------------------
# Cell devices
# ----------------------------------------------------------------------------

def test_cell_devices_finds_every_role_by_its_nets():
    devices = model.cell_devices(column())
    assert len(devices) == 16 * 6
    assert devices[0, "pu_q"] == ("x0", "pfet")
    assert devices[0, "pd_qb"] == ("x3", "nfet")
    assert devices[0, "pg_qb"] == ("x5", "nfet")
    assert devices[15, "pu_qb"] == ("x91", "pfet")


def test_cell_devices_fails_on_a_missing_or_doubled_device():
    with pytest.raises(model.ModelError, match="no device found"):
        model.cell_devices(column(skip=(7, "pd_q")))
    with pytest.raises(model.ModelError, match="two pg_q"):
        model.cell_devices(column(twice=(3, "pg_q")))
    with pytest.raises(model.ModelError, match="no keel_column"):
        model.cell_devices(".subckt keel_rwslice a b\n.ends\n")


def test_device_path_reaches_the_kit_device_inside_the_column():
    assert model.device_path(3, ("x12", "pfet")) == "@m.xcol3.x12.msky130_fd_pr__pfet_01v8[delvto]"


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def draw_log(skip=None, garble=None):
    lines = []
    for row in ROWS:
        for col in range(16):
            for index, role in enumerate(model.ROLES):
                if (row, col, role) == skip:
                    continue
                value = "nan-ish" if (row, col, role) == garble else f"{(row - col) * 1e-3 + index * 1e-4:.6g}"
                lines.append(f"dv_{row}_{col}_{role} = {value}")
    return "\n".join(lines) + "\n"


def test_read_draws_places_every_shift():
    shifts = model.read_draws(draw_log())
    assert shifts.shape == (16, 16, 6)
    assert shifts[5, 2, 0] == pytest.approx(3e-3)
    assert shifts[2, 5, 4] == pytest.approx(-3e-3 + 4e-4)


def test_read_draws_fails_on_a_missing_or_garbled_shift():
    with pytest.raises(model.ModelError, match="no threshold shift for row 4, column 9, pg_qb"):
        model.read_draws(draw_log(skip=(4, 9, "pg_qb")))
    with pytest.raises(model.ModelError, match="row 1, column 1, pu_q"):
        model.read_draws(draw_log(garble=(1, 1, "pu_q")))
    with pytest.raises(model.ModelError):
        model.read_draws("")


def test_corner_shifts_need_a_die_without_mismatch():
    flat = np.tile(np.array([0.01, 0.01, 0.02, 0.02, 0.02, 0.02]), (16, 16, 1))
    assert model.corner_shifts(flat) == pytest.approx([0.01, 0.01, 0.02, 0.02, 0.02, 0.02])
    flat[3, 3, 2] += 1e-4
    with pytest.raises(model.ModelError, match="pd_q shifts .* differ"):
        model.corner_shifts(flat)


def test_mismatch_off_follows_the_header_and_needs_its_factor():
    text = model.mismatch_off(".param mismatch_factor=1\n.temp 25\n")
    assert text.endswith(".param mismatch_factor=0\n")
    with pytest.raises(model.ModelError):
        model.mismatch_off(".param MC_MM_SWITCH=1\n")


# ----------------------------------------------------------------------------
# Calibration fit
# ----------------------------------------------------------------------------

TRUE_WEIGHTS = np.array([1.0, -0.95, 0.05, -0.04, -0.08, 0.07])
TRUE_SKEW = -0.002


def calibration(nonlinear_after=3):
    """Splits that grow linearly in the offset for a few steps and then saturate."""
    injected = model.injections(seed=7)
    offset = injected @ TRUE_WEIGHTS + TRUE_SKEW
    times = [30.0 + 0.1 * step for step in range(6)]
    splits = []
    for step in range(len(times)):
        gain = 2.0 ** step
        if step <= nonlinear_after:
            splits.append(gain * offset)
        else:
            splits.append(1.8 * np.tanh(200 * gain * offset))
    return np.array(splits), injected, (offset > 0).astype(np.uint8), times


def test_fit_recovers_the_weights_and_skew_at_the_latest_linear_time():
    splits, injected, final, times = calibration()
    found = model.fit(splits, injected, final, times)
    assert found.weights == pytest.approx(TRUE_WEIGHTS, abs=1e-9)
    assert found.skew == pytest.approx(TRUE_SKEW, abs=1e-12)
    assert found.time_ns == pytest.approx(30.3)
    assert found.agreement == 1.0


def test_fit_scales_by_pu_q_whatever_the_gain():
    splits, injected, final, times = calibration()
    found = model.fit(splits * 37.0, injected, final, times)
    assert found.weights[model.REFERENCE] == 1.0
    assert found.skew == pytest.approx(TRUE_SKEW, abs=1e-12)


def test_fit_fails_without_a_linear_time():
    splits, injected, final, times = calibration(nonlinear_after=-1)
    with pytest.raises(model.ModelError, match="no time"):
        model.fit(splits, injected, final, times)
    with pytest.raises(model.ModelError, match="split sets"):
        model.fit(splits[:3], injected, final, times)


# ----------------------------------------------------------------------------
# Offsets and figures
# ----------------------------------------------------------------------------

def test_a_known_offset_gives_a_known_bit():
    shifts = np.zeros((2, 6))
    shifts[0, 0] = 0.004
    shifts[1, 1] = 0.004
    offset = model.offsets(shifts, weights([1, -1, 0, 0, 0, 0], skew=-0.001))
    assert offset == pytest.approx([0.003, -0.005])
    assert list(model.bits(offset)) == [1, 0]


def test_offsets_need_six_shifts_a_cell():
    with pytest.raises(model.ModelError):
        model.offsets(np.zeros((4, 5)), weights([1, -1, 0, 0, 0, 0]))


def test_flip_fraction_counts_sign_changes_in_either_order():
    nominal = np.array([0.002, -0.001, 0.003, -0.004])
    corner = np.array([-0.001, -0.002, 0.001, -0.001])
    assert model.flip_fraction(nominal, corner) == 0.25
    assert model.flip_fraction(corner, nominal) == 0.25
    with pytest.raises(model.ModelError):
        model.flip_fraction(nominal, corner[:3])


def test_skew_change_has_the_sign_of_the_change():
    shifts = np.random.default_rng(3).normal(0, 0.02, (1024, 6))
    low, high = weights([1, -1, 0, 0, 0, 0], skew=-0.001), weights([1, -1, 0, 0, 0, 0], skew=0.002)
    sigma = model.offset_sigma(shifts, low)
    assert model.skew_change_sigma(shifts, low, high) == pytest.approx(0.003 / sigma)
    assert model.skew_change_sigma(shifts, high, low) == pytest.approx(-0.003 / sigma)


def test_offset_correlation_falls_as_the_weights_turn():
    shifts = np.random.default_rng(4).normal(0, 0.02, (1024, 6))
    same = weights([1, -1, 0.1, -0.1, 0, 0])
    turned = weights([1, -0.5, 0.1, -0.1, 0, 0])
    assert model.offset_correlation(shifts, same, same) == pytest.approx(1.0)
    assert model.offset_correlation(shifts, same, turned) < 0.97
    assert model.offset_correlation(shifts, turned, same) == pytest.approx(
        model.offset_correlation(shifts, same, turned))


def test_vdda_is_read_at_the_decision_time_and_fails_when_missing():
    log = "vdda_t15 = 1.41\nvdda_t16 = 1.49\n"
    assert model.measured_vdda(log, 30.8) == pytest.approx(1.49)
    assert model.measured_vdda(log, 30.75) == pytest.approx(1.41)
    with pytest.raises(model.ModelError, match="30.85"):
        model.measured_vdda(log, 30.85)
    with pytest.raises(model.ModelError):
        model.measured_vdda("vdda_t16 = failed\n", 30.8)
