"""PRBS generator tests"""

import numpy as np
import pytest

from saptx.prbs import bits_from_words, prbs, prbs7, prbs31, words_from_bits

# first bits of PRBS7 from the all-ones seed, worked by hand from b[n] = b[n-6] ^ b[n-7]
PRBS7_ONES_START = "000000100000110000101000111100100010110011101010"


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def test_prbs7_known_start():
    print("PRBS7 first 48 bits from seed 0x7F")
    assert as_text(prbs7(0x7F, 48)) == PRBS7_ONES_START


def test_prbs7_period_127():
    print("PRBS7 repeats after exactly 127 bits")
    bits = prbs7(0x5A, 3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127]), period
    assert bits[:127].sum() == 64


def test_prbs7_recurrence_and_seed():
    print("PRBS7 obeys x^7 + x^6 + 1 and starts from its seed")
    bits = prbs7(0x01, 200)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 200))

    # seed 0x01 holds b[-1] = 1 and b[-7..-2] = 0, so b[5] = b[-1] ^ b[-2] is the first one
    assert as_text(bits[:7]) == "0000011"
    assert not np.array_equal(prbs7(0x01, 127), prbs7(0x40, 127))


def test_prbs31_known_start():
    print("PRBS31 from the all-ones seed: 28 zeros, then ones from b[n-31]")
    bits = prbs31(0x7FFFFFFF, 40)
    assert as_text(bits[:31]) == "0" * 28 + "111"
    assert as_text(bits[31:34]) == "000"


def test_prbs31_recurrence():
    print("PRBS31 obeys x^31 + x^28 + 1")
    bits = prbs31(0x1234567, 4000)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 4000))
    assert 1800 < bits.sum() < 2200


def test_bad_seed_and_order_raise():
    print("PRBS rejects a zero seed, a wide seed and an unknown order")
    with pytest.raises(ValueError):
        prbs7(0, 10)
    with pytest.raises(ValueError):
        prbs7(0x80, 10)
    with pytest.raises(ValueError):
        prbs(9, 1, 10)


def test_word_mapping_bit0_first():
    print("d[31:0] carries the serial bit 0 of each word first")
    bits = np.zeros(64, dtype=np.uint8)
    bits[0] = 1
    bits[32 + 31] = 1
    bits[32 + 4] = 1
    words = words_from_bits(bits)
    assert list(words) == [0x00000001, 0x80000010]


def test_word_mapping_round_trip():
    print("words and serial bits convert both ways")
    bits = prbs7(0x7F, 127 * 32)
    words = words_from_bits(bits)
    assert len(words) == 127
    assert np.array_equal(bits_from_words(words), bits)
    assert bits_from_words([0xA0000005])[:4].tolist() == [1, 0, 1, 0]
    assert bits_from_words([0xA0000005])[28:].tolist() == [0, 1, 0, 1]


def test_word_mapping_rejects_bad_input():
    print("a partial word or a non-binary value raises")
    with pytest.raises(ValueError):
        words_from_bits(np.zeros(33, dtype=np.uint8))
    with pytest.raises(ValueError):
        words_from_bits(np.full(32, 2))
    with pytest.raises(ValueError):
        bits_from_words([2**32])
