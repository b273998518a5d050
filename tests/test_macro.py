# ============================================================================
# test_macro.py   Macro bench error count, wake time and supply current
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from keel import macro, signature

VDD = 1.8
CASES = Path(__file__).parent / "cases"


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


# write window of every write, in ns after its clock edge
WORDLINE_ON, SELECT_OFF, WORDLINE_OFF, FLIP = 1.0, 2.0, 2.3, 1.2

# wake pin after its input step, in ns
WAKE_DELAY = 0.12


def wake_edges(found, wakes):
    """Wake and ready rises of two wakes that take `wakes` seconds."""
    for number, (step, taken) in enumerate(zip((macro.input_time(macro.WAKE_EDGE + 1),
                                                macro.input_time(macro.DROP_EDGE + 2)), wakes), 1):
        found[f"wake_rise{number}"] = (step + WAKE_DELAY) * 1e-9
        found[f"ready_rise{number}"] = found[f"wake_rise{number}"] + taken


def passing_run(wakes=(41e-9, 49e-9), supply=-1.0e-4):
    """Measures of a macro run in which every read returns what the cells hold."""
    cells = woken_cells()
    expected = [list(row) for row in cells]
    found = {}
    snapshot(found, "ready", cells)
    for number, access in enumerate(macro.accesses()):
        if access.write:
            start = macro.edge(access.edge)
            found[f"wlon_{number}"] = (start + WORDLINE_ON) * 1e-9
            found[f"seloff_{number}"] = (start + SELECT_OFF) * 1e-9
            found[f"wloff_{number}"] = (start + WORDLINE_OFF) * 1e-9
            for bit in range(4):
                found[f"hi_{number}_{bit}"] = VDD
                found[f"lo_{number}_{bit}"] = VDD - 0.05
                row, column = signature.cell_of(access.address, bit)
                written = (access.data >> bit) & 1
                if expected[row][column] != written:
                    found[f"flip_{number}_{bit}"] = (start + FLIP) * 1e-9
                expected[row][column] = written
            continue
        word = macro.word_of(expected, access.address)
        for bit in range(4):
            found[f"rd_{number}_{bit}"] = VDD if (word >> bit) & 1 else 0.0
    snapshot(found, "pattern", expected)
    snapshot(found, "rewake", woken_cells(5))
    wake_edges(found, wakes)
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
    del found["supply_a"]
    with pytest.raises(macro.MacroError):
        macro.judge(found, VDD)


def test_a_garbled_measure_fails():
    text = "\n".join(f"{name} = {value:g}" for name, value in passing_run().items())
    text = text.replace("supply_a = -0.0001", "supply_a = failed")
    with pytest.raises(macro.MacroError):
        macro.judge(macro.values(text), VDD)


# ----------------------------------------------------------------------------
# Wake time
# ----------------------------------------------------------------------------

