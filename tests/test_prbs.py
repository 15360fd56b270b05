import numpy as np
import pytest

from mimet.prbs import prbs, prbs7


def shift_register_bits(n, taps, order, seed):
    # list-based register, oldest bit last
    register = [(seed >> i) & 1 for i in range(order)]
    out = []
    for _ in range(n):
        bit = register[taps[0] - 1] ^ register[taps[1] - 1]
        register = [bit] + register[:-1]
        out.append(bit)
    return out


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert set(np.unique(bits)) == {0, 1}
    assert int(bits[:127].sum()) == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # no shorter period
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_from_all_ones():
    expected = shift_register_bits(127, (7, 6), 7, 0x7F)
    assert prbs7(127).tolist() == expected
    # the register shifts six zeros out of 0x7F before its first one
    assert expected[:8] == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_obeys_its_polynomial():
    bits = prbs7(300, seed=0x35).astype(int)
    n = np.arange(7, 300)
    assert np.all(bits[n] == bits[n - 6] ^ bits[n - 7])


def test_prbs7_longest_runs():
    bits = prbs7(127)
    doubled = np.concatenate((bits, bits))
    runs = np.diff(np.flatnonzero(np.diff(doubled) != 0))
    assert runs.max() == 7


@pytest.mark.parametrize("order, taps, seed", [(9, (9, 5), 0x1A5), (15, (15, 14), 0x1D2B),
                                               (31, (31, 28), 0x12345678)])
def test_other_orders_match_shift_register(order, taps, seed):
    assert prbs(order, 200, seed).tolist() == shift_register_bits(200, taps, order, seed)


def test_prbs9_period():
    bits = prbs(9, 2 * 511)
    assert int(bits[:511].sum()) == 256
    assert np.array_equal(bits[:511], bits[511:])


def test_different_seeds_differ():
    assert not np.array_equal(prbs7(127, 0x7F), prbs7(127, 0x01))


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


@pytest.mark.parametrize("order, n", [(8, 10), (7, -1), (7, 2.0)])
def test_bad_order_or_count_raises(order, n):
    with pytest.raises(ValueError):
        prbs(order, n)


def test_zero_bits():
    assert prbs7(0).size == 0
