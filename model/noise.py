import numpy as np
from scipy.signal import welch

from model import loop
from rangecount.measure import mid_riser, sign_and_count

# spectra are one-sided rad^2/Hz at the output carrier; edge time errors are in ps
OUTPUT_HZ = 600e6
BAND_HZ = (10e3, 25e6)
CYCLES = 40_000
SETTLE_CYCLES = 2_000
SEED = 20240

QUANTISERS = {
    None: None,
    "mid_riser": mid_riser,
    "sign_and_count": sign_and_count,
}

# error variance in LSB^2 while the loop sits in one code: the sign-and-count zero code is 2 LSB wide
QUANTISER_VARIANCE = {None: 0.0, "mid_riser": 1 / 12, "sign_and_count": 1 / 3}


def power_law_ring(level_dbc=-100.0, offset_hz=1e6):
    """Ring phase noise falling 20 dB a decade, level_dbc at offset_hz."""
    reference = 2 * 10 ** (level_dbc / 10) * offset_hz ** 2

    def spectrum(frequency_hz):
        return reference / np.asarray(frequency_hz, dtype=float) ** 2

    return spectrum


def tabulated_ring(frequency_hz, level_dbc):
    """Ring phase noise from a table of L(f), interpolated and extended on log axes."""
    log_f = np.log10(np.asarray(frequency_hz, dtype=float))
    level = np.asarray(level_dbc, dtype=float)
    if len(log_f) < 2 or np.any(np.diff(log_f) <= 0):
        raise ValueError("ring table needs two or more rising frequencies")
    first = (level[1] - level[0]) / (log_f[1] - log_f[0])
    last = (level[-1] - level[-2]) / (log_f[-1] - log_f[-2])

    def spectrum(frequency):
        x = np.log10(np.asarray(frequency, dtype=float))
        y = np.interp(x, log_f, level)
        y = np.where(x < log_f[0], level[0] + first * (x - log_f[0]), y)
        y = np.where(x > log_f[-1], level[-1] + last * (x - log_f[-1]), y)
        return 2 * 10 ** (y / 10)

    return spectrum


def _time_scale(output_hz):
    return 1e12 / (2 * np.pi * output_hz)


def output_spectra(frequency_hz, lsb_ps, ring, k=0.5, gear="slow", quantiser="mid_riser",
                   output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ, gains=None):
    """Output phase noise (rad^2/Hz, one-sided) by source at the given offsets.

    gains is (Kp, Ki) as the logic sets them; without it they follow from k and the gear.
    """
    kp, ki = loop.gains_from_k(k, gear) if gains is None else gains
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    tdc_ps2 = 2 * QUANTISER_VARIANCE[quantiser] * lsb_ps ** 2 / reference_hz
    tdc = tdc_ps2 / _time_scale(output_hz) ** 2 * np.abs(
        loop.closed_loop(frequency_hz, k, kp, ki, reference_hz)) ** 2
    ring_open = ring(frequency_hz)
    ring_closed = ring_open * np.abs(loop.error_transfer(frequency_hz, k, kp, ki, reference_hz)) ** 2
    return {"tdc": tdc, "ring": ring_closed, "ring_open": ring_open}


def linear_budget(lsb_ps, ring, k=0.5, gear="slow", quantiser="mid_riser", output_hz=OUTPUT_HZ,
                  reference_hz=loop.REFERENCE_HZ, band_hz=BAND_HZ):
    """rms jitter (ps) by source, integrated over band_hz."""
    frequency = np.geomspace(band_hz[0], band_hz[1], 4001)
    spectra = output_spectra(frequency, lsb_ps, ring, k, gear, quantiser, output_hz, reference_hz)
    result = {}
    for source in ("tdc", "ring"):
        phase = np.trapezoid(spectra[source], frequency)
        result[f"{source}_ps"] = float(np.sqrt(phase) * _time_scale(output_hz))
    result["total_ps"] = float(np.hypot(result["tdc_ps"], result["ring_ps"]))
    return result


def white_time_density(sigma_ps, reference_hz=loop.REFERENCE_HZ):
    """One-sided density (ps^2/Hz) of a white time error of sigma_ps rms a reference cycle."""
    if not np.isfinite(sigma_ps) or sigma_ps < 0:
        raise ValueError(f"time error {sigma_ps} ps is not a finite rms")
    return 2 * sigma_ps ** 2 / reference_hz


