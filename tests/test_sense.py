# ============================================================================
# test_sense.py   Sense margin figures and carried mismatch
# ============================================================================

from pathlib import Path

import pytest

from keel import sense

CASES = Path(__file__).parent / "cases"
READS = (CASES / "sense_reads.log").read_text()
TRIM = (CASES / "sense_trim.log").read_text()
TWINS = {"m.xslice0.xsense.xin_a.msky130_fd_pr__nfet_01v8": "m.xslice0.xsense.xin_a.msky130_fd_pr__nfet_01v8",
         "m.xslice0.xsense.xin_b.msky130_fd_pr__nfet_01v8": "m.xslice0.xsense.xin_b.msky130_fd_pr__nfet_01v8",
         "m.xleg0.xn_bl.msky130_fd_pr__nfet_01v8": "m.xcol0.xleg.xn_bl.msky130_fd_pr__nfet_01v8"}


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_figures_known():
    found = sense.figures(READS, ["swing1_mv", "swing0_mv", "sense_delay_ns"])
    assert found == {"swing1_mv": 1421.27, "swing0_mv": -1221.07, "sense_delay_ns": 0.638053}


def test_figures_missing():
    with pytest.raises(sense.SenseError, match="swing1_mv"):
        sense.figures((CASES / "sense_reads_missing.log").read_text(), ["swing1_mv", "swing0_mv"])


def test_figures_garbled():
    with pytest.raises(sense.SenseError, match="swing0_mv is not a number"):
        sense.figures((CASES / "sense_reads_garbled.log").read_text(), ["swing1_mv", "swing0_mv"])


def test_thresholds_known():
    found = sense.thresholds(READS)
    assert len(found) == 3
    assert found["m.xslice0.xsense.xin_a.msky130_fd_pr__nfet_01v8"] == pytest.approx(19.506224777e-3, rel=1e-12)
    assert found["m.xcol0.xleg.xn_bl.msky130_fd_pr__nfet_01v8"] < 0


def test_thresholds_none():
    with pytest.raises(sense.SenseError, match="no device"):
        sense.thresholds("offset_mv = 1.0\n")


def test_thresholds_garbled():
    with pytest.raises(sense.SenseError, match="not a number"):
        sense.thresholds("@m.x1.msky130_fd_pr__nfet_01v8[delvto] = nope\n")


# ----------------------------------------------------------------------------
# Carried mismatch
# ----------------------------------------------------------------------------

def test_same_mismatch_holds():
    sense.same_mismatch(sense.thresholds(READS), sense.thresholds(TRIM), TWINS)


def test_same_mismatch_last_digit():
    shifted = sense.thresholds((CASES / "sense_trim_shifted.log").read_text())
    with pytest.raises(sense.SenseError, match="xin_b"):
        sense.same_mismatch(sense.thresholds(READS), shifted, TWINS)


def test_same_mismatch_missing_twin():
    trims = sense.thresholds(TRIM)
    del trims["m.xleg0.xn_bl.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(sense.SenseError, match="trim search printed no delvto"):
        sense.same_mismatch(sense.thresholds(READS), trims, TWINS)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_devices_expand():
    cells = sense.subcircuits((CASES / "sense_cells.spice").read_text())
    assert sense.devices(cells, "xdut", "stage") == [
        "m.xdut.x1.xn.msky130_fd_pr__nfet_01v8", "m.xdut.x1.xp.msky130_fd_pr__pfet_01v8",
        "m.xdut.x2.xn.msky130_fd_pr__nfet_01v8", "m.xdut.x2.xp.msky130_fd_pr__pfet_01v8"]


def test_called_known():
    text = (CASES / "sense_cells.spice").read_text()
    assert sense.called(text, "stage") == ["pair"]
    assert sense.called(text, "pair") == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


def test_called_missing_subcircuit():
    with pytest.raises(sense.SenseError, match="no subcircuit keel_logic"):
        sense.called((CASES / "sense_cells.spice").read_text(), "keel_logic")


def test_called_empty_subcircuit():
    with pytest.raises(sense.SenseError, match="keel_logic has no instances"):
        sense.called(".subckt keel_logic clk vdd vss\ncwire clk vss 1f\n.ends keel_logic\n", "keel_logic")


def test_devices_missing_subcircuit():
    cells = sense.subcircuits((CASES / "sense_cells.spice").read_text())
    with pytest.raises(sense.SenseError, match="nocell"):
        sense.devices(cells, "xdut", "nocell")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_margin_read_of_zero_worse():
    assert sense.margin(1421.27, -1221.07, -11.2061) == pytest.approx(1209.8639)


def test_margin_read_of_one_worse():
    assert sense.margin(80.0, -300.0, 12.5) == pytest.approx(67.5)
    assert sense.margin(300.0, -80.0, -12.5) == pytest.approx(67.5)


def test_margin_negative_when_offset_exceeds_swing():
    assert sense.margin(20.0, -200.0, 30.0) == pytest.approx(-10.0)


def test_smaller_swing_both_orders():
    assert sense.smaller_swing(1421.27, -1221.07) == pytest.approx(1221.07)
    assert sense.smaller_swing(1221.07, -1421.27) == pytest.approx(1221.07)


def test_smaller_swing_wrong_sign():
    assert sense.smaller_swing(-50.0, -300.0) == pytest.approx(-50.0)


def test_subcircuits_defined_twice():
    text = (CASES / "sense_cells.spice").read_text()
    with pytest.raises(sense.SenseError, match="defined twice"):
        sense.subcircuits(text + text)
