# ============================================================================
# wake.py   Signatures of woken dies from the cell nodes at ready
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import signature

SETTLED = 0.9
NODE = re.compile(r"^\s*(q|qb|vdda)_(\d+(?:_\d+_\d+)?)\s*=\s*(\S+)", re.M)


class WakeError(ValueError):
    pass


def node_values(text):
    """Cell nodes and VDDA of every die, as printed by the wake decks' measures."""
    values = {}
    for kind, place, number in NODE.findall(text):
        try:
            values[f"{kind}_{place}"] = float(number)
        except ValueError:
            raise WakeError(f"{kind}_{place} has no value ({number!r}): its measure failed") from None
    return values


def die_count(values):
    count = 0
    while f"vdda_{count}" in values:
        count += 1
    if count == 0:
        raise WakeError("no die's VDDA was measured")
    return count


def die_cells(values, die):
    """(bits, splits) of one die: each cell's bit and its node difference as a share of VDDA, 16 x 16."""
    vdda = values[f"vdda_{die}"]
    if vdda <= 0:
        raise WakeError(f"die {die}: VDDA is {vdda:g} V at ready, so the array never powered up")
    split = np.empty((signature.ROWS, signature.COLUMNS))
    for row in range(signature.ROWS):
        for column in range(signature.COLUMNS):
            place = f"{die}_{row}_{column}"
            if f"q_{place}" not in values or f"qb_{place}" not in values:
                raise WakeError(f"die {die}: the nodes of the cell in row {row}, column {column} were not measured")
            split[row, column] = (values[f"q_{place}"] - values[f"qb_{place}"]) / vdda
    return (split > 0).astype(np.uint8), split


def dies(text):
    """(signatures, splits) of every die in a wake deck's log."""
    values = node_values(text)
    found = [die_cells(values, die) for die in range(die_count(values))]
    return [signature.from_cells(bits) for bits, _ in found], np.array([split for _, split in found])


def report(text, out):
    """Write the signature file and print the wake's figures."""
    signatures, splits = dies(text)
    signature.write(out, signatures)
    unsettled = int(np.count_nonzero(np.abs(splits) < SETTLED))
    print(f"ones_fraction = {signature.ones_fraction(signatures):.6f}")
    print(f"mean_hd = {signature.mean_pairwise_hamming(signatures):.6f}")
    print(f"unsettled_cells = {unsettled}")
    print(f"least_split = {float(np.abs(splits).min()):.6f}")
    for number, bits in enumerate(signatures):
        print(f"die {number} signature {signature.to_hex(bits)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"wake: no simulation log at {log}")
    try:
        report(log.read_text(errors="replace"), folder / "signature.txt")
    except (WakeError, signature.SignatureError) as error:
        sys.exit(f"wake: {error}")


if __name__ == "__main__":
    main()
