import math

import numpy as np

from rangecount.cosim import LOGIC_DELAY
from rangecount.netlist import tap_count

TAPS = tap_count()
CODES = 256

# block figures of the architecture at tt, used until the block benches hand over their own
PLAN = {"t_cell": 70e-12, "t_0": 15 * 30e-12, "dt_fine": 0.75e-12, "t_lsb": 30e-12, "div_delay": 150e-12,
        "retime_delay": 120e-12}

# delay scale of the other corners against tt, from the 2.2 spread between ss and ff in the architecture
PLAN_SCALE = {"tt_027C_1v80": 1.0, "ss_125C_1v71": 1.48, "ff_n40C_1v89": 0.67}

# no bench measures the logic's clock-to-output; the model takes the delay that the
# transistor decks give the co-simulated logic, so both loops see one latency
FIXED = {
    "vdd": 1.8,
    "tdc_reset": 40e-12,
    "logic_delay": LOGIC_DELAY,
    "edge": 50e-12,
    "max_step": 100e-12,
}

THERMOMETER = 7
BINARY = 5
UNITS = tuple(f"w_u{k}" for k in range(THERMOMETER))
BITS = tuple(f"w_b{j}" for j in range(BINARY))
# the binary bits' gain with k units on, against none on
GAINS = tuple(f"g_u{k}" for k in range(1, THERMOMETER + 1))
LAW = ("t_cell", "t_0", "tap2", "tap3", "tapfine", "tapfine2") + UNITS + BITS + GAINS


class FitError(ValueError):
    def __init__(self, message, residual=None):
        super().__init__(message)
        self.residual = residual


def fine_lines(code):
    """Thermometer units (code >> 5) and the five binary bits of a fine code."""
    code = np.asarray(code).astype(int)
    return [code >> BINARY] + [(code >> j) & 1 for j in range(BINARY)]


def bit_gain(params, units):
    """The binary bits' gain at a count of units on: 1 with none on, g_uk with k on."""
    units = np.asarray(units)
    gains = np.array([1.0] + [params.get(name, 1.0) for name in GAINS])
    return gains[units.astype(int)]


def fine_load(params, code):
    """Period added by the fine code at tap 0: each line's own weight, as the bank is built,
    the binary bits' weights scaled by their gain at the count of units on.

    Unit k is on from code 32 (k + 1) up, so the units come in the order of the lines ft0 to ft6.
    The bits weigh 4 to 5% more with a unit on than with none at ff (DCO tables of the sign-off
    run of c1083e9, read back from its sweep waveforms; schematic), which a sum of fixed weights
    puts into the carries instead.
    """
    if UNITS[0] not in params:
        return np.asarray(code, dtype=float) * params["dt_fine"]
    units, *bits = fine_lines(code)
    return (sum(params[name] * (units > k) for k, name in enumerate(UNITS))
            + bit_gain(params, units) * sum(params[name] * bit for name, bit in zip(BITS, bits)))


def period_law(params, tap, code):
    tap = np.asarray(tap, dtype=float)
    return (2.0 * (tap * params["t_cell"] + params["t_0"])
            + params.get("tap2", 0.0) * tap ** 2 + params.get("tap3", 0.0) * tap ** 3
            + fine_scale(params, tap) * fine_load(params, code))


def fine_scale(params, tap):
    """The fine load's scaling with the tap, quadratic because the shortest rings in use carry a
    larger fine span than the rest (at ss 374 ps at tap 1 against 366 to 368 ps from tap 3 on,
    DCO bench on the schematic)."""
    tap = np.asarray(tap, dtype=float)
    return 1.0 + params.get("tapfine", 0.0) * tap + params.get("tapfine2", 0.0) * tap ** 2


