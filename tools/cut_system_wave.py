import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import system  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

COLUMNS = ["time", "v(clk)", "v(bit)", "v(rst_int)", "v(xdut.nint)", "v(xdut.vcm)"]
# every point this close to an edge of clk or rst_int, every second one of them, so that the
# crossings keep their sub-nanosecond times
NEAR_EDGE = 2e-9
NEAR_STRIDE = 2
STRIDE = 16


def cut(table, cycles):
    """The integrator reset cycle and the first counted cycles of a system run, decimated."""
    time = table["time"]
    half = 0.5 * float(np.max(table["v(clk)"]))
    rises = system.crossings(time, table["v(clk)"], half)
    falls = system.crossings(time, table["v(clk)"], half, rising=False)
    reset = system.reset_end(time, table["v(rst_int)"], half)
    edges = system.counting_edges(rises, reset, cycles)
    period = edges[1] - edges[0]
    first, last = edges[0] - 1.1 * period, edges[-1] + 0.1 * period
    inside = np.nonzero((time >= first) & (time <= last))[0]

    keep = np.zeros(time.size, dtype=bool)
    keep[inside[::STRIDE]] = True
    keep[inside[[0, -1]]] = True
    near = np.zeros(time.size, dtype=bool)
    for edge in np.concatenate([rises, falls, [reset]]):
        near |= np.abs(time - edge) < NEAR_EDGE
    near_inside = np.nonzero(near & (time >= first) & (time <= last))[0]
    keep[near_inside[::NEAR_STRIDE]] = True
    return np.column_stack([table[name][keep] for name in COLUMNS])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", type=Path, help="system_wave.txt of a system bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cycles", type=int, default=3)
    arguments = parser.parse_args()
    try:
        rows = cut(read_table(arguments.wave, COLUMNS), arguments.cycles)
    except MeasureError as error:
        print(f"cut_system_wave: {error}", file=sys.stderr)
        return 1
    np.savetxt(arguments.output, rows, fmt=["%.10e"] + ["%.7e"] * (len(COLUMNS) - 1),
               header=" ".join(COLUMNS), comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
