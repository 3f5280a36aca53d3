from pathlib import Path

from rangecount.spice import SimulationError

LEVELS = {"0": 0, "1": 1}


def read_table(path, names):
    """Rows of an eprint table as (time, {name: 0, 1 or None})."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        if len(fields) != len(names) + 1:
            raise SimulationError(f"{path.name}: row at {time:g} has {len(fields) - 1} values, "
                                  f"expected {len(names)}")
        rows.append((time, {name: LEVELS.get(value[:1]) for name, value in zip(names, fields[1:])}))
    if not rows:
        raise SimulationError(f"{path.name} holds no events")
    return rows


def rising(rows, name):
    edges, last = [], None
    for time, values in rows:
        value = values[name]
        if value == 1 and last == 0:
            edges.append(time)
        last = value
    return edges


def falling(rows, name):
    edges, last = [], None
    for time, values in rows:
        value = values[name]
        if value == 0 and last == 1:
            edges.append(time)
        last = value
    return edges


def value_at(rows, name, time):
    """Value of a line just after time (the last row at or before it)."""
    value = None
    for row_time, values in rows:
        if row_time > time:
            break
        value = values[name]
    return value


def final(rows):
    return rows[-1][1]


def tdc_stages(cnt, ph):
    """Window in stage delays from the counter and phase bits, bit 0 first."""
    count = sum(bit << j for j, bit in enumerate(cnt))
    ring = len(ph)
    ones = sum(ph)
    if ph[0] == 1:
        k = ones
    elif ones == 0:
        k = 0
    else:
        k = 2 * ring - ones
    return 2 * ring * count + k


def phase_errors(ref_edges, div_edges, period):
    """Time of each divided edge against its nearest reference edge (positive when div lags)."""
    errors = []
    for div_time in div_edges:
        nearest = min(ref_edges, key=lambda ref_time: abs(ref_time - div_time))
        error = div_time - nearest
        if abs(error) <= 0.5 * period:
            errors.append((nearest, error))
    return errors
