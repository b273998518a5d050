# ============================================================================
# test_symmetry.py   Cell q and qb capacitance from an extracted netlist
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from keel import symmetry

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def text(name):
    return (CASES / name).read_text()


def run(*arguments, netlist=None):
    environment = {key: word for key, word in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "keel.symmetry", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_node_capacitance_of_known_cells():
    cells = symmetry.cell_capacitances(text("symmetry_two_cells.spice"), rows=2)
    assert [q for q, _ in cells] == pytest.approx([1.0e-15, 0.8e-15], rel=1e-9)
    assert [qb for _, qb in cells] == pytest.approx([1.0e-15, 0.9e-15], rel=1e-9)


def test_mismatch_of_known_cells():
    cells = symmetry.cell_capacitances(text("symmetry_two_cells.spice"), rows=2)
    assert symmetry.mismatch_pct(cells) == pytest.approx(0.1 / 0.85 * 100, rel=1e-9)


def test_mismatch_is_relative_to_the_mean():
    assert symmetry.mismatch_pct([(1.0e-15, 1.2e-15)]) == pytest.approx(0.2 / 1.1 * 100, rel=1e-9)
    assert symmetry.mismatch_pct([(2.0e-15, 2.4e-15)]) == pytest.approx(0.2 / 1.1 * 100, rel=1e-9)


def test_worst_cell_in_either_order_and_sign():
    even, lopsided = (1.0e-15, 1.01e-15), (1.0e-15, 1.2e-15)
    worst = 0.2 / 1.1 * 100
    assert symmetry.mismatch_pct([even, lopsided]) == pytest.approx(worst, rel=1e-9)
    assert symmetry.mismatch_pct([lopsided, even]) == pytest.approx(worst, rel=1e-9)
    assert symmetry.mismatch_pct([even, lopsided[::-1]]) == pytest.approx(worst, rel=1e-9)


def test_scale_letters():
    assert symmetry.value("2.5f", "c") == pytest.approx(2.5e-15)
    assert symmetry.value("2.5fF", "c") == pytest.approx(2.5e-15)
    assert symmetry.value("300a", "c") == pytest.approx(3e-16)
    assert symmetry.value("1.2e-16", "c") == pytest.approx(1.2e-16)
    assert symmetry.value("0.001p", "c") == pytest.approx(1e-15)


def column(lopsided_row, qb_ff):
    """A 16-cell column, every node at 1 fF except qb of one cell."""
    lines = [".subckt keel_column bl blb vdda vss"]
    for row in range(16):
        lines.append(f"Cq{row} xbit{row}_q vss 1f")
        lines.append(f"Cqb{row} xbit{row}_qb vss {qb_ff if row == lopsided_row else 1}f")
    return "\n".join(lines + [".ends keel_column", ""])


def test_main_prints_the_figures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(column(9, 1.05))
    result = run(netlist=netlist)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 33
    assert float(figures["cqb9_ff"]) == pytest.approx(1.05)
    assert float(figures["cq9_ff"]) == pytest.approx(1.0)
    assert float(figures["qqb_mismatch_pct"]) == pytest.approx(0.05 / 1.025 * 100, abs=1e-4)


def test_main_needs_all_sixteen_cells():
    result = run(str(CASES / "symmetry_two_cells.spice"))
    assert result.returncode != 0
    assert "no capacitor on xbit2_q" in result.stderr
    assert "qqb_mismatch_pct" not in result.stdout


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(symmetry.SymmetryError, match="no capacitor on xbit2_q"):
        symmetry.cell_capacitances(text("symmetry_two_cells.spice"), rows=3)


def test_garbled_value_fails():
    with pytest.raises(symmetry.SymmetryError, match="not a capacitance"):
        symmetry.cell_capacitances(text("symmetry_garbled.spice"), rows=1)


def test_netlist_without_the_column_fails():
    with pytest.raises(symmetry.SymmetryError, match="no subcircuit keel_column"):
        symmetry.cell_capacitances(text("symmetry_no_column.spice"), rows=1)


def test_column_without_ends_fails():
    body = text("symmetry_two_cells.spice").split(".ends keel_column")[0]
    with pytest.raises(symmetry.SymmetryError, match="no .ends"):
        symmetry.cell_capacitances(body, rows=2)


def test_empty_or_dead_cells_fail():
    with pytest.raises(symmetry.SymmetryError):
        symmetry.mismatch_pct([])
    with pytest.raises(symmetry.SymmetryError):
        symmetry.mismatch_pct([(1.0e-15, 0.0)])


def test_main_without_a_netlist_fails():
    assert run().returncode != 0
    missing = run(netlist=CASES / "no_such_netlist.spice")
    assert missing.returncode != 0
    assert "no netlist" in missing.stderr
    assert "qqb_mismatch_pct" not in missing.stdout