def table_rows(dco_table):
    """(tap, code, period) rows from a mapping {(tap, code): period} or from rows."""
    if isinstance(dco_table, dict):
        rows = [(tap, code, period) for (tap, code), period in dco_table.items()]
    else:
        rows = [tuple(row) for row in dco_table]
    if not rows or any(len(row) != 3 for row in rows):
        raise FitError("DCO table needs (tap, code, period) rows")
    try:
        array = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"DCO table holds a value that is not a number: {error}") from error
    return array


def check_table(array):
    taps, codes, periods = array.T
    if not np.all(np.isfinite(array)):
        raise FitError("DCO table holds a missing or infinite value")
    if np.any(taps != np.round(taps)) or np.any((taps < 0) | (taps >= TAPS)):
        raise FitError("DCO table has a tap outside 0 to K-1")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise FitError("DCO table has a fine code outside 0 to 255")
    if np.any((periods < 100e-12) | (periods > 100e-9)):
        raise FitError("DCO table has a period outside 0.1 to 100 ns (units must be seconds)")
    pairs = {(tap, code) for tap, code in zip(taps, codes)}
    if len(pairs) != len(array):
        raise FitError("DCO table repeats a tap and code")
    if len(set(taps)) < 3:
        raise FitError("DCO table needs at least three taps")

    # period must rise with the tap at each code and with the code at each tap
    for key, other in ((0, 1), (1, 0)):
        for value in set(array[:, other]):
            group = array[array[:, other] == value]
            group = group[np.argsort(group[:, key])]
            if len(group) > 1 and np.any(np.diff(group[:, 2]) <= 0):
                name = "tap" if key == 0 else "fine code"
                raise FitError(f"DCO period does not rise with the {name} (at {value:g})")


def contiguous_taps(array):
    """Rows of the longest run of adjacent taps; the range ends, measured on their own, are left out."""
    taps = sorted(set(array[:, 0].astype(int)))
    runs, current = [], [taps[0]]
    for tap in taps[1:]:
        if tap == current[-1] + 1:
            current.append(tap)
        else:
            runs.append(current)
            current = [tap]
    runs.append(current)
    keep = max(runs, key=len)
    if len(keep) < 3:
        raise FitError("DCO table needs at least three adjacent taps")
    return array[np.isin(array[:, 0].astype(int), keep)]


def _line_columns(codes, scale_fine):
    units, *bits = fine_lines(codes)
    columns = {name: (units > k) * scale_fine for k, name in enumerate(UNITS)}
    columns.update({name: bit * scale_fine for name, bit in zip(BITS, bits)})
    return columns


def _solve(columns, periods):
    """Least squares for the named columns; a matrix short of full rank fails."""
    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    rank = np.linalg.matrix_rank(matrix / scale)
    if rank < len(names):
        raise FitError(f"DCO table sets only {rank} of the {len(names)} terms {', '.join(names)} apart; "
                       "its codes must switch every fine line on its own")
    solution, *_ = np.linalg.lstsq(matrix / scale, periods, rcond=None)
    return dict(zip(names, solution / scale))


def _tap_columns(taps):
    distinct_taps = len(set(taps))
    columns = {"t_cell": 2.0 * taps, "t_0": 2.0 * np.ones_like(taps)}
    if distinct_taps >= 5:
        columns["tap2"] = taps ** 2
    if distinct_taps >= 7:
        columns["tap3"] = taps ** 3
    return columns


def swept_tap(array):
    """The tap with the most fine codes (the lowest of equals), where the lines' weights are fitted."""
    taps = array[:, 0]
    counts = {tap: len(set(array[taps == tap, 1])) for tap in sorted(set(taps))}
    return max(counts, key=lambda tap: (counts[tap], -tap))


def gains_set_apart(codes):
    """Unit counts at which the table holds two codes or more, which then differ in their bits
    alone, so the bits' gain there is fitted; elsewhere it stays 1."""
    codes = np.asarray(sorted(set(np.asarray(codes).astype(int))))
    units = codes >> BINARY
    return [k for k in range(1, THERMOMETER + 1) if np.count_nonzero(units == k) >= 2]


