# ============================================================================
# test_wake.py   Die seeds, wake logs and the wake benches' figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from keel import signature, wake

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "wake_die_good.log"

HEADER = """* tt_025C_1v80 sample 3
.param MC_MM_SWITCH=1
.include /kit/models.spice
.option seed=3 klu
.temp 25
.param vdd=1.8
"""


def die(bits, low=-0.01, ramp=9.0, split=1.0):
    bits = np.asarray(bits, dtype=np.uint8).reshape(16, 16)
    return wake.Die(bits, np.where(bits > 0, split, -split), low, ramp)


# ----------------------------------------------------------------------------
# Seeds and headers
# ----------------------------------------------------------------------------

def test_die_seeds_are_four_a_sample_and_never_shared():
    assert [wake.die_seed(1, number) for number in range(4)] == [4, 5, 6, 7]
    assert wake.die_seed(2, 0) == 8
    assert wake.die_seed(7, 3) == 31
    seeds = [wake.die_seed(sample, number) for sample in range(1, 31) for number in range(4)]
    assert len(set(seeds)) == len(seeds)


@pytest.mark.parametrize("seed, number", [(1, 4), (1, -1), (0, 0)])
def test_a_die_or_seed_out_of_range_fails(seed, number):
    with pytest.raises(wake.WakeError):
        wake.die_seed(seed, number)


def test_sample_seed_reads_the_signoff_variable():
    assert wake.sample_seed("12") == 12
    for text in (None, "", "  ", "1.5", "x"):
        with pytest.raises(wake.WakeError):
            wake.sample_seed(text)


def test_header_takes_the_die_seed_and_keeps_the_rest():
    text = wake.header(HEADER, 13)
    assert ".option seed=13 klu" in text
    assert "seed=3" not in text
    assert ".temp 25\n" in text and ".param vdd=1.8\n" in text


def test_header_takes_the_condition():
    text = wake.header(HEADER, 13, vdd=1.62, temp=-40)
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text
    assert ".temp 25" not in text and "vdd=1.8" not in text


def test_the_same_seed_gives_the_same_deck_at_both_benches():
    netlist = Path("/run/cells.spice")
    nominal = wake.deck(wake.header(HEADER, 13, vdd=1.8, temp=25), netlist)
    assert nominal == wake.deck(wake.header(HEADER, 13), netlist)
    assert nominal != wake.deck(wake.header(HEADER, 14), netlist)


@pytest.mark.parametrize("text, words", [
    (HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), "mismatch"),
    (HEADER.replace(".option seed=3 klu", ".option klu"), "seed 0 times"),
    (HEADER + ".option seed=9\n", "seed 2 times"),
])
def test_a_header_without_one_seed_or_mismatch_fails(text, words):
    with pytest.raises(wake.WakeError, match=words):
        wake.header(text, 5)


def test_a_header_without_temperature_fails_when_one_is_set():
    with pytest.raises(wake.WakeError, match=".temp 0 times"):
        wake.header(HEADER.replace(".temp 25\n", ""), 5, temp=105)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_a_good_log_reads():
    found = wake.read_die(GOOD.read_text())
    expected = np.array([[(row + 2 * column) % 3 == 0 for column in range(16)] for row in range(16)])
    assert np.array_equal(found.bits, expected.astype(np.uint8))
    assert int(found.bits.sum()) == 86
    assert found.split[2, 5] == pytest.approx(0.1 / 1.8)
    assert found.split[0, 1] == pytest.approx(-1.0)
    assert found.bitline_low == pytest.approx(-0.0375)
    assert found.ramp_ns == pytest.approx(9.02)


def test_a_printed_table_leaves_the_measures_alone():
    good, table = wake.read_die(GOOD.read_text()), wake.read_die((CASES / "wake_die_table.log").read_text())
    assert np.array_equal(table.split, good.split)
    assert (table.bitline_low, table.ramp_ns) == (good.bitline_low, good.ramp_ns)


@pytest.mark.parametrize("name, words", [
    ("wake_die_garbled.log", "q_0_0 has no value"),
    ("wake_die_no_cells.log", "row 0, column 0 were not measured"),
    ("wake_die_unpowered.log", "never powered up"),
])
def test_a_bad_log_fails(name, words):
    with pytest.raises(wake.WakeError, match=words):
        wake.read_die((CASES / name).read_text())


