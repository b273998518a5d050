# ============================================================================
# test_standby.py   Standby bench clamp and discharge measures
# ============================================================================

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from keel import macro

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EARLY_CLAMP = CASES / "standby_early_clamp.sp"

spec = importlib.util.spec_from_file_location("generate", ROOT / "benches" / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def simulated(tmp_path, text):
    """Log of a stimulus run in ngspice with the standby deck's measures."""
    measures = [line for line in generate.standby_deck() if line.startswith(".meas")]
    deck = tmp_path / "standby.sp"
    deck.write_text(text + "\n".join([*measures, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_measures_open_after_reset_and_at_the_down_edge():
    lines = generate.standby_deck()
    assert ".meas tran clamp_on when v(xmacro.clamp)='vdd/2' rise=1 from=7n" in lines
    assert ".meas tran vdda_low when v(xmacro.vdda)=0.05 fall=1 from=15n" in lines
    assert sum(line.startswith(".meas tran node_low") and line.endswith("fall=1 from=15n") for line in lines) == 4


def test_a_clamp_up_at_power_up_is_not_taken(tmp_path):
    found = macro.values(simulated(tmp_path, EARLY_CLAMP.read_text()))
    assert found["clamp_on"] == pytest.approx(15.3e-9, abs=1e-13)
    assert found["discharge_ns"] == pytest.approx(1.5556, abs=1e-3)
    assert found["powerdown_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("source, fall", [
    ("vvdda", "vdda_low"), ("vnode0", "node_low0"), ("vnode1", "node_low1"),
    ("vnode2", "node_low2"), ("vnode3", "node_low3"),
])
def test_a_node_low_before_the_clamp_fails(tmp_path, source, fall):
    text = re.sub(rf"(?m)^({source}\s.*)pwl\(.*\)$", r"\1pwl(0 1.8  0.3n 1.8  1.7n 0)", EARLY_CLAMP.read_text())
    assert text != EARLY_CLAMP.read_text()
    log = simulated(tmp_path, text)
    found = macro.values(log)
    assert fall not in found
    assert re.search(r"(?m)^discharge_ns\s*=\s*failed$", log)
