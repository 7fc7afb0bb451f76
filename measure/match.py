import sys

import numpy as np

from measure.wrdata import MeasureError, emit, run_folder

RATIO = 8


def read_currents(path):
    """Read the two hold-source currents from a one-point wrdata file."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path} holds {len(lines)} lines, not a header and one point")
    names, fields = lines
    if len(names) != len(fields):
        raise MeasureError(f"{path} has {len(fields)} fields for {len(names)} names")
    try:
        row = dict(zip(names, (float(field) for field in fields)))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    for name in ("i_high", "i_low"):
        if name not in row or not np.isfinite(row[name]):
            raise MeasureError(f"{path} has no finite {name}")
    return row["i_high"], row["i_low"]


def ratio_error_pct(i_high, i_low):
    if i_high <= 0 or i_low <= 0:
        raise MeasureError(f"mirror currents {i_high:g} A and {i_low:g} A are not both sourced")
    return (i_high / (RATIO * i_low) - 1) * 100


def main():
    try:
        i_high, i_low = read_currents(run_folder() / "match.txt")
        emit("i_qh_ua", i_high * 1e6)
        emit("i_ql_ua", i_low * 1e6)
        emit("ratio_error_pct", ratio_error_pct(i_high, i_low))
    except MeasureError as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