def line_weights(array):
    """Each fine line's own weight and the bits' gains at the swept tap, from its rows alone.

    The sweep's single-code steps pin every carry there. Fitted jointly with the other taps,
    where only codes 0 and 255 are run, the tap terms' misfit of a few tenths of a ps leaked
    into the lines; and with fixed bit weights the bits' larger weight with units on went into
    the carries. At ff the law's carries at the swept tap came out 0.33 to 1.31 ps against
    0.72 to 0.81 ps measured (DCO tables of the sign-off run of c1083e9, schematic), and the
    model's K at the lock code of N = 12 read 25% above the calibrated one.
    """
    from scipy.optimize import least_squares

    tap = swept_tap(array)
    rows = array[array[:, 0] == tap]
    codes, periods = rows[:, 1].astype(int), rows[:, 2]
    columns = {"offset": np.ones(len(rows)), **_line_columns(codes, 1.0)}
    linear = _solve(columns, periods)
    fitted = gains_set_apart(codes)
    names = list(columns)[1:]
    if not fitted:
        return tap, {name: linear[name] for name in names}

    def law_of(x):
        law = dict(zip(names, x[1:1 + len(names)] * 1e-12))
        law.update({f"g_u{k}": value for k, value in zip(fitted, x[1 + len(names):])})
        return law

    def misfit(x):
        return (x[0] + fine_load(law_of(x), codes) * 1e12) - periods * 1e12

    start = np.array([linear["offset"] * 1e12] + [linear[name] * 1e12 for name in names] + [1.0] * len(fitted))
    solved = least_squares(misfit, start, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not solved.success or not np.all(np.isfinite(solved.x)):
        raise FitError(f"the fine lines' weights and gains at tap {tap:g} did not converge: {solved.message}")
    law = law_of(solved.x)
    law.update({name: 1.0 for name in GAINS if name not in law})
    return tap, law


def _linear_law(array, tapfine, tapfine2=0.0, lines=None):
    """Tap terms by least squares, with the fine load's tap scaling given and the lines'
    weights at the swept tap (lines, from line_weights) scaled back to tap 0."""
    taps, codes, periods = array.T
    tap, weights = lines if lines is not None else line_weights(array)
    shape = {"tapfine": tapfine, "tapfine2": tapfine2}
    law = {name: 1.0 if name in GAINS else 0.0 for name in LAW}
    law.update({name: value / float(fine_scale(shape, tap)) if name not in GAINS else value
                for name, value in weights.items()})
    law.update(shape)
    load = fine_scale(law, taps) * fine_load(law, codes)
    law.update(_solve(_tap_columns(taps), periods - load))
    return law


def fit_law(array):
    """The lines' weights from the swept tap (line_weights), then least squares for the tap
    terms, with the fine load's scaling with the tap (tapfine, and tapfine2 on five taps or
    more) found by a search around the linear solve."""
    from scipy.optimize import minimize, minimize_scalar

    if len(set(array[:, 1])) < 2:
        raise FitError("DCO table needs at least two fine codes")
    lines = line_weights(array)

    def cost(tapfine, tapfine2=0.0):
        law = _linear_law(array, tapfine, tapfine2, lines)
        return float(np.sum((array[:, 2] - period_law(law, array[:, 0], array[:, 1])) ** 2))

    best = minimize_scalar(cost, bounds=(-0.05, 0.05), method="bounded",
                           options={"xatol": 1e-9, "maxiter": 200})
    tapfine, tapfine2 = float(best.x), 0.0
    if len(set(array[:, 0])) >= 5:
        # tapfine2 searched in units of 1e-4, so both terms move a span by similar amounts
        curved = minimize(lambda x: cost(x[0], x[1] * 1e-4), [tapfine, 0.0], method="Nelder-Mead",
                          options={"xatol": 1e-9, "fatol": 0.0, "maxiter": 2000})
        if curved.fun < best.fun:
            tapfine, tapfine2 = float(curved.x[0]), float(curved.x[1]) * 1e-4
    law = _linear_law(array, tapfine, tapfine2, lines)
    law["dt_fine"] = float(fine_load(law, 255) / 255)
    law["swept_tap"] = float(lines[0])
    return law


def tdc_fit(tdc):
    """The TDC model's transfer sign and its load and clear times from the TDC bench.

    tdc holds sign (1 when codes rise with the divided clock's delay), load (the hold register
    closing), clear_start and clear_end, in seconds after the window closes. The clear must end
    within a reference period.
    """
    try:
        sign = float(tdc["sign"])
        times = [float(tdc[name]) for name in ("load", "clear_start", "clear_end")]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"TDC sign, load or clear missing or not a number: {error}") from error
    if sign not in (1.0, -1.0):
        raise FitError(f"TDC sign must be 1 or -1, got {sign}")
    load, start, end = times
    if not all(math.isfinite(time) for time in times) or not 0 < load < start < end < 20e-9:
        raise FitError(f"TDC load {load} s and clear {start} to {end} s are not in order within a period")
    return {"tdc_sign": sign, "tdc_load": load, "tdc_clear_start": start, "tdc_clear_end": end}


