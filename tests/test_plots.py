# ============================================================================
# test_plots.py   Readers of the datasheet plots on known run files
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from keel import access, signature, wake

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TABLE = CASES / "wake_die_table.log"

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

SUPPLIES, TEMPERATURES = [1.62, 1.98], [-40, 105]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_the_die_netlist_prints_what_the_plot_reads():
    found = re.findall(r"(?m)^\.print tran (.*)$", (ROOT / "benches" / "die.spice").read_text())
    assert found == [" ".join(f"v({name})" for name in wake.printed())]


def test_the_read_bench_appends_the_plotted_read():
    found = re.search(r"(?m)^wrdata read\.txt (.*)$", (ROOT / "benches" / "read.sp").read_text()).group(1).split()
    assert found[:5] == ["v(clk)", *(f"v(dout{bit})" for bit in range(4))]
    assert found[5:] == [f"v({name})" for name in access.plotted_vectors()]


# ----------------------------------------------------------------------------
# Wake table
# ----------------------------------------------------------------------------

def test_the_printed_table_reads_across_pages_and_parts():
    time, waves = plots.print_table(TABLE, wake.printed())
    assert np.allclose(time, [0, 1e-8, 2e-8, 3e-8, 4e-8])
    assert np.allclose(waves["vdda"], [0, 0, 0.9, 1.8, 1.8])
    assert np.allclose(waves["xcol0.xbit0_qb"], [0, 0, 0.44, 0, 0])
    assert np.allclose(waves["xcol15.xbit0_q"], [0, 0, 0.43, 1.8, 1.8])
    assert np.allclose(waves["xcol15.xbit0_qb"], [0, 0, 0.46, 0, 0])


@pytest.mark.parametrize("old, new, words", [
    ("2\t2.0000000000e-08\t4.3", "2\t2.0000000000e-08\tx4.3", "not a number"),
    ("2\t2.0000000000e-08\t4.3", "2\t2.0000000000e-08\tnan\t4.3", "not a row"),
    ("2\t2.0000000000e-08\t4.3000000000e-01", "2\t2.0000000000e-08\tnan", "not a number"),
    ("3\t3.0000000000e-08\t1.8000000000e+00\t1.8000000000e+00\t0.0000000000e+00\t\n", "", "not a row"),
    ("4\t4.0000000000e-08\t1.8000000000e+00\t0.0000000000e+00\t\n", "", "4 rows, the run 5"),
    ("No. of Data Rows : 5", "No. of Data Rows : 6", "5 rows, the run 6"),
    ("No. of Data Rows : 5", "", "0 lines give the number"),
    ("v(xcol15.xbit0_ v(xcol15.xbit0_", "v(xcol14.xbit0_ v(xcol14.xbit0_", "are not v"),
    ("Index   time   ", "Page   time   ", "no printed table"),
])
def test_a_garbled_table_fails(tmp_path, old, new, words):
    text = TABLE.read_text()
    assert old in text
    with pytest.raises(plots.PlotError, match=words):
        plots.print_table(write(tmp_path / "wake_die0.log", text.replace(old, new)), wake.printed())


def test_a_missing_log_or_a_vector_too_many_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.print_table(tmp_path / "wake_die0.log", wake.printed())
    with pytest.raises(plots.PlotError, match="are not v"):
        plots.print_table(TABLE, wake.printed() + ["xcol1.xbit0_q"])


# ----------------------------------------------------------------------------
# Read waves and bit maps
# ----------------------------------------------------------------------------

def test_read_waves_need_the_plotted_vectors(tmp_path):
    names = ["time", "v(clk)", *(f"v(dout{bit})" for bit in range(4))]
    names += [f"v({name})" for name in access.plotted_vectors()]
    rows = [" ".join(f"{step * 1e-9 + column:e}" for column in range(len(names))) for step in range(3)]
    text = "\n".join([" ".join(names), *rows]) + "\n"
    waves = plots.read_waves(write(tmp_path / "read.txt", text))
    assert waves["xarray.blb3"][2] == pytest.approx(2e-9 + 8)
    with pytest.raises(plots.PlotError, match="xarray.bl3 not a number"):
        plots.read_waves(write(tmp_path / "read.txt", text.replace("7.000000e+00", "nan")))
    with pytest.raises(plots.PlotError, match="no wl15_3, xarray.bl3, xarray.blb3, sae"):
        plots.read_waves(CASES / "waves_good.txt")
    with pytest.raises(plots.PlotError, match="no waveform file"):
        plots.read_waves(tmp_path / "missing.txt")


