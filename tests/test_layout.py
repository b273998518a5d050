# ============================================================================
# test_layout.py   Schematic sizes and ports read by the layout script
# ============================================================================

import sys
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import keel_layout  # noqa: E402

BITCELL = """\
* title
.subckt keel_bitcell wl bl blb vdda vss
xpu_q   q  qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
xpd_q   q  qb vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.2 as=0.2 pd=2 ps=2
.ends keel_bitcell
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    monkeypatch.setattr(keel_layout, "ROOT", str(tmp_path))
    return tmp_path


def test_sizes_and_nets(project):
    (project / "spice" / "keel_bitcell.spice").write_text(BITCELL)
    sizes = keel_layout.Sizes("keel_bitcell")
    assert sizes.expect("xpd_q", "nfet", ["q", "qb", "vss", "vss"]) == (1.0, 0.2)
    assert sizes.expect("xpu_q", "pfet") == (0.42, 0.15)


def test_wrong_nets_or_kind_fail(project):
    (project / "spice" / "keel_bitcell.spice").write_text(BITCELL)
    sizes = keel_layout.Sizes("keel_bitcell")
    with pytest.raises(SystemExit, match="xpd_q"):
        sizes.expect("xpd_q", "nfet", ["qb", "q", "vss", "vss"])
    with pytest.raises(SystemExit, match="xpu_q"):
        sizes.expect("xpu_q", "nfet")
    with pytest.raises(SystemExit, match="no device"):
        sizes.expect("xpg_q", "nfet")


def test_undrawn_device_fails(project):
    (project / "spice" / "keel_bitcell.spice").write_text(BITCELL)
    sizes = keel_layout.Sizes("keel_bitcell")
    sizes.expect("xpd_q", "nfet")
    with pytest.raises(SystemExit, match="xpu_q"):
        sizes.check_all_drawn()


def test_empty_or_missing_schematic_fails(project):
    (project / "spice" / "keel_bitcell.spice").write_text("* title\n.subckt keel_bitcell wl\n.ends\n")
    with pytest.raises(SystemExit, match="no devices"):
        keel_layout.Sizes("keel_bitcell")
    with pytest.raises(FileNotFoundError):
        keel_layout.Sizes("keel_sense")


def test_ports_with_continuation(project):
    (project / "spice" / "keel_column.spice").write_text(
        "* title\n.subckt keel_column wl0 wl1\n+ pre_n bl\nx1 a b c\n.ends\n")
    assert keel_layout.read_ports("keel_column") == ["wl0", "wl1", "pre_n", "bl"]
    with pytest.raises(SystemExit, match="no subcircuit"):
        (project / "spice" / "keel_rwslice.spice").write_text("* title\n")
        keel_layout.read_ports("keel_rwslice")


def test_shipped_blocks_draw_with_matching_ports():
    layout = keel_layout.new_layout()
    bitcell = keel_layout.Bitcell(layout)
    column = keel_layout.Column(layout, bitcell)
    rwslice = keel_layout.Slice(layout, column.width)
    assert rwslice.width == pytest.approx(4 * column.width)


# ----------------------------------------------------------------------------
# Local wordlines
# ----------------------------------------------------------------------------

import keel_wltile  # noqa: E402
import klayout.db as db  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    layout = keel_layout.new_layout()
    bitcell = keel_layout.Bitcell(layout)
    column = keel_layout.Column(layout, bitcell)
    return layout, bitcell, column


def test_wordline_stops_short_of_the_cell_sides(drawn):
    layout, bitcell, _ = drawn
    met1 = layout.layer(*keel_layout.LAYERS["met1"])
    edge = keel_layout.dbu(bitcell.half - keel_layout.MET1_SPACE)
    band = db.Box(-edge, keel_layout.dbu(bitcell.y_wl - 0.13), edge, keel_layout.dbu(bitcell.y_wl + 0.13))
    wordline = [shape.bbox() for shape in bitcell.cell.shapes(met1).each() if shape.bbox().overlaps(band)]
    assert wordline
    assert all(-edge <= box.left and box.right <= edge for box in wordline)


def test_every_track_lands_on_its_own_leg(drawn):
    layout, _, column = drawn
    tile = keel_wltile.draw_tile(layout, column)
    assert keel_wltile.check_straps(layout, tile, column) == keel_layout.ROWS * keel_wltile.LEGS
    layout.delete_cell(tile.cell_index())


def test_wordline_bridged_to_the_neighbour_fails(drawn):
    layout, bitcell, column = drawn
    tile = keel_wltile.draw_tile(layout, column)
    d = keel_layout.dbu
    y = bitcell.y_wl
    tile.shapes(layout.layer(*keel_layout.LAYERS["met1"])).insert(
        db.Box(d(bitcell.wl_end - 0.2), d(y - 0.1), d(column.width - bitcell.wl_end + 0.2), d(y + 0.1)))
    with pytest.raises(SystemExit, match="wl0_0"):
        keel_wltile.check_straps(layout, tile, column)
    layout.delete_cell(tile.cell_index())


def test_via_on_the_wrong_leg_fails(drawn):
    layout, bitcell, column = drawn
    tile = keel_wltile.draw_tile(layout, column)
    d = keel_layout.dbu
    y = keel_wltile.strap_y(bitcell, 3, 2)
    x = 1 * column.width
    tile.shapes(layout.layer(*keel_wltile.VIA2)).insert(db.Box(d(x - 0.1), d(y - 0.1), d(x + 0.1), d(y + 0.1)))
    with pytest.raises(SystemExit, match="shorted|wl3_2"):
        keel_wltile.check_straps(layout, tile, column)
    layout.delete_cell(tile.cell_index())

def test_via_pads_join_only_below_spacing():
    pads = keel_layout.merged([2.0, 0.0, 0.4], 0.16)
    assert pads == [[-0.16, pytest.approx(0.56)], [pytest.approx(1.84), pytest.approx(2.16)]]
    apart = keel_layout.merged([0.0, 0.5], 0.16)
    assert len(apart) == 2