def band_ps(density_ps2, transfer, band_hz=BAND_HZ, points=4001):
    """rms (ps) over band_hz of a density (ps^2/Hz, a number or a function of f) through |transfer|^2."""
    frequency = np.geomspace(band_hz[0], band_hz[1], points)
    density = density_ps2(frequency) if callable(density_ps2) else np.full_like(frequency, density_ps2)
    gain = np.abs(np.broadcast_to(transfer(frequency), frequency.shape)) ** 2
    value = np.trapezoid(density * gain, frequency)
    if not np.isfinite(value) or value < 0:
        raise ValueError("band integral is not a finite power")
    return float(np.sqrt(value))


def fine_shaping_sigma_ps(n, dt_fine_ps):
    """rms time error a reference cycle of the first-order shaped fine code, N dt_fine / sqrt(12).

    The fraction carried into the fine code leaves a white code error of 1/12 code^2 that is
    differenced once, and the DCO integrates it over the N periods of a reference cycle.
    """
    if not np.isfinite(dt_fine_ps) or dt_fine_ps <= 0 or n < 1:
        raise ValueError(f"fine step {dt_fine_ps} ps or N = {n} is not usable")
    return n * dt_fine_ps / np.sqrt(12)


def delay_jitter_ps(ring_white_dbc, offset_hz, delay_s, output_hz=OUTPUT_HZ):
    """rms time error of a chain of gates of the given delay, at the ring's own jitter per delay.

    A white-FM ring of L(f) = L1 (f1 / f)^2 accumulates c t of time error variance in t, with
    c = L1 f1^2 / f0^2.
    """
    if not np.isfinite(ring_white_dbc) or delay_s < 0:
        raise ValueError("ring level or delay is not usable")
    diffusion = 10 ** (ring_white_dbc / 10) * offset_hz ** 2 / output_hz ** 2
    return float(np.sqrt(diffusion * delay_s) * 1e12)


