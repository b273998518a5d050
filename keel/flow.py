# ============================================================================
# flow.py   Violations, slack and derate of the routed logic
# ============================================================================

import argparse
import re
import sys
from pathlib import Path


class FlowError(ValueError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Routing and antennas
# ----------------------------------------------------------------------------

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)


def route_violations(text):
    """Violations left by the last iteration of the detailed router."""
    counts = ROUTE_COUNT.findall(text)
    if not counts or not ROUTE_DONE.search(text):
        raise FlowError("the detailed router's log has no final violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rule in the last check of the log."""
    counts = ANTENNA_NETS.findall(text)
    if not counts:
        raise FlowError("the log holds no antenna check")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Clock leaf of aclk
# ----------------------------------------------------------------------------

LEAF_MOVED = re.compile(r"^leaf\.tcl: (\S+)/(\w+) moved from (\S+) to (\S+)\s*$", re.MULTILINE)
LEAF_KEPT = re.compile(r"^leaf\.tcl: (\S+) already on (\S+)\s*$", re.MULTILINE)


def aclk_leaf(text):
    """The clock net that the aclk gate ends on, from flow/leaf.tcl's line in the clock tree log."""
    moved = LEAF_MOVED.findall(text)
    kept = LEAF_KEPT.findall(text)
    if len(moved) + len(kept) != 1:
        raise FlowError("the clock tree log does not say once where flow/leaf.tcl put the aclk gate")
    return moved[0][3] if moved else kept[0][1]


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

SLACK_HEADER = re.compile(r"^Group\s+Slack$")
SLACK_RULE = re.compile(r"^-+$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def worst_slack(text):
    """Smallest slack over the path groups of a report_checks -format slack_only report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not SLACK_HEADER.match(lines[0]) or not SLACK_RULE.match(lines[1]):
        raise FlowError("not a slack_only report with a Group and Slack header")
    slacks = []
    for line in lines[2:]:
        row = SLACK_ROW.match(line)
        if not row:
            raise FlowError(f"unreadable slack line {line!r}")
        slacks.append(float(row.group(2)))
    return min(slacks)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# A derate that names no delay kind, path or edge covers all of them. Check
# derates (-cell_check) scale setup and hold times, not delays, so they are
# left out. A derate on objects counts wherever it is smaller than the global one.

DERATE_SLOTS = [(when, kind, path, edge)
                for when in ("early", "late")
                for kind in ("cell", "net")
                for path in ("clock", "data")
                for edge in ("rise", "fall")]


def derate_pct(text):
    """Smallest early or late derate in percent over cell and net delays, as set_timing_derate lines give them."""
    slots = dict.fromkeys(DERATE_SLOTS, 0.0)
    on_objects = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags, factor, objects = [], None, []
        for index, word in enumerate(words[1:], 1):
            if word.startswith("-"):
                flags.append(word[1:])
                continue
            try:
                factor = float(word)
            except ValueError:
                raise FlowError(f"line {number}: no derate factor in {line.strip()!r}") from None
            objects = words[index + 1:]
            break
        unknown = set(flags) - {"early", "late", "cell_delay", "net_delay", "cell_check", "clock", "data", "rise", "fall"}
        whens = [flag for flag in flags if flag in ("early", "late")]
        if factor is None or unknown or len(whens) != 1:
            raise FlowError(f"line {number}: unreadable derate {line.strip()!r}")
        if "cell_check" in flags:
            continue
        percent = (factor - 1.0 if whens[0] == "late" else 1.0 - factor) * 100.0
        if objects:
            on_objects.append(percent)
            continue
        kinds = [kind for kind in ("cell", "net") if f"{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("clock", "data") if path in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if edge in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    slots[(whens[0], kind, path, edge)] = percent
    return round(min([*slots.values(), *on_objects]), 4)


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def figures(work, design, platform, corners, variant="base"):
    """The flow bench's figures from an ORFS work folder and the reports of flow/figures.tcl."""
    if not corners:
        raise FlowError("no corner named")
    logs = Path(work) / "logs" / platform / design / variant
    reports = Path(work) / "reports" / platform / design / variant

    def corner_slack(check, corner):
        path = reports / f"keel_{check}_{corner}.rpt"
        try:
            return worst_slack(read_report(path))
        except FlowError as error:
            raise FlowError(f"{path}: {error}") from None

    def parsed(parse, path):
        try:
            return parse(read_report(path))
        except FlowError as error:
            raise FlowError(f"{path}: {error}") from None

    parsed(aclk_leaf, logs / "4_1_cts.log")
    routing = parsed(route_violations, logs / "5_2_route.log")
    antennas = parsed(antenna_violations, logs / "6_report.log")
    return {
        "violations": routing + antennas,
        "setup_slack_ns": min(corner_slack("setup", corner) for corner in corners),
        "hold_slack_ns": min(corner_slack("hold", corner) for corner in corners),
        "derate_pct": parsed(derate_pct, reports / "keel_final.sdc"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keel.flow")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.work, arguments.design, arguments.platform, arguments.corners)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
