# ============================================================================
# test_flow.py   Figures of the routed logic from known flow reports
# ============================================================================

import shutil
from pathlib import Path

import pytest

from keel import flow

CASES = Path(__file__).parent / "cases"


def work_tree(root, setup=None, hold=None):
    """A flow work folder with the case reports, and slack reports of the given rows at each corner."""
    logs = root / "logs" / "sky130hd" / "keel_logic" / "base"
    reports = root / "reports" / "sky130hd" / "keel_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_cts.log", logs / "4_1_cts.log")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_final.sdc", reports / "keel_final.sdc")
    setup = setup or {"slow": 5.0, "fast": 7.0}
    hold = hold or {"slow": 0.8, "fast": 0.3}
    for check, slacks in (("setup", setup), ("hold", hold)):
        for corner, slack in slacks.items():
            (reports / f"keel_{check}_{corner}.rpt").write_text(
                f"Group Slack\n-----------\nasynchronous {slack + 1.0:.3f}\nclk {slack:.3f}\n")
    return root


# ----------------------------------------------------------------------------
# Routing and antennas
# ----------------------------------------------------------------------------

def test_route_count_is_the_last_iteration():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 2


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "flow_route_unfinished.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


def test_antenna_count_is_of_nets():
    assert flow.antenna_violations((CASES / "flow_report.log").read_text()) == 1
    with pytest.raises(flow.FlowError):
        flow.antenna_violations((CASES / "flow_route.log").read_text())


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slack_over_groups_in_both_orders():
    text = (CASES / "flow_slack.rpt").read_text()
    assert flow.worst_slack(text) == pytest.approx(-0.120)
    head, rows = text.splitlines()[:2], text.splitlines()[2:4]
    assert flow.worst_slack("\n".join(head + rows[::-1])) == pytest.approx(-0.120)


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Group Slack\n-----\n",
                                  (CASES / "flow_slack_garbled.rpt").read_text()])
def test_unreadable_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_of_written_constraints():
    assert flow.derate_pct((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_missing_net_derate_counts_as_none():
    assert flow.derate_pct((CASES / "flow_derate_cell_only.sdc").read_text()) == 0.0
    assert flow.derate_pct("current_design keel_logic\n") == 0.0


def test_smallest_derate_wins_and_checks_are_left_out():
    text = (CASES / "flow_derate_split.sdc").read_text()
    assert flow.derate_pct(text) == pytest.approx(2.0)
    global_only = "\n".join(line for line in text.splitlines() if "get_cells" not in line)
    assert flow.derate_pct(global_only) == pytest.approx(3.0)


@pytest.mark.parametrize("line", ["set_timing_derate -late", "set_timing_derate -late abc",
                                  "set_timing_derate 1.05", "set_timing_derate -late -sideways 1.05"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(line + "\n")


# ----------------------------------------------------------------------------
# Clock leaf of aclk
# ----------------------------------------------------------------------------

def test_aclk_leaf_after_the_move():
    assert flow.aclk_leaf((CASES / "flow_cts.log").read_text()) == "clknet_1_0__leaf_clk_regs"


def test_aclk_leaf_already_there():
    assert flow.aclk_leaf("leaf.tcl: _32_ already on clknet_1_1__leaf_clk_regs\n") == "clknet_1_1__leaf_clk_regs"


@pytest.mark.parametrize("text", ["", "[INFO CTS-0018]     Created 2 clock buffers.\n",
                                  "leaf.tcl: _32_/A moved from a to b\nleaf.tcl: _33_ already on b\n",
                                  "leaf.tcl: _32_/A moved from a\n"])
def test_missing_or_garbled_leaf_line_fails(text):
    with pytest.raises(flow.FlowError):
        flow.aclk_leaf(text)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    found = flow.figures(work_tree(tmp_path), "keel_logic", "sky130hd", ["slow", "fast"])
    assert found == {"violations": 3, "setup_slack_ns": pytest.approx(5.0),
                     "hold_slack_ns": pytest.approx(0.3), "derate_pct": pytest.approx(5.0)}


def test_worst_corner_in_both_orders(tmp_path):
    first = work_tree(tmp_path / "a", {"slow": 4.0, "fast": 6.0}, {"slow": 0.2, "fast": 0.9})
    second = work_tree(tmp_path / "b", {"slow": 6.0, "fast": 4.0}, {"slow": 0.9, "fast": 0.2})
    for root in (first, second):
        for corners in (["slow", "fast"], ["fast", "slow"]):
            found = flow.figures(root, "keel_logic", "sky130hd", corners)
            assert found["setup_slack_ns"] == pytest.approx(4.0)
            assert found["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("missing", ["logs/sky130hd/keel_logic/base/4_1_cts.log",
                                     "logs/sky130hd/keel_logic/base/5_2_route.log",
                                     "logs/sky130hd/keel_logic/base/6_report.log",
                                     "reports/sky130hd/keel_logic/base/keel_hold_fast.rpt",
                                     "reports/sky130hd/keel_logic/base/keel_final.sdc"])
def test_missing_report_fails(tmp_path, missing, capsys):
    root = work_tree(tmp_path)
    (root / missing).unlink()
    with pytest.raises(SystemExit) as stop:
        flow.main([str(root), "--design", "keel_logic", "--platform", "sky130hd", "--corners", "slow", "fast"])
    assert stop.value.code != 0
    assert Path(missing).name in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_corner_without_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(work_tree(tmp_path), "keel_logic", "sky130hd", ["slow", "fast", "typical"])
