# ============================================================================
# test_macro.py   Macro bench error count, wake time and supply current
# ============================================================================

import numpy as np
import pytest

from keel import macro, signature

VDD = 1.8


def woken_cells(seed=3):
    return np.random.default_rng(seed).integers(0, 2, (signature.ROWS, signature.COLUMNS))


def snapshot(found, name, cells, split=1.0):
    found[f"vdda_{name}"] = VDD
    for row in range(signature.ROWS):
        for column in range(signature.COLUMNS):
            high = VDD * (0.5 + split / 2)
            low = VDD * (0.5 - split / 2)
            q, qb = (high, low) if cells[row][column] else (low, high)
            found[f"q_{name}_{row}_{column}"] = q
            found[f"qb_{name}_{row}_{column}"] = qb


def passing_run(wakes=(41e-9, 49e-9), supply=-1.0e-4):
    """Measures of a macro run in which every read returns what the cells hold."""
    cells = woken_cells()
    expected = [list(row) for row in cells]
    found = {}
    snapshot(found, "ready", cells)
    for number, access in enumerate(macro.accesses()):
        if access.write:
            for bit in range(4):
                found[f"hi_{number}_{bit}"] = VDD
                found[f"lo_{number}_{bit}"] = VDD - 0.05
                row, column = signature.cell_of(access.address, bit)
                expected[row][column] = (access.data >> bit) & 1
            continue
        word = macro.word_of(expected, access.address)
        for bit in range(4):
            found[f"rd_{number}_{bit}"] = VDD if (word >> bit) & 1 else 0.0
    snapshot(found, "pattern", expected)
    snapshot(found, "rewake", woken_cells(5))
    found["wake1_s"], found["wake2_s"] = wakes
    found["supply_a"] = supply
    return found


def first_read(pattern):
    """Number of the first read access in or out of the pattern."""
    for number, access in enumerate(macro.accesses()):
        if not access.write and (access.edge >= macro.FIRST_PATTERN_EDGE) == pattern:
            return number
    raise AssertionError("no such read")


def test_clean_run_has_no_errors_and_known_figures():
    figures, _ = macro.judge(passing_run(), VDD)
    assert figures["errors"] == 0
    assert figures["wake_ns"] == pytest.approx(49.0)
    assert figures["supply_ua"] == pytest.approx(100.0)


def test_wake_time_is_the_worse_wake_in_either_order():
    early_first, _ = macro.judge(passing_run(wakes=(41e-9, 49e-9)), VDD)
    late_first, _ = macro.judge(passing_run(wakes=(49e-9, 41e-9)), VDD)
    assert early_first["wake_ns"] == pytest.approx(49.0)
    assert late_first["wake_ns"] == pytest.approx(49.0)


def test_supply_current_keeps_its_sign_and_scale():
    figures, _ = macro.judge(passing_run(supply=-2.4e-4), VDD)
    assert figures["supply_ua"] == pytest.approx(240.0)


def test_a_misread_signature_word_is_one_error():
    found = passing_run()
    number = first_read(pattern=False)
    found[f"rd_{number}_0"] = VDD - found[f"rd_{number}_0"]
    figures, _ = macro.judge(found, VDD)
    assert figures["signature_errors"] == 1
    assert figures["errors"] == 1


def test_a_misread_pattern_word_is_one_error():
    found = passing_run()
    number = first_read(pattern=True)
    found[f"rd_{number}_3"] = VDD - found[f"rd_{number}_3"]
    figures, _ = macro.judge(found, VDD)
    assert figures["pattern_errors"] == 1


def test_dout_moving_during_a_write_is_an_error():
    found = passing_run()
    number = next(number for number, access in enumerate(macro.accesses()) if access.write)
    found[f"lo_{number}_2"] = 0.0
    figures, _ = macro.judge(found, VDD)
    assert figures["hold_errors"] == 1


def test_a_cell_that_changed_unwritten_is_an_error():
    found = passing_run()
    q, qb = found["q_pattern_15_15"], found["qb_pattern_15_15"]
    found["q_pattern_15_15"], found["qb_pattern_15_15"] = qb, q
    figures, _ = macro.judge(found, VDD)
    assert figures["cell_errors"] == 1


def test_an_unsettled_wake_withholds_the_wake_time():
    found = passing_run()
    snapshot(found, "rewake", woken_cells(5), split=0.5)
    figures, _ = macro.judge(found, VDD)
    assert figures["unsettled_wakes"] == 1
    assert "wake_ns" not in figures


def test_a_missing_measure_fails():
    found = passing_run()
    del found["wake2_s"]
    with pytest.raises(macro.MacroError):
        macro.judge(found, VDD)


def test_a_garbled_measure_fails():
    text = "\n".join(f"{name} = {value:g}" for name, value in passing_run().items())
    text = text.replace("supply_a = -0.0001", "supply_a = failed")
    with pytest.raises(macro.MacroError):
        macro.judge(macro.values(text), VDD)
