# ============================================================================
# test_routed.py         Tests of the routed netlist SPICE writer
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from keel import gatenetlist, routed  # noqa: E402

NETLIST = CASES / "routed_tiny.v"
PARASITICS = CASES / "routed_tiny.spef"
PORTS = CASES / "routed_tiny_ports.spice"


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def results_folder(tmp_path, spef=PARASITICS):
    folder = tmp_path / "results"
    folder.mkdir()
    shutil.copy(NETLIST, folder / routed.NETLIST)
    shutil.copy(spef, folder / routed.PARASITICS)
    return folder


def run(*args):
    return subprocess.run([sys.executable, "-m", "keel.routed", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Pin order and nodes
# ----------------------------------------------------------------------------

def test_ports_follow_reference():
    design = routed.read_verilog(NETLIST, routed.default_liberty())
    kit_pins = gatenetlist.read_kit_pins(gatenetlist.default_kit_spice())
    _, _, ports, _, _ = gatenetlist.gate_netlist(design, kit_pins)
    assert [node for node, _ in ports] == ["y", "a", "clk", "d0", "d1", "q0", "q1"]

    lines = body(routed.convert(NETLIST, PARASITICS, PORTS))
    assert lines[0] == ".subckt tiny_routed clk a d0 d1 y q0 q1 vdd vss"
    assert lines[-1] == ".ends tiny_routed"


def test_instances():
    lines = body(routed.convert(NETLIST, PARASITICS, PORTS))
    assert [line for line in lines if line.startswith("x")] == [
        "xFILLER_0_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3",
        "x_1_ a d0 vss vss vdd vdd stage_next_0 sky130_fd_sc_hd__nand2_1",
        "x_2_ clknet_0_clk stage_next_0 vss vss vdd vdd stage_state sky130_fd_sc_hd__dfxtp_1",
        "x_3_ clknet_0_clk stage_next_1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1",
        "x_4_ d1 vss vss vdd vdd stage_next_1 sky130_fd_sc_hd__inv_1",
        "xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_1",
        "xclkload0 clknet_0_clk vss vss vdd vdd xclkload0_Y_nc sky130_fd_sc_hd__clkinv_1",
        "xoutput1 stage_state vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2",
        "xoutput2 stage_state vss vss vdd vdd y sky130_fd_sc_hd__inv_1",
    ]


def test_open_output_gets_own_node():
    lines = body(routed.convert(NETLIST, PARASITICS, PORTS))
    load = [line for line in lines if line.startswith("xclkload0 ")]
    assert load == ["xclkload0 clknet_0_clk vss vss vdd vdd xclkload0_Y_nc sky130_fd_sc_hd__clkinv_1"]
    assert sum(line.split().count("xclkload0_Y_nc") for line in lines) == 1


def test_device_free_cells_left_out():
    text = routed.convert(NETLIST, PARASITICS, PORTS)
    assert "* 9 cells" in text.splitlines()
    assert "* 2 device-free cells left out" in text.splitlines()
    assert "fill_1 " not in "\n".join(body(text))
    assert "tapvpwrvgnd_1 " not in "\n".join(body(text))


def test_kit_device_count():
    kit = gatenetlist.read_kit(gatenetlist.default_kit_spice())
    empty = gatenetlist.device_free(kit)
    assert {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"} <= empty
    assert "sky130_fd_sc_hd__decap_3" not in empty
    assert "sky130_fd_sc_hd__inv_1" not in empty


# ----------------------------------------------------------------------------
# Wire capacitance
# ----------------------------------------------------------------------------

CAPACITORS = [
    "cwire_a a vss 1.1e-15",
    "cwire_clk clk vss 1.6e-15",
    "cwire_clknet_0_clk clknet_0_clk vss 3.5e-15",
    "cwire_d0 d0 vss 9e-16",
    "cwire_d1 d1 vss 4e-16",
    "cwire_q0 q0 vss 1.3e-15",
    "cwire_q1 q1 vss 7e-16",
    "cwire_stage_next_0 stage_next_0 vss 1.2e-15",
    "cwire_stage_next_1 stage_next_1 vss 6e-16",
    "cwire_stage_state stage_state vss 2.1e-15",
    "cwire_y y vss 1e-15",
]


@pytest.mark.parametrize("spef", ["routed_tiny.spef", "routed_tiny_ff.spef"])
def test_wire_capacitors(spef):
    text = routed.convert(NETLIST, CASES / spef, PORTS)
    assert [line for line in body(text) if line.startswith("c")] == CAPACITORS
    assert "* 11 wire capacitors, 0.0144 pF in total" in text.splitlines()
    assert "* 0 nets without a *D_NET" in text.splitlines()


def test_spef_names():
    design, bus, nets = routed.read_spef(PARASITICS)
    assert design == "tiny_routed"
    assert bus == ("[", "]")
    assert [name for name, _, _ in nets][:6] == [
        "stage\\.state[0]", "clknet_0_clk", "stage\\.next[0]", "d[0]", "stage\\.next[1]", "d[1]"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line(tmp_path):
    output = tmp_path / "routed" / "tiny.spice"
    result = run(results_folder(tmp_path), "--ports", PORTS, "-o", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("*") and "generated by keel/routed.py" in lines[0]
    assert any("Do not edit." in line for line in lines if line.startswith("*"))
    assert not output.with_name("tiny.spice.tmp").exists()


@pytest.mark.parametrize("spef, message", [
    ("routed_garbled_total.spef", "6_final.spef:74: a *D_NET line must be"),
    ("routed_garbled_cap.spef", "6_final.spef:158: a *CAP entry must be"),
    ("routed_no_unit.spef", "*D_NET before any *C_UNIT"),
    ("routed_truncated.spef", "ends inside the *D_NET of net y"),
    ("routed_foreign_net.spef", "net spare_net is not in the routed netlist"),
])
def test_bad_spef_fails(spef, message, tmp_path):
    output = tmp_path / "out.spice"
    result = run(results_folder(tmp_path, CASES / spef), "--ports", PORTS, "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_spef_fails(tmp_path):
    folder = results_folder(tmp_path)
    (folder / routed.PARASITICS).unlink()
    output = tmp_path / "out.spice"
    result = run(folder, "--ports", PORTS, "-o", output)
    assert result.returncode != 0
    assert "cannot read SPEF" in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    folder = results_folder(tmp_path)
    (folder / routed.NETLIST).unlink()
    output = tmp_path / "out.spice"
    result = run(folder, "--ports", PORTS, "-o", output)
    assert result.returncode != 0
    assert "cannot read routed netlist" in result.stderr
    assert not output.exists()


def test_port_set_mismatch_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(results_folder(tmp_path), "--ports", CASES / "routed_tiny_ports_aclk.spice",
                 "-o", output)
    assert result.returncode != 0
    assert "port sets" in result.stderr and "only in the reference: aclk" in result.stderr
    assert not output.exists()


def test_port_order_needs_supplies_last():
    with pytest.raises(gatenetlist.NetlistError, match="must end with vdd vss"):
        routed.order_ports([("a", "input"), ("y", "output")], ["a", "vdd", "vss", "y"], "ref")