def simulated(tmp_path, case):
    """Measures of a wake and ready case run in ngspice with the bench's wake measures."""
    deck = tmp_path / case
    deck.write_text((CASES / case).read_text() + "\n".join([*macro.wake_measures(), ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return macro.values(done.stdout + done.stderr)


def test_wake_time_is_known_from_the_edges():
    found = passing_run()
    found.update({"wake_rise1": 17.12e-9, "ready_rise1": 55.84e-9,
                  "wake_rise2": 1047.12e-9, "ready_rise2": 1095.84e-9})
    figures, _ = macro.judge(found, VDD)
    assert figures["wake_ns"] == pytest.approx(48.72)


def test_wake_windows_open_where_the_pattern_raises_wake():
    steps = macro.levels()["wake"]
    raised = [time for time, level in steps if level == 1]
    dropped = [time for time, level in steps[1:] if level == 0]
    windows = macro.wake_windows()
    assert list(windows) == ["wake_rise1", "ready_rise1", "wake_rise2", "ready_rise2"]
    assert windows["wake_rise1"] == (raised[0], macro.edge(macro.WAKE_EDGE + 1)) == (17.0, 25.0)
    assert windows["ready_rise1"] == (raised[0], dropped[0]) == (17.0, 1037.0)
    assert windows["wake_rise2"] == (raised[1], raised[1] + 8.0) == (1047.0, 1055.0)
    assert windows["ready_rise2"] == (1047.0, None)


def test_wake_measures_take_one_rise_in_each_window():
    lines = macro.measures()
    assert ".meas tran ready_rise1 when v(ready)='vdd/2' rise=1 from=17.0n to=1037.0n" in lines
    assert ".meas tran ready_rise2 when v(ready)='vdd/2' rise=1 from=1047.0n" in lines
    assert not any("trig" in line or "rise=2" in line for line in lines)


def test_a_ready_up_at_power_up_is_not_taken(tmp_path):
    found = simulated(tmp_path, "macro_wake_early_ready.sp")
    assert found["ready_rise1"] == pytest.approx(55.84e-9, abs=1e-12)
    assert [time * 1e9 for time in macro.wake_times(found)] == pytest.approx([38.72, 48.72], abs=1e-3)


def test_a_ready_high_through_the_wake_fails(tmp_path):
    found = simulated(tmp_path, "macro_wake_ready_stuck.sp")
    assert "ready_rise1" not in found
    assert found["ready_rise2"] == pytest.approx(1095.84e-9, abs=1e-12)
    with pytest.raises(macro.MacroError, match="ready_rise1"):
        macro.wake_times(found)


def test_a_ready_rise_before_its_wake_fails():
    found = passing_run()
    found.update({"wake_rise1": 17.12e-9, "ready_rise1": 3e-12,
                  "wake_rise2": 1047.12e-9, "ready_rise2": 55.84e-9})
    with pytest.raises(macro.MacroError, match="ready_rise1"):
        macro.judge(found, VDD)


@pytest.mark.parametrize("name", ["wake_rise1", "ready_rise1", "wake_rise2", "ready_rise2"])
def test_a_missing_wake_or_ready_fails(name):
    found = passing_run()
    del found[name]
    with pytest.raises(macro.MacroError, match=name):
        macro.judge(found, VDD)


def test_a_failed_ready_measure_fails():
    text = "\n".join(f"{name} = {value:g}" for name, value in passing_run().items() if name != "ready_rise2")
    text += "\nready_rise2 = failed"
    with pytest.raises(macro.MacroError, match="ready_rise2"):
        macro.judge(macro.values(text), VDD)


@pytest.mark.parametrize("name, reference, shift, words", [
    ("ready_rise2", "wake_rise2", -1e-9, "ready_rise2 at 1.04612e-06 s does not follow wake_rise2"),
    ("ready_rise1", "wake_rise1", 0.0, "ready_rise1"),
    ("ready_rise1", "wake_rise2", 1e-9, "wake_rise2 at 1.04712e-06 s does not follow ready_rise1"),
    ("wake_rise1", None, -1e-9, "wake_rise1 at -1e-09 s does not follow the start of the run"),
])
def test_an_edge_out_of_order_fails(name, reference, shift, words):
    found = passing_run()
    found[name] = (found[reference] if reference else 0.0) + shift
    with pytest.raises(macro.MacroError, match=words):
        macro.judge(found, VDD)


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

def flips(found):
    """(write number, bit) of every cell that the pattern flips."""
    return sorted((int(name.split("_")[1]), int(name.split("_")[2])) for name in found if name.startswith("flip_"))


def test_write_margin_is_the_window_left_after_the_flip():
    figures, _ = macro.judge(passing_run(), VDD)
    assert figures["write_flips"] == len(flips(passing_run())) > 0
    assert figures["write_margin_pct"] == pytest.approx(80.0)


def test_a_flip_twice_as_late_shows():
    found = passing_run()
    number, bit = flips(found)[0]
    found[f"flip_{number}_{bit}"] += 0.2e-9
    figures, _ = macro.judge(found, VDD)
    assert figures["write_margin_pct"] == pytest.approx(60.0)


def test_the_window_ends_at_the_earlier_of_select_and_wordline():
    found = passing_run()
    number, bit = flips(found)[0]
    found[f"seloff_{number}"], found[f"wloff_{number}"] = found[f"wloff_{number}"], found[f"seloff_{number}"]
    figures, _ = macro.judge(found, VDD)
    assert figures["write_margin_pct"] == pytest.approx(80.0)
    found[f"wloff_{number}"] = found[f"wlon_{number}"] + 0.5e-9
    figures, _ = macro.judge(found, VDD)
    assert figures["write_margin_pct"] == pytest.approx(100 * 0.3 / 0.5)


def test_write_margin_is_the_worst_cell_in_either_order():
    for late in (0, -1):
        found = passing_run()
        number, bit = flips(found)[late]
        found[f"flip_{number}_{bit}"] += 0.5e-9
        figures, _ = macro.judge(found, VDD)
        assert figures["write_margin_pct"] == pytest.approx(30.0)


def test_a_flip_after_the_window_is_a_negative_margin():
    found = passing_run()
    number, bit = flips(found)[-1]
    found[f"flip_{number}_{bit}"] += 1.2e-9
    figures, _ = macro.judge(found, VDD)
    assert figures["write_margin_pct"] == pytest.approx(-40.0)


def test_a_missing_flip_of_a_written_cell_fails():
    found = passing_run()
    number, bit = flips(found)[0]
    del found[f"flip_{number}_{bit}"]
    with pytest.raises(macro.MacroError):
        macro.judge(found, VDD)


def test_a_flip_before_the_wordline_fails():
    found = passing_run()
    number, bit = flips(found)[0]
    found[f"flip_{number}_{bit}"] = found[f"wlon_{number}"] - 0.1e-9
    with pytest.raises(macro.MacroError):
        macro.judge(found, VDD)


def test_a_window_closing_before_it_opens_fails():
    found = passing_run()
    number, _ = flips(found)[0]
    found[f"wlon_{number}"], found[f"seloff_{number}"] = found[f"seloff_{number}"], found[f"wlon_{number}"]
    with pytest.raises(macro.MacroError):
        macro.judge(found, VDD)


def test_a_failed_flip_measure_of_a_held_cell_is_read_as_absent():
    found = passing_run()
    text = "\n".join(f"{name} = {value:g}" for name, value in found.items())
    held = next((number, bit) for number, access in enumerate(macro.accesses()) if access.write
                for bit in range(4) if f"flip_{number}_{bit}" not in found)
    text += f"\nflip_{held[0]}_{held[1]} = failed"
    figures, _ = macro.judge(macro.values(text), VDD)
    assert figures["write_margin_pct"] == pytest.approx(80.0, abs=1e-3)


def test_write_window_measures_name_the_written_row_and_select():
    number, access = next((number, access) for number, access in enumerate(macro.accesses())
                          if access.write and access.address % 4 == 2)
    lines = macro.write_window_measures(number, access)
    row = access.address // 4
    start = macro.edge(access.edge)
    assert f".meas tran wlon_{number} when v(xmacro.wl{row}_2)='vdd/2' rise=1 from={start}n to={start + 10.0}n" in lines
    assert any(line.startswith(f".meas tran seloff_{number} when v(xmacro.sel2)='vdd/2' fall=1") for line in lines)
    flips_of = [line for line in lines if f"flip_{number}_" in line]
    assert len(flips_of) == 4
    assert f"v(xmacro.xarray.xcol{4 * 3 + 2}.xbit{row}_q)=v(xmacro.xarray.xcol{4 * 3 + 2}.xbit{row}_qb)" in flips_of[3]
