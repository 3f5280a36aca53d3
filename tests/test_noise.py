import numpy as np
import pytest

from model import loop, noise

RING = noise.power_law_ring(-100.0, 1e6)


def impulse_energy(k, gear, cycles=3000):
    """Sum of the squared TDC-to-output impulse response, from the difference equations."""
    kp, ki = loop.gains_from_k(k, gear)
    output = np.zeros(cycles + 1)
    codes = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles):
        reading = -output[n] + (1.0 if n == 0 else 0.0)
        integral += reading
        codes[n] = kp * reading + ki * integral
        output[n + 1] = output[n] + 0.5 * k * sum(codes[n - lag] for lag in (1, 2) if n >= lag)
    return float(np.sum(output ** 2))


def test_ring_spectrum_level():
    assert 10 * np.log10(RING(1e6) / 2) == pytest.approx(-100.0)
    assert 10 * np.log10(RING(1e7) / 2) == pytest.approx(-120.0)
    table = noise.tabulated_ring([1e5, 1e6], [-80.0, -100.0])
    assert table([3e4, 4e6, 2e7]) == pytest.approx(RING([3e4, 4e6, 2e7]))
    with pytest.raises(ValueError):
        noise.tabulated_ring([1e6, 1e5], [-100.0, -80.0])


def test_ideal_tdc_gives_ring_alone():
    ideal = noise.rj_ps(40.0, RING, quantiser=None)
    assert ideal["tdc_ps"] == 0.0
    assert ideal["linear_ps"] == pytest.approx(ideal["ring_ps"])
    assert ideal["cycle_ps"] == pytest.approx(ideal["ring_ps"], rel=0.05)


def test_ring_term_scales_with_level():
    low = noise.linear_budget(40.0, RING)["ring_ps"]
    high = noise.linear_budget(40.0, noise.power_law_ring(-94.0, 1e6))["ring_ps"]
    assert high / low == pytest.approx(10 ** (6 / 20))


def test_tdc_term_matches_impulse_response():
    # white LSB^2/12 through the closed loop: Parseval on the impulse response
    expected = 60.0 / np.sqrt(12) * np.sqrt(impulse_energy(0.5, "slow"))
    budget = noise.linear_budget(60.0, RING, k=0.5)
    assert budget["tdc_ps"] == pytest.approx(expected, rel=0.01)
    assert noise.linear_budget(30.0, RING)["tdc_ps"] == pytest.approx(budget["tdc_ps"] / 2)


@pytest.mark.parametrize("lsb", [30.0, 60.0])
def test_mid_riser_run_agrees_with_budget(lsb):
    estimate = noise.rj_ps(lsb, RING)
    assert estimate["cycle_ps"] == pytest.approx(estimate["linear_ps"], rel=0.15)
    assert estimate["rj_ps"] == max(estimate["cycle_ps"], estimate["linear_ps"])


@pytest.mark.parametrize("lsb", [30.0, 60.0])
def test_sign_and_count_reads_far_worse(lsb):
    mid = noise.rj_ps(lsb, RING, quantiser="mid_riser")["rj_ps"]
    dead_zone = noise.rj_ps(lsb, RING, quantiser="sign_and_count")["rj_ps"]
    assert dead_zone >= 1.8 * mid


