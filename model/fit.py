import math

import numpy as np

from rangecount.netlist import tap_count

TAPS = tap_count()
CODES = 256

# block figures of the architecture at tt, used until the block benches hand over their own
PLAN = {"t_cell": 70e-12, "t_0": 15 * 30e-12, "dt_fine": 0.75e-12, "t_lsb": 30e-12, "div_delay": 150e-12}

# delay scale of the other corners against tt, from the 2.2 spread between ss and ff in the architecture
PLAN_SCALE = {"tt_027C_1v80": 1.0, "ss_125C_1v71": 1.48, "ff_n40C_1v89": 0.67}

FIXED = {
    "vdd": 1.8,
    "tdc_reset": 40e-12,
    "retime_delay": 120e-12,
    "logic_delay": 200e-12,
    "edge": 50e-12,
    "max_step": 100e-12,
}

LAW = ("t_cell", "t_0", "dt_fine", "tap2", "tap3", "fine2", "tapfine")


class FitError(ValueError):
    pass


def period_law(params, tap, code):
    tap = np.asarray(tap, dtype=float)
    code = np.asarray(code, dtype=float)
    return (2.0 * (tap * params["t_cell"] + params["t_0"]) + code * params["dt_fine"]
            + params.get("tap2", 0.0) * tap ** 2 + params.get("tap3", 0.0) * tap ** 3
            + params.get("fine2", 0.0) * code ** 2 + params.get("tapfine", 0.0) * tap * code)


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


def fit_law(array):
    taps, codes, periods = array.T
    columns = {"t_cell": 2.0 * taps, "t_0": 2.0 * np.ones_like(taps), "dt_fine": codes}
    distinct_taps = len(set(taps))
    distinct_codes = len(set(codes))
    if distinct_taps >= 5:
        columns["tap2"] = taps ** 2
    if distinct_taps >= 7:
        columns["tap3"] = taps ** 3
    if distinct_codes >= 3:
        columns["fine2"] = codes ** 2
    if distinct_codes >= 2 and distinct_taps >= 2:
        columns["tapfine"] = taps * codes
    if distinct_codes < 2:
        raise FitError("DCO table needs at least two fine codes")

    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])

    # scale columns so the solve is well conditioned
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, periods, rcond=None)
    solution = solution / scale
    law = {name: 0.0 for name in LAW}
    law.update(dict(zip(names, solution)))
    return law


def fit(dco_table, tdc, div):
    """Model parameters from the DCO code table, the TDC figures and the divider figures.

    dco_table holds (tap, code, period in s) rows, tdc needs t_lsb and div needs delay.
    The law must reproduce every row to a quarter of a fine step, or the fit fails.
    """
    array = table_rows(dco_table)
    check_table(array)
    law = fit_law(array)

    if not law["dt_fine"] > 0 or not law["t_cell"] > 0 or not law["t_0"] > 0:
        raise FitError(f"fitted law is not physical: {law}")
    residual = array[:, 2] - period_law(law, array[:, 0], array[:, 1])
    worst = float(np.max(np.abs(residual)))
    step = float(np.min(np.abs(period_law(law, array[:, 0], array[:, 1] + 1)
                               - period_law(law, array[:, 0], array[:, 1]))))
    if worst > 0.25 * step:
        raise FitError(f"DCO law misses the table by {worst * 1e12:.3f} ps, "
                       f"more than a quarter of the {step * 1e12:.3f} ps fine step")

    t_lsb = float(tdc["t_lsb"])
    delay = float(div["delay"])
    if not 5e-12 < t_lsb < 200e-12 or not math.isfinite(t_lsb):
        raise FitError(f"TDC stage delay {t_lsb} s is not plausible")
    if not 1e-12 < delay < 2e-9:
        raise FitError(f"divider delay {delay} s is not plausible")

    params = dict(FIXED)
    params.update({name: float(value) for name, value in law.items()})
    params.update({"t_lsb": t_lsb, "div_delay": delay, "fit_residual": worst, "fine_step": step})
    return params


def plan_table(corner_name="tt_027C_1v80", taps=range(TAPS), codes=(0, 64, 128, 192, 255)):
    scale = PLAN_SCALE[corner_name]
    law = {"t_cell": PLAN["t_cell"] * scale, "t_0": PLAN["t_0"] * scale, "dt_fine": PLAN["dt_fine"] * scale}
    return [(tap, code, float(period_law(law, tap, code))) for tap in taps for code in codes]


def plan_parameters(corner_name="tt_027C_1v80"):
    """Parameters from the plan's numbers, scaled to the corner, until the block benches exist."""
    scale = PLAN_SCALE[corner_name]
    return fit(plan_table(corner_name), {"t_lsb": PLAN["t_lsb"] * scale},
               {"delay": PLAN["div_delay"] * scale})


def gain_code(params, n):
    """GAIN register value: K in 1/256 LSB per fine code per reference cycle."""
    return int(round(256 * n * params["dt_fine"] / params["t_lsb"]))
