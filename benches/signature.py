# ============================================================================
# signature.py   Four dies woken at the row's corner, one run each
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keel import signature, wake  # noqa: E402


def main():
    try:
        folder, head, netlist, seed = wake.environment()
        dies = wake.wake(folder, "wake", head, netlist, seed)
        wake.report(dies, folder / "signature.txt")
    except (wake.WakeError, signature.SignatureError) as error:
        raise SystemExit(f"signature: {error}") from None
    minutes, peak = wake.usage()
    print(f"ngspice: {wake.DIES} runs, {minutes:.2f} CPU-minutes, peak {peak:.0f} MB")


if __name__ == "__main__":
    main()