@pytest.mark.parametrize("line, words", [
    ("low_blb7 ", "blb7 was not measured"),
    ("qb_15_15 ", "row 15, column 15 were not measured"),
    ("vdda ", "vdda was measured 0 times"),
    ("ramp_ns ", "ramp_ns was measured 0 times"),
])
def test_a_log_missing_a_measure_fails(line, words):
    text = "".join(kept for kept in GOOD.read_text().splitlines(True) if not kept.startswith(line))
    with pytest.raises(wake.WakeError, match=words):
        wake.read_die(text)


def test_a_failed_bitline_measure_fails():
    text = GOOD.read_text().replace("low_bl9             =  -4.000000e-03", "low_bl9             =   failed")
    with pytest.raises(wake.WakeError, match="low_bl9 has no value"):
        wake.read_die(text)


def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="ngspice exited with"):
        wake.simulate(tmp_path, "broken", "broken deck\n.include /nonexistent/cells.spice\n.end\n")


def test_an_error_in_the_log_fails(tmp_path):
    deck = ("failed measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 2n\n"
            ".meas tran late when v(b)=5 rise=1\n.end\n")
    with pytest.raises(wake.WakeError, match="reported an error"):
        wake.simulate(tmp_path, "late", deck)


# ----------------------------------------------------------------------------
# Figures over the dies
# ----------------------------------------------------------------------------

def test_bitline_min_is_the_lowest_die_in_either_order():
    first, second = die(np.zeros(256), low=-0.012), die(np.zeros(256), low=-0.0375)
    assert wake.bitline_min_mv([first, second]) == pytest.approx(-37.5)
    assert wake.bitline_min_mv([second, first]) == pytest.approx(-37.5)
    assert wake.bitline_min_mv([die(np.zeros(256), low=0.004), first]) == pytest.approx(-12.0)
    with pytest.raises(wake.WakeError):
        wake.bitline_min_mv([])


def test_slowest_ramp_in_either_order():
    first, second = die(np.zeros(256), ramp=9.0), die(np.zeros(256), ramp=11.5)
    assert wake.slowest_ramp_ns([first, second]) == pytest.approx(11.5)
    assert wake.slowest_ramp_ns([second, first]) == pytest.approx(11.5)


def test_least_split_and_unsettled_cells_over_dies():
    first = die(np.ones(256))
    second = die(np.ones(256))
    second.split[3, 4] = 0.2
    first.split[0, 0] = -0.5
    assert wake.least_split([first, second]) == pytest.approx(0.2)
    assert wake.least_split([second, first]) == pytest.approx(0.2)
    assert wake.unsettled([first, second]) == 2


def test_flip_fraction_of_known_dies():
    zeros, ones = np.zeros(256), np.ones(256)
    quarter = np.zeros(256)
    quarter[:64] = 1
    nominal = [die(zeros), die(ones), die(zeros), die(ones)]
    corner = [die(quarter), die(ones), die(zeros), die(ones)]
    assert wake.flip_fraction(nominal, corner) == pytest.approx(64 / 1024)
    assert wake.flip_fraction(corner, nominal) == pytest.approx(64 / 1024)
    assert wake.flip_fraction(nominal, nominal) == 0
    with pytest.raises(wake.WakeError):
        wake.flip_fraction(nominal, corner[:3])


def test_dies_combine_in_order_into_the_signature_file(tmp_path, capsys):
    zeros, ones = np.zeros(256), np.ones(256)
    dies = [die(zeros, low=-0.002), die(ones, low=-0.021), die(zeros), die(ones)]
    wake.report(dies, tmp_path / "signature.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ones_fraction"]) == pytest.approx(0.5)
    assert float(printed["mean_hd"]) == pytest.approx(4 / 6)
    assert float(printed["bitline_min_mv"]) == pytest.approx(-21.0)
    assert int(printed["unsettled_cells"]) == 0
    written = signature.read(tmp_path / "signature.txt")
    assert [int(bits.sum()) for bits in written] == [0, 256, 0, 256]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["signature", "flips"])
def test_a_bench_outside_signoff_fails(bench, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_a_bench_without_samples_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "signature.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "needs samples" in done.stderr
    assert not list(tmp_path.glob("*.sp"))
