# Block tables

import math
from pathlib import Path


class TableError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: block table is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: block table is empty")

    # find the wanted columns in the header
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    if len(lines) < 2:
        raise TableError(f"{path}: block table has a header and no rows")

    # read every row as numbers
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        for name in names:
            text = fields[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is not finite: {text!r}")
            columns[name].append(value)
    return columns


def check_increasing(values, what):
    """Fail unless the values rise at every step."""
    if len(values) < 2:
        raise TableError(f"{what}: needs at least two points, has {len(values)}")
    for index in range(1, len(values)):
        if not values[index] > values[index - 1]:
            raise TableError(f"{what}: not monotonic at point {index} "
                             f"({values[index - 1]!r} then {values[index]!r})")
    return values


def check_not_rising(values, what):
    """Fail where the values rise; a flat run is allowed."""
    for index in range(1, len(values)):
        if values[index] > values[index - 1]:
            raise TableError(f"{what}: not monotonic at point {index} "
                             f"({values[index - 1]!r} then {values[index]!r})")
    return values


def bracket(x, xs, what):
    """Index pair around x in a rising list, and the share of the way to the upper one."""
    check_increasing(xs, what)
    if not xs[0] <= x <= xs[-1]:
        raise TableError(f"{what}: {x:.6g} lies outside the table ({xs[0]:.6g} to {xs[-1]:.6g})")
    if x in xs:
        return xs.index(x), xs.index(x), 0.0
    for upper in range(1, len(xs)):
        if x <= xs[upper]:
            return upper - 1, upper, (x - xs[upper - 1]) / (xs[upper] - xs[upper - 1])
    raise TableError(f"{what}: no interval holds {x!r}")


def interpolate(x, xs, ys, what):
    """Linear interpolation inside a rising table; outside it is an error."""
    low, high, share = bracket(x, xs, what)
    return ys[low] + share * (ys[high] - ys[low])
