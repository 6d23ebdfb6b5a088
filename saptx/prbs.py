"""PRBS sequences and word streams"""

import numpy as np

WORD_BITS = 32

# taps (p, q) of x^q + x^p + 1, so b[n] = b[n-p] ^ b[n-q]
TAPS = {7: (6, 7), 31: (28, 31)}


def prbs(order, seed, count):
    """Return `count` bits of PRBS`order` as a uint8 array.

    The seed holds the `order` bits that precede the first output, bit 0 being
    the most recent one. This is the shift register {s[order-2:0], s[p-1] ^
    s[order-1]} with the new bit shifted in at bit 0 and sent.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial, use one of {sorted(TAPS)}")
    near, far = TAPS[order]
    if not 0 < seed < 2**far:
        raise ValueError(f"PRBS{order} seed {seed:#x} must be nonzero and below 2^{far}")
    if count < 0:
        raise ValueError(f"bit count {count} is negative")

    # lay out the seed as the bits b[-far..-1]
    history = np.array([(seed >> (far - 1 - k)) & 1 for k in range(far)], dtype=np.uint8)
    bits = np.concatenate([history, np.zeros(count, dtype=np.uint8)])

    # extend in blocks as long as the nearer tap, which never reads ahead
    for start in range(far, far + count, near):
        stop = min(start + near, far + count)
        bits[start:stop] = bits[start - near:stop - near] ^ bits[start - far:stop - far]
    return bits[far:]


def prbs7(seed=0x7F, count=127):
    return prbs(7, seed, count)


def prbs31(seed=0x7FFFFFFF, count=2**10):
    return prbs(31, seed, count)


def words_from_bits(bits):
    """Pack a serial sequence into d[31:0] words, bit 0 of each word sent first."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits do not fill whole {WORD_BITS}-bit words")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bit sequence holds values other than 0 and 1")
    weights = np.left_shift(np.uint64(1), np.arange(WORD_BITS, dtype=np.uint64))
    lanes = bits.reshape(-1, WORD_BITS).astype(np.uint64)
    return (lanes * weights).sum(axis=1).astype(np.uint32)


def bits_from_words(words):
    """Unpack d[31:0] words into the serial sequence, bit 0 of each word first."""
    words = np.asarray(words, dtype=np.uint64)
    if words.ndim != 1:
        raise ValueError("words must be a one-dimensional array")
    if np.any(words >= 2**WORD_BITS):
        raise ValueError(f"a word is wider than {WORD_BITS} bits")
    shifts = np.arange(WORD_BITS, dtype=np.uint64)
    return ((words[:, None] >> shifts) & np.uint64(1)).astype(np.uint8).reshape(-1)
