import numpy as np
import pytest

from model import loop


def step_response(k, kp, ki, cycles):
    """Phase error after a unit phase offset, from the difference equations."""
    output = np.zeros(cycles + 1)
    output[0] = -1.0
    codes = np.zeros(cycles)
    error = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles):
        error[n] = -output[n]
        integral += error[n]
        codes[n] = kp * error[n] + ki * integral
        applied = sum(codes[n - lag] for lag in (1, 2) if n >= lag)
        output[n + 1] = output[n] + 0.5 * k * applied
    return error


def test_gains_from_k():
    assert loop.gains_from_k(0.5, "slow") == pytest.approx((0.4, 0.4 / 64))
    assert loop.gains_from_k(0.25, "fast") == pytest.approx((1.2, 1.2 / 8))
    kp, ki = loop.gains_from_k(0.3, "slow", fraction_bits=6)
    assert kp * 64 == round(kp * 64) and ki * 64 == round(ki * 64)
    with pytest.raises(ValueError):
        loop.gains_from_k(0.0, "slow")
    with pytest.raises(KeyError):
        loop.gains_from_k(0.5, "medium")


def test_plan_figures_slow_gear():
    kp, ki = loop.gains_from_k(0.5, "slow")
    assert loop.bandwidth_mhz(0.5, kp, ki) == pytest.approx(3.1, abs=0.1)
    assert loop.peaking_db(0.5, kp, ki) == pytest.approx(0.6, abs=0.1)
    assert abs(loop.slowest_pole(0.5, kp, ki)) == pytest.approx(0.983, abs=0.001)


@pytest.mark.parametrize("gain, bandwidth", [(0.16, 2.2), (0.23, 3.9)])
def test_plan_figures_gain_spread(gain, bandwidth):
    kp = gain / 0.5
    assert loop.bandwidth_mhz(0.5, kp, kp / 64) == pytest.approx(bandwidth, abs=0.1)
    assert loop.peaking_db(0.5, kp, kp / 64) < 2.0


def test_fast_gear_pole():
    kp, ki = loop.gains_from_k(0.5, "fast")
    assert abs(loop.slowest_pole(0.5, kp, ki)) == pytest.approx(0.81, abs=0.01)


@pytest.mark.parametrize("gear, cycles", [("slow", 600), ("fast", 300)])
def test_poles_match_time_domain(gear, cycles):
    kp, ki = loop.gains_from_k(0.4, gear)
    error = step_response(0.4, kp, ki, cycles)
    decay = error[-1] / error[-2]
    assert decay == pytest.approx(abs(loop.slowest_pole(0.4, kp, ki)), abs=2e-3)


def test_transfers_are_complementary():
    kp, ki = loop.gains_from_k(0.5, "slow")
    frequency = np.array([1e4, 1e6, 5e6, 2e7])
    total = loop.closed_loop(frequency, 0.5, kp, ki) + loop.error_transfer(frequency, 0.5, kp, ki)
    assert np.allclose(total, 1.0)
    assert abs(loop.closed_loop(1e3, 0.5, kp, ki)) == pytest.approx(1.0, abs=1e-3)
    assert abs(loop.error_transfer(1e3, 0.5, kp, ki)) < 1e-3


def test_open_loop_gain_at_low_frequency():
    # two integrators: |L| falls 40 dB a decade below the zero at Ki/Kp of the reference rate
    kp, ki = loop.gains_from_k(0.5, "slow")
    frequency = 2e3
    expected = ki * 0.5 / (2 * np.pi * frequency / loop.REFERENCE_HZ) ** 2
    assert abs(loop.open_loop(frequency, 0.5, kp, ki)) == pytest.approx(expected, rel=0.02)


def test_worst_dynamics_exact_gain_is_flat():
    measured = [(ratio, ratio * 2.5 / 60) for ratio in range(6, 13)]
    worst = loop.worst_dynamics(measured)
    assert worst["bandwidth_min_mhz"] == pytest.approx(worst["bandwidth_max_mhz"])
    assert worst["bandwidth_min_mhz"] == pytest.approx(3.13, abs=0.02)


def test_worst_dynamics_picks_extremes_in_both_orders():
    # K measured 20% high at N = 6 and 20% low at N = 12
    entries = [(6, 0.30, 0.25), (9, 0.375), (12, 0.40, 0.50)]
    for order in (entries, entries[::-1]):
        worst = loop.worst_dynamics(order)
        low = loop.dynamics(0.30, k_true=0.25)
        high = loop.dynamics(0.40, k_true=0.50)
        assert worst["bandwidth_min_mhz"] == pytest.approx(low["bandwidth_mhz"])
        assert worst["bandwidth_max_mhz"] == pytest.approx(high["bandwidth_mhz"])
        assert worst["bandwidth_min_mhz"] < 3.0 < 3.3 < worst["bandwidth_max_mhz"]
        assert worst["peaking_max_db"] == pytest.approx(
            max(low["peaking_db"], high["peaking_db"], loop.dynamics(0.375)["peaking_db"]))


def test_worst_dynamics_rejects_bad_input():
    with pytest.raises(ValueError):
        loop.worst_dynamics([])
    with pytest.raises(ValueError):
        loop.worst_dynamics([(5, 0.2)])
    with pytest.raises(ValueError):
        loop.worst_dynamics([(12, 0.05, 0.5)])


def test_shift_terms_known_answer():
    # 4915 = 2 x 0.30 x 8192 with four fraction bits: 256 + 64 - 16 in 1/1024 code per half step
    assert loop.shift_terms(4915) == [256, 64, -16]
    assert loop.shift_terms(-4915) == [-256, -64, 16]
    # below half of 1/1024 nothing is kept (15 rounds up to one term)
    assert loop.shift_terms(7) == []


def test_gains_from_code_known_answer():
    kp, ki = loop.gains_from_code(128, "fast")
    assert kp == pytest.approx(2 * 304 / 1024)
    assert ki == pytest.approx(kp / 8)
    kp_slow, ki_slow = loop.gains_from_code(128, "slow")
    assert ki_slow == pytest.approx(kp_slow / 64)
    # about G / K: a factor of 2 in K or a swapped gear would miss by far more than 3%
    assert kp_slow == pytest.approx(0.20 / 0.5, rel=0.03)
    assert kp == pytest.approx(0.30 / 0.5, rel=0.03)


@pytest.mark.parametrize("gain", [7, 256, 0])
def test_gains_from_code_rejects_codes_outside_range(gain):
    with pytest.raises(ValueError):
        loop.gains_from_code(gain, "slow")


def test_dynamics_with_terms_needs_a_code():
    with pytest.raises(ValueError):
        loop.dynamics(0.3001, terms=True)
    ideal = loop.dynamics(0.5)
    shifted = loop.dynamics(0.5, terms=True)
    assert shifted["bandwidth_mhz"] == pytest.approx(ideal["bandwidth_mhz"], rel=0.05)
