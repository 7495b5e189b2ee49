import numpy as np

from outrun_tank.prbs import prbs7, prbs15


def longest_run(bits, value):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


def test_period_is_127():
    bits = prbs7(3 * 127)

    assert np.array_equal(bits[:127], bits[127:254])
    for shorter in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shorter))


def test_balance_and_runs():
    bits = prbs7()

    assert len(bits) == 127
    assert np.count_nonzero(bits) == 64
    assert np.count_nonzero(bits == 0) == 63
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


def test_bit_order():
    text = "".join(map(str, prbs7()))

    assert text.startswith("0000001000001100001010001111")
    assert text.endswith("1111111")
    assert text.index("1111111") == 120


def test_recurrence():
    bits = prbs7(300)

    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs15_period_and_runs():
    bits = prbs15(2 * 32767)

    assert np.array_equal(bits[:32767], bits[32767:])
    assert not np.array_equal(bits[:32767], np.roll(bits[:32767], 1))
    assert np.count_nonzero(bits[:32767]) == 16384
    assert longest_run(bits[:32767], 1) == 15
    assert longest_run(bits[:32767], 0) == 14