def fit(dco_table, tdc, div, taps=None):
    """Model parameters from the DCO code table, the TDC figures and the divider figures.

    dco_table holds (tap, code, period in s) rows, tdc needs t_lsb, and with sign, load,
    clear_start and clear_end the TDC's transfer sign and timing too (tdc_fit), and div needs
    delay and retime_delay (the retime register's clock-to-q). The law must reproduce every row of the
    contiguous taps to two fine steps, or the fit fails. The bench's periods scatter by about
    one fine step (1 ps at tt), so a tighter bound would reject the bench rather than the law;
    the residual is kept as fit_residual, and a FitError for the bound carries it too.

    taps, the first and last tap whose band meets the range, limits the fit and its bound to
    the taps that the loop locks at. The shortest ring follows the cubic in the tap poorly: at ss
    a law through taps 0 to 12 missed tap 0 by 7.4 ps and bent away from the taps in use (DCO
    bench on the schematic).
    """
    array = table_rows(dco_table)
    check_table(array)
    if taps is not None:
        first, last = taps
        if not 0 <= first < last < TAPS or not {first, last} <= set(array[:, 0].astype(int)):
            raise FitError(f"taps in use {first} to {last} are not in the DCO table")
        array = array[(array[:, 0] >= first) & (array[:, 0] <= last)]
    array = contiguous_taps(array)
    law = fit_law(array)

    if (not law["dt_fine"] > 0 or not law["t_cell"] > 0 or not law["t_0"] > 0
            or not min(law[name] for name in UNITS) > 0):
        raise FitError(f"fitted law is not physical: {law}")
    residual = array[:, 2] - period_law(law, array[:, 0], array[:, 1])
    worst = float(np.max(np.abs(residual)))
    step = float(min(law["w_b0"], law["dt_fine"]))
    if worst > 2.0 * step:
        raise FitError(f"DCO law misses the table by {worst * 1e12:.3f} ps, "
                       f"more than two {step * 1e12:.3f} ps fine steps", residual=worst)

    try:
        t_lsb = float(tdc["t_lsb"])
        delay = float(div["delay"])
        retime = float(div["retime_delay"])
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"TDC or divider figure missing or not a number: {error}") from error
    if not 5e-12 < t_lsb < 200e-12 or not math.isfinite(t_lsb):
        raise FitError(f"TDC stage delay {t_lsb} s is not plausible")
    if not 1e-12 < delay < 2e-9:
        raise FitError(f"divider delay {delay} s is not plausible")
    if not 10e-12 < retime < 2e-9:
        raise FitError(f"retime clock-to-q {retime} s is not plausible")

    params = dict(FIXED)
    if "sign" in tdc:
        params.update(tdc_fit(tdc))
    params.update({name: float(value) for name, value in law.items()})
    params.update({"t_lsb": t_lsb, "div_delay": delay, "retime_delay": retime, "fit_residual": worst,
                   "fine_step": step})
    return params


