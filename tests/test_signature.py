# ============================================================================
# test_signature.py   Signature files, ones fraction and Hamming distance
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from keel import signature

CASES = Path(__file__).parent / "cases"


def test_word_order_follows_the_address_map():
    cells = np.zeros((16, 16), dtype=np.uint8)
    cells[15, 4 * 2 + 3] = 1
    bits = signature.from_cells(cells)
    assert signature.words(bits)[63] == 0b0100
    assert sum(signature.words(bits)) == 0b0100


def test_hex_round_trip(tmp_path):
    dies = [np.random.default_rng(7).integers(0, 2, 256, dtype=np.uint8) for _ in range(3)]
    signature.write(tmp_path / "s.txt", dies)
    assert np.array_equal(signature.read(tmp_path / "s.txt"), np.array(dies))


def test_hamming_is_symmetric_with_unequal_inputs():
    first = np.zeros(256, dtype=np.uint8)
    second = first.copy()
    second[:64] = 1
    assert signature.hamming_fraction(first, second) == pytest.approx(0.25)
    assert signature.hamming_fraction(second, first) == pytest.approx(0.25)
    third = second.copy()
    third[200:] = 1
    assert signature.hamming_fraction(second, third) == signature.hamming_fraction(third, second)
    assert signature.hamming_fraction(first, third) == pytest.approx((64 + 56) / 256)


def test_mean_pairwise_hamming_of_known_dies():
    zeros, ones = np.zeros(256, dtype=np.uint8), np.ones(256, dtype=np.uint8)
    half = np.concatenate([np.zeros(128, dtype=np.uint8), np.ones(128, dtype=np.uint8)])
    assert signature.mean_pairwise_hamming([zeros, ones, half]) == pytest.approx((1.0 + 0.5 + 0.5) / 3)
    assert signature.mean_pairwise_hamming([half, ones, zeros]) == pytest.approx((1.0 + 0.5 + 0.5) / 3)


def test_ones_fraction():
    bits = np.zeros(1024, dtype=np.uint8)
    bits[:256] = 1
    assert signature.ones_fraction(bits.reshape(4, 256)) == pytest.approx(0.25)


def test_a_good_file_reads():
    dies = signature.read(CASES / "signature_two_dies.txt")
    assert dies.shape == (2, 256)
    assert signature.words(dies[0])[:4] == [0, 1, 2, 3]


@pytest.mark.parametrize("name, words", [
    ("signature_truncated.txt", "truncated"),
    ("signature_short_line.txt", "63 hexadecimal digits"),
    ("signature_garbled.txt", "not hexadecimal"),
    ("signature_empty.txt", "holds no signature"),
])
def test_a_bad_file_fails_clearly(name, words):
    with pytest.raises(signature.SignatureError, match=words):
        signature.read(CASES / name)


def test_a_missing_file_fails():
    with pytest.raises(signature.SignatureError, match="no such signature file"):
        signature.read(CASES / "absent.txt")


def test_unequal_lengths_fail():
    with pytest.raises(signature.SignatureError):
        signature.hamming_fraction(np.zeros(256), np.zeros(255))
