import numpy as np
import pytest

from copsig import mean_error_pct, strobe_bits, weighted_mean, wrong_decisions

# sum of min(k + 1, 192 - k) for k = 0..191
WEIGHT_SUM = 96 * 97


def test_strobe_bits_split_at_half_supply():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.89, 0.91, 1.8])
    np.testing.assert_array_equal(strobe_bits(time, value, [0, 1, 2, 3], vdd=1.8), [-1, -1, 1, 1])


@pytest.mark.parametrize("where", ["value", "time", "strobe"])
def test_strobe_bits_refuse_nan(where):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.89, 0.91, 1.8])
    strobes = np.array([0.0, 1.0, 2.0, 3.0])
    # a nan value compares low and would read as a -1 bit
    {"value": value, "time": time, "strobe": strobes}[where][2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        strobe_bits(time, value, strobes, vdd=1.8)


def test_mean_discards_first_eight_cycles():
    bits = np.ones(200)
    bits[:8] = -1
    assert weighted_mean(bits) == pytest.approx(1.0)


def test_mean_ignores_cycles_after_200():
    bits = np.ones(300)
    bits[200:] = -1
    assert weighted_mean(bits) == pytest.approx(1.0)


@pytest.mark.parametrize("cycle, weight", [(9, 1), (104, 96), (105, 96), (200, 1), (10, 2)])
def test_mean_triangular_weights(cycle, weight):
    bits = -np.ones(200)
    bits[cycle - 1] = 1
    assert weighted_mean(bits) == pytest.approx(-1 + 2 * weight / WEIGHT_SUM, abs=1e-12)


def test_mean_needs_200_cycles():
    with pytest.raises(ValueError, match="199 cycles"):
        weighted_mean(np.ones(199))


@pytest.mark.parametrize("bad", [0, 0.5, 2, np.nan])
def test_mean_needs_bits_of_plus_and_minus_one(bad):
    bits = np.ones(200)
    bits[150] = bad
    with pytest.raises(ValueError, match="exactly \\+1 or -1"):
        weighted_mean(bits)


def test_mean_refuses_bits_of_zero_and_one():
    # 0/1 bits would give a finite mean near (1 + x) / 2
    with pytest.raises(ValueError, match="exactly \\+1 or -1"):
        weighted_mean(np.tile([0, 1], 100))


def test_mean_error_pct():
    assert mean_error_pct(0.4, 0.5) == pytest.approx(0.0)
    assert mean_error_pct(0.4, 0.4) == pytest.approx(10.0)
    assert mean_error_pct(-0.4, 0.5) == pytest.approx(100.0)


def test_wrong_decisions():
    vmid = 0.9
    strobes = np.arange(1, 6) * 1e-6
    # vout2 before each strobe: +50 mV, -50 mV, +3 mV, -50 mV, +50 mV
    levels = vmid + np.array([0.05, -0.05, 0.003, -0.05, 0.05])
    time = np.ravel([[s - 0.5e-6, s - 0.5e-9, s] for s in strobes])
    vout2 = np.ravel([[v, v, 2 * vmid - v] for v in levels])

    # the third cycle sits in the dead band and is never counted
    assert wrong_decisions([1, -1, 1, -1, 1], time, vout2, vmid, strobes) == 0
    assert wrong_decisions([1, -1, -1, -1, 1], time, vout2, vmid, strobes) == 0
    assert wrong_decisions([-1, -1, 1, 1, 1], time, vout2, vmid, strobes) == 2

    # vout2 flips at the strobe, so sampling late would count all of them
    assert wrong_decisions([1, -1, 1, -1, 1], time, vout2, vmid, strobes, lead=0.0) == 4


def test_wrong_decisions_length_mismatch():
    with pytest.raises(ValueError, match="strobes"):
        wrong_decisions([1, 1], [0.0, 1.0], [1.0, 1.0], 0.9, [0.5])