def test_run_is_seeded():
    first = noise.cycle_run(40.0, RING, cycles=4000)
    again = noise.cycle_run(40.0, RING, cycles=4000)
    other = noise.cycle_run(40.0, RING, cycles=4000, seed=noise.SEED + 1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_band_rms_of_a_tone():
    # a 1 MHz tone of 10 ps amplitude is 7.07 ps rms inside the band and nothing outside it
    time = np.arange(40_000) / loop.REFERENCE_HZ
    tone = 10.0 * np.sin(2 * np.pi * 1e6 * time)
    assert noise.band_rms_ps(tone) == pytest.approx(10 / np.sqrt(2), rel=0.02)
    assert noise.band_rms_ps(tone, band_hz=(2e6, 25e6)) < 0.1


def test_fine_code_laws():
    rounded = noise.cycle_run(40.0, RING, cycles=4000, fine_code="round")
    assert np.all(np.isfinite(rounded))
    with pytest.raises(ValueError):
        noise.cycle_run(40.0, RING, cycles=4000, fine_code="truncate")


def test_plot_writes_png(tmp_path):
    path = noise.plot_phase_noise(tmp_path / "phase_noise.png", 40.0, RING,
                                  record_ps=noise.cycle_run(40.0, RING, cycles=8192))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_free_ring_record_matches_its_law():
    # 1/f^2 at -100 dBc/Hz at 1 MHz from 100 kHz to 25 MHz: 200 (1e-5 - 4e-8) rad^2 at 600 MHz
    record = noise.ring_sequence(RING, 40_000, noise.SEED)
    expected = np.sqrt(200 * (1 / 1e5 - 1 / 25e6)) / (2 * np.pi * 600e6) * 1e12
    assert noise.band_rms_ps(record, band_hz=(1e5, 25e6)) == pytest.approx(expected, rel=0.05)


def test_ring_term_at_plan_level():
    assert noise.linear_budget(40.0, RING)["ring_ps"] == pytest.approx(4.6, abs=0.15)


def test_fine_shaping_through_an_ideal_loop_reads_its_own_rms():
    sigma = noise.fine_shaping_sigma_ps(12, 0.5)
    assert sigma == pytest.approx(12 * 0.5 / np.sqrt(12))
    flat = noise.band_ps(noise.white_time_density(sigma), lambda f: np.ones_like(f), band_hz=(1.0, 25e6))
    assert flat == pytest.approx(12 * 0.5 / np.sqrt(12), rel=1e-3)
    with pytest.raises(ValueError):
        noise.fine_shaping_sigma_ps(12, float("nan"))


def test_budget_fine_term_scales_with_the_fine_step():
    quiet = noise.power_law_ring(-200.0, 1e6)
    one = noise.rj_budget(30.0, quiet, 124, 12, 0.5, 0.0)
    two = noise.rj_budget(30.0, quiet, 124, 12, 1.0, 0.0)
    assert two["fine_ps"] == pytest.approx(2 * one["fine_ps"])
    assert two["tdc_ps"] == pytest.approx(one["tdc_ps"])
    # near the loop's bandwidth the error transfer peaks above 1, so the term is of the order of its own rms
    assert 0.5 < one["fine_ps"] / (12 * 0.5 / np.sqrt(12)) < 1.5


def test_budget_tdc_term_matches_the_impulse_response_at_the_logic_gains():
    gain = 124
    kp, ki = loop.gains_from_code(gain, "slow")
    k = gain / 256
    output = np.zeros(3001)
    codes = np.zeros(3000)
    integral = 0.0
    for n in range(3000):
        reading = -output[n] + (1.0 if n == 0 else 0.0)
        integral += reading
        codes[n] = kp * reading + ki * integral
        output[n + 1] = output[n] + 0.5 * k * sum(codes[n - lag] for lag in (1, 2) if n >= lag)
    expected = 30.0 / np.sqrt(12) * np.sqrt(np.sum(output ** 2))
    budget = noise.rj_budget(30.0, noise.power_law_ring(-200.0, 1e6), gain, 12, 0.5, 0.0,
                             band_hz=(1e3, 25e6))
    assert budget["tdc_ps"] == pytest.approx(expected, rel=0.02)


def test_budget_sums_its_parts_and_each_part_scales():
    budget = noise.rj_budget(30.0, RING, 124, 12, 0.5, 0.2)
    parts = [budget[name] for name in ("tdc_ps", "ring_ps", "fine_ps", "refdiv_ps")]
    assert budget["rj_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))))
    louder = noise.rj_budget(30.0, noise.power_law_ring(-94.0, 1e6), 124, 12, 0.5, 0.4)
    assert louder["ring_ps"] == pytest.approx(budget["ring_ps"] * 10 ** (6 / 20))
    assert louder["refdiv_ps"] == pytest.approx(2 * budget["refdiv_ps"])
    assert noise.rj_budget(30.0, RING, 124, 12, 0.5, 0.0)["refdiv_ps"] == 0.0


def test_delay_jitter_from_the_ring_level():
    # -100 dBc/Hz at 1 MHz on 600 MHz diffuses 2.78e-16 s^2/s; over 1.667 ns that is 0.680 ps
    assert noise.delay_jitter_ps(-100.0, 1e6, 1 / 600e6) == pytest.approx(0.680, abs=0.002)
    assert noise.delay_jitter_ps(-100.0, 1e6, 2 / 600e6) == pytest.approx(0.680 * np.sqrt(2), abs=0.003)
    with pytest.raises(ValueError):
        noise.delay_jitter_ps(float("nan"), 1e6, 1e-9)


def test_white_time_density_refuses_a_garbled_rms():
    with pytest.raises(ValueError):
        noise.white_time_density(float("nan"))
    with pytest.raises(ValueError):
        noise.white_time_density(-1.0)
