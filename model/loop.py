import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 50e6

GEARS = {
    "fast": (0.30, 1 / 8),
    "slow": (0.20, 1 / 64),
}


def gains_from_k(k, gear, fraction_bits=None):
    """Kp and Ki (codes per LSB) for the gear's loop gain G = Kp K and ratio Ki/Kp."""
    if k <= 0:
        raise ValueError(f"oscillator gain must be positive, got {k}")
    loop_gain, ratio = GEARS[gear]
    kp = loop_gain / k
    ki = kp * ratio
    if fraction_bits is not None:
        step = 2.0 ** -fraction_bits
        kp = round(kp / step) * step
        ki = round(ki / step) * step
    return kp, ki


# The logic's gains (Logic, Loop filter): from GAIN = 256 K it forms R = 2^20 / GAIN, takes the
# target 2 G R with four fraction bits (G R / 8 in 1/1024 code per half step) and holds Kp as the
# sum of three signed powers of two, each the one nearest to what the terms before it leave.
TERM_MULTIPLIERS = {"fast": 2458, "slow": 1638}
TERM_FRACTION = 4


def shift_terms(target, count=3):
    """Signed powers of two (in 1/1024 code per half step) whose sum approximates target / 16."""
    terms = []
    rest = int(target)
    for _ in range(count):
        size = abs(rest)
        power = 0
        for bit in range(1, 20):
            if size >> bit & 1:
                power = bit + (size >> (bit - 1) & 1)
        if power < TERM_FRACTION:
            continue
        term = 1 << (power - TERM_FRACTION)
        terms.append(-term if rest < 0 else term)
        rest += (1 << power) if rest < 0 else -(1 << power)
    return terms


def gains_from_code(gain, gear):
    """Kp and Ki (codes per LSB) that the logic sets from its GAIN code in the given gear."""
    if not 8 <= gain <= 255:
        raise ValueError(f"GAIN {gain} outside 8 to 255")
    reciprocal = (1 << 20) // int(gain)
    target = reciprocal * TERM_MULTIPLIERS[gear] >> 12
    kp = 2 * sum(shift_terms(target)) / 1024
    return kp, kp * GEARS[gear][1]


def _z(frequency_hz, reference_hz):
    return np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / reference_hz)


def filter_response(z, kp, ki):
    return kp + ki / (1 - 1 / z)


def dco_response(z, k):
    """Output phase (LSB) per fine code, K = N dt_fine / t_lsb a reference cycle.

    The code from the sample at cycle n reaches the DCO at n + 1.5, so the next sample
    sees half a cycle of it and every later one a whole cycle.
    """
    return 0.5 * k * z ** -2 * (1 + 1 / z) / (1 - 1 / z)


def open_loop(frequency_hz, k, kp, ki, reference_hz=REFERENCE_HZ):
    z = _z(frequency_hz, reference_hz)
    return filter_response(z, kp, ki) * dco_response(z, k)


def closed_loop(frequency_hz, k, kp, ki, reference_hz=REFERENCE_HZ):
    """Reference (or TDC) to output phase, L / (1 + L)."""
    loop = open_loop(frequency_hz, k, kp, ki, reference_hz)
    return loop / (1 + loop)


def error_transfer(frequency_hz, k, kp, ki, reference_hz=REFERENCE_HZ):
    """Oscillator phase to output phase, 1 / (1 + L)."""
    return 1 / (1 + open_loop(frequency_hz, k, kp, ki, reference_hz))


def _grid(reference_hz):
    return np.linspace(reference_hz * 1e-5, reference_hz / 2, 20001)


def peaking_db(k, kp, ki, reference_hz=REFERENCE_HZ):
    response = np.abs(closed_loop(_grid(reference_hz), k, kp, ki, reference_hz))
    return float(20 * np.log10(max(response.max(), 1.0)))


def bandwidth_mhz(k, kp, ki, reference_hz=REFERENCE_HZ):
    """Closed-loop -3 dB frequency: the first fall below -3 dB after the peak."""
    grid = _grid(reference_hz)
    response = np.abs(closed_loop(grid, k, kp, ki, reference_hz))
    target = 10 ** (-3 / 20)
    below = np.nonzero(response[np.argmax(response):] < target)[0]
    if below.size == 0:
        raise ValueError("closed loop stays above -3 dB up to half the reference rate")
    index = np.argmax(response) + below[0]
    level = lambda f: abs(closed_loop(f, k, kp, ki, reference_hz)) - target
    return float(brentq(level, grid[index - 1], grid[index])) / 1e6


def poles(k, kp, ki):
    """Closed-loop poles in z, largest magnitude first.

    The characteristic polynomial is z^2 (z - 1)^2 + (K / 2) ((Kp + Ki) z - Kp) (z + 1).
    """
    plant = np.polymul([1, 0, 0], np.polymul([1, -1], [1, -1]))
    feedback = 0.5 * k * np.polymul([kp + ki, -kp], [1, 1])
    roots = np.roots(np.polyadd(plant, feedback))
    return roots[np.argsort(-np.abs(roots))]


def slowest_pole(k, kp, ki):
    return complex(poles(k, kp, ki)[0])


def dynamics(k, gear="slow", k_true=None, fraction_bits=None, reference_hz=REFERENCE_HZ, terms=False):
    """Bandwidth, peaking and slowest pole with gains set from k and the loop run at k_true.

    With terms, the gains are the logic's sums of shifts for GAIN = 256 k.
    """
    if terms:
        code = round(256 * k)
        if abs(code - 256 * k) > 1e-9:
            raise ValueError(f"k = {k} is not a GAIN code over 256")
        kp, ki = gains_from_code(code, gear)
    else:
        kp, ki = gains_from_k(k, gear, fraction_bits)
    plant = k if k_true is None else k_true
    pole = slowest_pole(plant, kp, ki)
    return {
        "bandwidth_mhz": bandwidth_mhz(plant, kp, ki, reference_hz),
        "peaking_db": peaking_db(plant, kp, ki, reference_hz),
        "slowest_pole": abs(pole),
        "stable": bool(abs(pole) < 1),
    }


def worst_dynamics(measured, gear="slow", fraction_bits=None, reference_hz=REFERENCE_HZ, terms=False):
    """Least and greatest bandwidth and greatest peaking over the divide ratios.

    measured holds (N, K_measured) or (N, K_measured, K_true). The logic sets its gains
    from K_measured, and the loop runs at K_true (the measured K when it is absent).
    """
    rows = []
    for entry in measured:
        ratio, k_measured = entry[0], entry[1]
        k_true = entry[2] if len(entry) > 2 else None
        if not 6 <= ratio <= 12:
            raise ValueError(f"divide ratio {ratio} outside 6 to 12")
        rows.append((ratio, dynamics(k_measured, gear, k_true, fraction_bits, reference_hz, terms)))
    if not rows:
        raise ValueError("no divide ratio given")
    if not all(row["stable"] for _, row in rows):
        unstable = [ratio for ratio, row in rows if not row["stable"]]
        raise ValueError(f"closed loop unstable at N = {unstable}")
    return {
        "bandwidth_min_mhz": min(row["bandwidth_mhz"] for _, row in rows),
        "bandwidth_max_mhz": max(row["bandwidth_mhz"] for _, row in rows),
        "peaking_max_db": max(row["peaking_db"] for _, row in rows),
    }