def plan_table(corner_name="tt_027C_1v80", taps=range(TAPS),
               codes=(0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 160, 192, 224, 255)):
    scale = PLAN_SCALE[corner_name]
    law = {"t_cell": PLAN["t_cell"] * scale, "t_0": PLAN["t_0"] * scale, "dt_fine": PLAN["dt_fine"] * scale}
    return [(tap, code, float(period_law(law, tap, code))) for tap in taps for code in codes]


def plan_parameters(corner_name="tt_027C_1v80"):
    """Parameters from the plan's numbers, scaled to the corner, until the block benches exist."""
    scale = PLAN_SCALE[corner_name]
    return fit(plan_table(corner_name), {"t_lsb": PLAN["t_lsb"] * scale},
               {"delay": PLAN["div_delay"] * scale, "retime_delay": PLAN["retime_delay"] * scale})


def gain_code(params, n):
    """GAIN register value: K in 1/256 LSB per fine code per reference cycle."""
    return int(round(256 * n * params["dt_fine"] / params["t_lsb"]))


# The committed model is this run's model when the law agrees term by term: the period at fine
# code 0 of every tap, and the period that each fine line adds at every tap, the binary bits at
# every count of units on. Each term is compared on its own, so a 2% change in one line's weight
# reads 2% and is not lost in the whole period. Every tap is taken, because the logic's search
# visits taps outside those that the law is fitted on. The TDC step and the divider and retime
# delays are the other parameters that the logic bench's plant takes from a fit.
COMMITTED_DELAYS = ("t_lsb", "div_delay", "retime_delay")


def law_terms(params, law=period_law):
    """Named terms of the law as the logic drives it."""
    terms = {}
    for tap in range(TAPS):
        terms[f"period at tap {tap}, fine code 0"] = float(law(params, tap, 0))
        for k in range(THERMOMETER):
            terms[f"unit {k} at tap {tap}"] = float(law(params, tap, 32 * (k + 1)) - law(params, tap, 32 * k))
        for units in range(THERMOMETER + 1):
            base = float(law(params, tap, 32 * units))
            for j in range(BINARY):
                terms[f"bit {j} with {units} units at tap {tap}"] = float(law(params, tap, 32 * units + (1 << j))) - base
    return terms


def committed_difference(ours, committed, law=period_law):
    """Largest relative difference of this run's fit from the committed parameters, over the
    law's terms and the delays, and the term where it lies. A parameter missing or not a finite
    number, or a term of the committed law that is not positive, fails."""
    sides = {}
    for name, params in (("this run's fit", ours), ("the committed parameters", committed)):
        if not isinstance(params, dict):
            raise FitError(f"{name} are not a table of parameters")
        # terms that an older law leaves out take the law's defaults
        needed = ("t_cell", "t_0") + COMMITTED_DELAYS
        for key in set(needed) | (set(params) & set(LAW + ("dt_fine",))):
            value = params.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{name} hold no number for {key} ({value!r})")
        try:
            sides[name] = {**law_terms(params, law), **{key: float(params[key]) for key in COMMITTED_DELAYS}}
        except KeyError as error:
            raise FitError(f"{name} lack the law's {error}") from error
    mine, theirs = sides.values()
    worst, where = 0.0, ""
    for term, value in theirs.items():
        if not value > 0:
            raise FitError(f"the committed parameters give {term} as {value!r}, not a positive time")
        difference = abs(mine[term] / value - 1)
        if not math.isfinite(difference):
            raise FitError(f"this run's fit gives {term} as {mine[term]!r}")
        if difference > worst or not where:
            worst, where = difference, term
    return worst, where