def rj_budget(lsb_ps, ring, gain, n, dt_fine_ps, refdiv_ps, gear="slow", quantiser="mid_riser",
              output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ, band_hz=BAND_HZ):
    """rj_ps and its terms (ps rms over band_hz), an estimate from simulated sensitivities and
    device noise through the linear loop.

    The loop runs with the gains the logic sets from its GAIN code and K = GAIN / 256. The TDC's
    quantisation and the reference buffer and divider enter at the phase detector and pass the
    closed loop; the ring's phase noise and the fine code's shaped error enter at the DCO and
    pass the error transfer.
    """
    k = gain / 256
    kp, ki = loop.gains_from_code(gain, gear)
    closed = lambda f: loop.closed_loop(f, k, kp, ki, reference_hz)
    error = lambda f: loop.error_transfer(f, k, kp, ki, reference_hz)
    scale = _time_scale(output_hz)
    tdc_sigma = np.sqrt(QUANTISER_VARIANCE[quantiser]) * lsb_ps
    parts = {
        "tdc_ps": band_ps(white_time_density(tdc_sigma, reference_hz), closed, band_hz),
        "ring_ps": band_ps(lambda f: ring(f) * scale ** 2, error, band_hz),
        "fine_ps": band_ps(white_time_density(fine_shaping_sigma_ps(n, dt_fine_ps), reference_hz), error, band_hz),
        "refdiv_ps": band_ps(white_time_density(refdiv_ps, reference_hz), closed, band_hz),
    }
    parts["rj_ps"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts


def ring_sequence(ring, cycles, seed, output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ):
    """Seeded edge time error (ps) of the free ring, one sample a reference cycle.

    The record is shaped in frequency so that its spectrum is the ring's own up to half
    the reference rate; the bins below reference_hz / cycles are left empty.
    """
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(cycles, 1 / reference_hz)
    density = np.zeros_like(frequency)
    density[1:] = ring(frequency[1:]) * _time_scale(output_hz) ** 2
    amplitude = np.sqrt(density * reference_hz * cycles / 4)
    spectrum = amplitude * (generator.standard_normal(len(frequency))
                            + 1j * generator.standard_normal(len(frequency)))
    if cycles % 2 == 0:
        spectrum[-1] = amplitude[-1] * np.sqrt(2) * generator.standard_normal()
    return np.fft.irfft(spectrum, cycles)


FINE_CODES = (None, "round", "sigma_delta")


def cycle_run(lsb_ps, ring, k=0.5, gear="slow", quantiser="mid_riser", cycles=CYCLES, seed=SEED,
              fine_code=None, code_offset=0.0, output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ):
    """Cycle-by-cycle run of the tracking loop; edge time error (ps) after settling.

    The code from the sample at cycle n reaches the DCO at n + 1.5, so each cycle
    integrates half of the previous code and half of the one before it. fine_code sets
    what the DCO receives: the filter output itself (None), the nearest whole code, or a
    first-order sigma-delta of it. code_offset is the code, from the integrator's
    preload, that the ring needs to stay on frequency.
    """
    if fine_code not in FINE_CODES:
        raise ValueError(f"fine_code must be one of {FINE_CODES}, got {fine_code!r}")
    kp, ki = loop.gains_from_k(k, gear)
    law = QUANTISERS[quantiser]
    total = cycles + SETTLE_CYCLES
    ring_ps = ring_sequence(ring, total, seed, output_hz, reference_hz)
    step_ps = 0.5 * k * lsb_ps

    error = np.empty(total)
    control_ps = 0.0
    integral = code_offset / ki
    residue = 0.0
    previous = older = code_offset
    for n in range(total):
        error[n] = control_ps + ring_ps[n]

        phase = -error[n] / lsb_ps
        reading = phase if law is None else float(law(phase, 1.0))
        integral += reading
        code = kp * reading + ki * integral
        if fine_code == "round":
            code = float(np.round(code))
        elif fine_code == "sigma_delta":
            wanted = code + residue
            code = float(np.floor(wanted))
            residue = wanted - code

        control_ps += step_ps * (previous + older - 2 * code_offset)
        older, previous = previous, code
    return error[SETTLE_CYCLES:]


def band_rms_ps(error_ps, reference_hz=loop.REFERENCE_HZ, band_hz=BAND_HZ):
    """rms of an edge time error record over band_hz, from a Welch spectrum."""
    frequency, density = welch(error_ps, fs=reference_hz, window="hann", nperseg=8192,
                               detrend="constant")
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    return float(np.sqrt(np.sum(density[inside]) * (frequency[1] - frequency[0])))


def rj_ps(lsb_ps, ring, k=0.5, gear="slow", quantiser="mid_riser", cycles=CYCLES, seed=SEED,
          fine_code=None, code_offset=0.0, output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ):
    """Larger of the linear budget and the cycle run, for the TDC and ring alone.

    The bench's rj_ps comes from rj_budget, an estimate from simulated sensitivities and device
    noise; this pair stays as the cycle run's cross-check of the linear loop.
    """
    budget = linear_budget(lsb_ps, ring, k, gear, quantiser, output_hz, reference_hz)
    record = cycle_run(lsb_ps, ring, k, gear, quantiser, cycles, seed, fine_code, code_offset,
                       output_hz, reference_hz)
    run_ps = band_rms_ps(record, reference_hz)
    return {
        "rj_ps": max(budget["total_ps"], run_ps),
        "tdc_ps": budget["tdc_ps"],
        "ring_ps": budget["ring_ps"],
        "linear_ps": budget["total_ps"],
        "cycle_ps": run_ps,
    }


def plot_phase_noise(path, lsb_ps, ring, k=0.5, gear="slow", quantiser="mid_riser",
                     output_hz=OUTPUT_HZ, reference_hz=loop.REFERENCE_HZ, record_ps=None):
    """Output phase noise by source, as a PNG at path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(BAND_HZ[0], BAND_HZ[1], 801)
    spectra = output_spectra(frequency, lsb_ps, ring, k, gear, quantiser, output_hz, reference_hz)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    labels = {"ring_open": "ring, open loop", "ring": "ring through 1/(1+L)",
              "tdc": f"TDC quantisation, {lsb_ps:g} ps LSB"}
    for source, label in labels.items():
        axes.semilogx(frequency, 10 * np.log10(spectra[source] / 2), label=label)
    total = spectra["tdc"] + spectra["ring"]
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", label="total, linear")
    if record_ps is not None:
        run_f, run_density = welch(record_ps, fs=reference_hz, window="hann", nperseg=8192)
        keep = run_f >= BAND_HZ[0]
        run_phase = run_density[keep] / _time_scale(output_hz) ** 2
        axes.semilogx(run_f[keep], 10 * np.log10(run_phase / 2), color="0.6", lw=0.8,
                      label="cycle run")
    # the TDC term has a null at half the reference rate, so the scale is fixed from the total
    top = 10 * np.log10(max(spectra["ring_open"].max(), total.max()) / 2) + 5
    axes.set_ylim(top - 70, top)
    axes.set_xlabel("offset from carrier (Hz)")
    axes.set_ylabel(f"L(f) at {output_hz / 1e6:g} MHz (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