def test_bit_maps_place_each_word_by_its_cells(tmp_path):
    dies = np.zeros((wake.DIES, signature.BITS), dtype=np.uint8)
    dies[1, 63 * 4 + 2] = 1
    dies[3, 5 * 4 + 0] = 1
    maps = plots.bit_maps(write(tmp_path / "signature.txt", "".join(signature.to_hex(bits) + "\n" for bits in dies)))
    assert maps.shape == (wake.DIES, 16, 16)
    assert maps[1, 15, 11] == 1 and maps[3, 1, 1] == 1
    assert int(maps.sum()) == 2


@pytest.mark.parametrize("name, words", [
    ("signature_two_dies.txt", "2 dies, a sample has 4"),
    ("signature_garbled.txt", "not hexadecimal|digits"),
    ("signature_truncated.txt", "truncated"),
    ("missing.txt", "no such signature file"),
])
def test_a_bad_signature_file_fails(name, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.bit_maps(CASES / name)


# ----------------------------------------------------------------------------
# Flip fractions
# ----------------------------------------------------------------------------

def flip_runs(folder, skip=None, temp_format="{:g}"):
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            for sample in (1, 2):
                if (vdd, temp, sample) == skip:
                    continue
                name = f"tt_025C_1v80_temp_{temp_format.format(temp)}_vdd_{vdd:g}_sample_{sample}"
                write(folder / name / "command.log",
                      f"flip_fraction = {vdd / 100 + sample / 1000:.6f}\nflipped_bits = 17\n"
                      f"model_flip_fraction = {temp / 10000:.6f}\nmodel_error = 0.01\n")
    return folder


@pytest.mark.parametrize("temp_format", ["{:g}", "{:.1f}"])
def test_flip_fractions_of_known_runs(tmp_path, temp_format):
    table = plots.flip_fractions(flip_runs(tmp_path, temp_format=temp_format), SUPPLIES, TEMPERATURES, 2)
    assert sorted(table) == [(1.62, -40), (1.62, 105), (1.98, -40), (1.98, 105)]
    assert np.allclose(table[1.98, -40], [(0.0208, -0.004), (0.0218, -0.004)])


def test_the_flip_conditions_come_from_the_limits():
    supplies, temperatures, samples, limit = plots.flip_conditions()
    assert (supplies, temperatures, samples) == (SUPPLIES, TEMPERATURES, 2)
    assert 0 < limit < 1


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run at 1.62 V, 105 C, sample 2"):
        plots.flip_fractions(flip_runs(tmp_path, skip=(1.62, 105, 2)), SUPPLIES, TEMPERATURES, 2)


@pytest.mark.parametrize("old, new, words", [
    ("model_flip_fraction = ", "model_fraction = ", "model_flip_fraction is given 0 times"),
    ("flip_fraction = 0.018200", "flip_fraction = nan%", "not a number"),
    ("flip_fraction = 0.018200", "flip_fraction = nan", "not a number"),
    ("flipped_bits", "flip_fraction = 0.1\nflipped_bits", "flip_fraction is given 2 times"),
])
def test_a_garbled_log_fails(tmp_path, old, new, words):
    folder = flip_runs(tmp_path)
    log = folder / "tt_025C_1v80_temp_-40_vdd_1.62_sample_2" / "command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(plots.PlotError, match=words):
        plots.flip_fractions(folder, SUPPLIES, TEMPERATURES, 2)


def test_an_unnamed_folder_or_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.flip_fractions(tmp_path / "flips", SUPPLIES, TEMPERATURES, 2)
    folder = flip_runs(tmp_path)
    (folder / "tt_025C_1v80_sample_1").mkdir()
    with pytest.raises(plots.PlotError, match="gives no temperature"):
        plots.flip_fractions(folder, SUPPLIES, TEMPERATURES, 2)
    (folder / "tt_025C_1v80_sample_1").rmdir()
    (folder / "tt_025C_1v80_temp_105_vdd_1.98_sample_1" / "command.log").unlink()
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.flip_fractions(folder, SUPPLIES, TEMPERATURES, 2)
