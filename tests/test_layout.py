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


def test_via_pads_join_only_below_spacing():
    pads = keel_layout.merged([2.0, 0.0, 0.4], 0.16)
    assert pads == [[-0.16, pytest.approx(0.56)], [pytest.approx(1.84), pytest.approx(2.16)]]
    apart = keel_layout.merged([0.0, 0.5], 0.16)
    assert len(apart) == 2
