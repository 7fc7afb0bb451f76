import sys

import numpy as np

from measure.system import crossings
from measure.wrdata import MeasureError, emit, read_table, run_folder

# cycles start this long after en rises, so the loop and the bias have left power-down
SETTLE = 1e-6

PAIRS = {
    "p1": ("v(xdut.p1)", "v(xdut.p1b)"),
    "p1e": ("v(xdut.p1e)", "v(xdut.p1eb)"),
    "p2d": ("v(xdut.p2d)", "v(xdut.p2db)"),
    "p2v": ("v(xdut.p2v)", "v(xdut.p2vb)"),
    "pout": ("v(xdut.pout)", "v(xdut.poutb)"),
}
STROBE = "v(xdut.strobe)"
MODES = ("classic", "ratio")
COLUMNS = ["time", "v(vdda)", "v(clk)", "v(en)", STROBE] + [name for pair in PAIRS.values() for name in pair]

ORDERINGS = [
    "p1e_to_p1_open_ns",
    "p1_to_pout_ns",
    "pout_to_p2_ns",
    "pout_to_p2_open_ns",
    "pout_to_p1e_ns",
    "p2_to_strobe_ns",
    "strobe_to_p1_ns",
    "p1e_to_p1_ns",
]


class Edges:
    """Crossings of every gate signal at one threshold."""

    def __init__(self, table, level):
        time = table["time"]
        self.up = {}
        self.down = {}
        for name in COLUMNS[2:]:
            self.up[name] = crossings(time, table[name], level)
            self.down[name] = crossings(time, table[name], level, rising=False)

    def first(self, times, start, stop):
        inside = times[(times >= start) & (times < stop)]
        return inside[0] if inside.size else None

    def last(self, times, start, stop):
        inside = times[(times >= start) & (times < stop)]
        return inside[-1] if inside.size else None

    def closing(self, pair, start, stop, bound):
        """A transmission gate starts to close when either half crosses, and is closed when both have."""
        true, complement = PAIRS[pair]
        times = [self.first(self.up[true], start, stop), self.first(self.down[complement], start, stop)]
        if None in times:
            return None
        return min(times) if bound == "start" else max(times)

    def opening(self, pair, start, stop, bound):
        true, complement = PAIRS[pair]
        times = [self.last(self.down[true], start, stop), self.last(self.up[complement], start, stop)]
        if None in times:
            return None
        return min(times) if bound == "start" else max(times)


def required(value, what, start):
    if value is None:
        raise MeasureError(f"no {what} in the half cycle from {start * 1e6:.3f} us")
    return value


def clock_margins(table):
    """Least margin of each ordering in the cycle, in ns, with the count of cycles of each decision."""
    time = table["time"]
    level = 0.5 * float(np.mean(table["v(vdda)"]))
    enable = crossings(time, table["v(en)"], level)
    if enable.size == 0:
        raise MeasureError("en does not rise during the run")
    rises = crossings(time, table["v(clk)"], level)
    falls = crossings(time, table["v(clk)"], level, rising=False)
    edges = Edges(table, level)

    margins = {name: [] for name in ORDERINGS}
    cycles = {"p2d": 0, "p2v": 0}
    for rise in rises[rises >= enable[0] + SETTLE]:
        fall = falls[falls > rise]
        following = rises[rises > rise]
        if fall.size == 0 or following.size == 0 or following[0] < fall[0]:
            break
        fall, following = fall[0], following[0]

        # phase 2 half: p1e opens, then p1, pout closes, then the chosen p2 gate closes
        chosen = [pair for pair in ("p2d", "p2v") if edges.closing(pair, rise, fall, "start") is not None]
        if not chosen:
            raise MeasureError(f"neither p2d nor p2v closes in the half cycle from {rise * 1e6:.3f} us")
        for pair in chosen:
            cycles[pair] += 1
        p2_start = min(edges.closing(pair, rise, fall, "start") for pair in chosen)
        p1e_open = required(edges.opening("p1e", rise, fall, "end"), "p1e fall", rise)
        p1_opening = required(edges.opening("p1", rise, fall, "start"), "p1 fall", rise)
        p1_open = required(edges.opening("p1", rise, fall, "end"), "p1 fall", rise)
        pout_start = required(edges.closing("pout", rise, fall, "start"), "pout rise", rise)
        pout_closed = required(edges.closing("pout", rise, fall, "end"), "pout rise", rise)
        margins["p1e_to_p1_open_ns"].append(p1_opening - p1e_open)
        margins["p1_to_pout_ns"].append(pout_start - p1_open)
        margins["pout_to_p2_ns"].append(p2_start - pout_closed)

        # after phase 2: pout opens first, then the p2 gate opens and p1e closes, then the strobe, then p1
        pout_open = required(edges.opening("pout", fall, following, "end"), "pout fall", fall)
        p2_opening = min(required(edges.opening(pair, fall, following, "start"), f"{pair} fall", fall) for pair in chosen)
        p2_open = max(required(edges.opening(pair, fall, following, "end"), f"{pair} fall", fall) for pair in chosen)
        strobe_rise = required(edges.first(edges.up[STROBE], fall, following), "strobe rise", fall)
        strobe_fall = required(edges.last(edges.down[STROBE], fall, following), "strobe fall", fall)
        p1e_start = required(edges.closing("p1e", fall, following, "start"), "p1e rise", fall)
        p1e_closed = required(edges.closing("p1e", fall, following, "end"), "p1e rise", fall)
        p1_start = required(edges.closing("p1", fall, following, "start"), "p1 rise", fall)
        margins["pout_to_p2_open_ns"].append(p2_opening - pout_open)
        margins["pout_to_p1e_ns"].append(p1e_start - pout_open)
        margins["p2_to_strobe_ns"].append(strobe_rise - p2_open)
        margins["strobe_to_p1_ns"].append(p1_start - strobe_fall)
        margins["p1e_to_p1_ns"].append(p1_start - p1e_closed)

    if not margins["p1_to_pout_ns"]:
        raise MeasureError("no whole clock cycle after wake")
    for pair, count in cycles.items():
        if count == 0:
            raise MeasureError(f"no cycle with {pair}, so one decision went untested")

    figures = {name: min(values) * 1e9 for name, values in margins.items()}
    figures["gap_min_ns"] = min(figures.values())
    figures["bit0_cycles"] = cycles["p2d"]
    figures["bit1_cycles"] = cycles["p2v"]
    return figures


def both_modes(margins):
    """Figures of each balance with its suffix, and the least gap of either as gap_min_ns."""
    missing = [mode for mode in MODES if mode not in margins]
    if missing:
        raise MeasureError(f"no clock margins in the {', '.join(missing)} balance")
    figures = {"gap_min_ns": min(found["gap_min_ns"] for found in margins.values())}
    for mode, found in margins.items():
        figures.update({f"{name}_{mode}": value for name, value in found.items()})
    return figures


def main():
    try:
        margins = {mode: clock_margins(read_table(run_folder() / f"clock_wave_{mode}.txt", COLUMNS)) for mode in MODES}
        for name, value in both_modes(margins).items():
            emit(name, value)
    except MeasureError as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
