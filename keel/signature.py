# ============================================================================
# signature.py   Power-up signatures: files, ones fraction, Hamming distance
# ============================================================================

import itertools
import re
import sys
from pathlib import Path

import numpy as np

ROWS = 16
COLUMNS = 16
WORDS = 64
WORD_BITS = 4
BITS = ROWS * COLUMNS
DIGITS = BITS // WORD_BITS


class SignatureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Array order
# ----------------------------------------------------------------------------

def cell_of(word, bit):
    """Row and column of bit `bit` of word `word`: row addr[5:2], column 4 bit + addr[1:0]."""
    return word >> 2, WORD_BITS * bit + (word & 3)


def cell_node(column, row, side, drawn=True):
    """Name of node q or qb of a cell in row `row` of the column instance `column`.

    An extracted column is flat, so the cell's nets are xbit<row>_q there and
    xbit<row>.q in the schematic.
    """
    return f"{column}.xbit{row}{'_' if drawn else '.'}{side}"


def from_cells(cells):
    """A signature as 256 bits, words 0 to 63 in order and bit 0 first, from a 16 x 16 array of cell bits."""
    cells = np.asarray(cells)
    if cells.shape != (ROWS, COLUMNS):
        raise SignatureError(f"a die has {ROWS} x {COLUMNS} cells, not {cells.shape}")
    return np.array([cells[cell_of(word, bit)] for word in range(WORDS) for bit in range(WORD_BITS)], dtype=np.uint8)


def words(bits):
    """The 64 four-bit words of a signature."""
    bits = np.asarray(bits, dtype=np.uint8).reshape(WORDS, WORD_BITS)
    return [int(sum(int(bit) << index for index, bit in enumerate(word))) for word in bits]


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def to_hex(bits):
    """One hexadecimal digit a word, word 0 first, bit 0 the digit's least significant bit."""
    return "".join(f"{word:x}" for word in words(bits))


def from_hex(text, where="signature"):
    text = text.strip()
    if len(text) != DIGITS:
        raise SignatureError(f"{where}: {len(text)} hexadecimal digits, a die needs {DIGITS}")
    if not re.fullmatch(r"[0-9a-fA-F]+", text):
        raise SignatureError(f"{where}: not hexadecimal: {text!r}")
    return np.array([(int(digit, 16) >> bit) & 1 for digit in text for bit in range(WORD_BITS)], dtype=np.uint8)


def write(path, dies):
    Path(path).write_text("".join(to_hex(bits) + "\n" for bits in dies))


def read(path):
    """Every die of a signature file, as an array of shape (dies, 256)."""
    path = Path(path)
    if not path.is_file():
        raise SignatureError(f"{path}: no such signature file")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise SignatureError(f"{path}: the last line has no end, so the file may be truncated")
    lines = text.split("\n")[:-1]
    if not lines:
        raise SignatureError(f"{path}: the file holds no signature")
    return np.array([from_hex(line, f"{path} line {number}") for number, line in enumerate(lines, 1)])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ones_fraction(dies):
    dies = np.asarray(dies)
    if dies.size == 0:
        raise SignatureError("no bits to count")
    return float(dies.mean())


def hamming_fraction(first, second):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise SignatureError(f"signatures of {first.size} and {second.size} bits can't be compared")
    return float(np.count_nonzero(first != second)) / first.size


def mean_pairwise_hamming(dies):
    if len(dies) < 2:
        raise SignatureError("a pairwise distance needs two dies or more")
    return float(np.mean([hamming_fraction(a, b) for a, b in itertools.combinations(dies, 2)]))


def main(paths):
    if not paths:
        raise SystemExit("usage: python3 -m keel.signature FILE ...")
    for path in paths:
        try:
            dies = read(path)
        except SignatureError as error:
            raise SystemExit(f"signature: {error}") from None
        for number, bits in enumerate(dies):
            print(f"{path} die {number}: {to_hex(bits)}  ones fraction {ones_fraction(bits):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
