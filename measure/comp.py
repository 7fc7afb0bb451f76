import sys

import numpy as np

from measure.wrdata import MeasureError, emit, read_table, run_folder

COLUMNS = ["time", "v(inp)", "v(inn)", "step", "v(strobe)", "v(bit)", "v(bitb)"]
# the input is read just before the strobe edge, the kickback at the end of the strobe window,
# and the bit once the strobe has fallen and the latch holds it
BEFORE = 1e-9
SETTLED = 20e-9
LEAST_PER_SIGN = 4


def edges(time, value, threshold, rising):
    above = value >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def decisions(table):
    time = table["time"]
    strobe = table["v(strobe)"]
    supply = strobe.max()
    if supply - strobe.min() < 1.0:
        raise MeasureError("strobe does not swing")
    half = supply / 2
    rises = edges(time, strobe, half, True)
    falls = edges(time, strobe, half, False)

    def at(name, instant):
        if not (time[0] <= instant <= time[-1]):
            raise MeasureError(f"{instant:g} s is outside the run {time[0]:g}..{time[-1]:g} s")
        return float(np.interp(instant, time, table[name]))

    results = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"the strobe that rises at {rise:g} s never falls")
        fall = later[0]
        step = at("step", rise - BEFORE)
        if step == 0:
            raise MeasureError(f"no input step at the strobe of {rise:g} s")
        held = at("v(inp)", rise - BEFORE) - at("v(inn)", rise - BEFORE)
        kick = at("v(inp)", fall - BEFORE) - at("v(inp)", rise - BEFORE)
        bit = at("v(bit)", fall + SETTLED)
        bitb = at("v(bitb)", fall + SETTLED)
        if (bit > half) == (bitb > half):
            decided = None
        else:
            decided = 1 if bit > half else -1
        results.append({"sign": 1 if step > 0 else -1, "held": held, "kick": kick, "decided": decided})
    return results


def figures(results):
    signs = [result["sign"] for result in results]
    for sign in (1, -1):
        if signs.count(sign) < LEAST_PER_SIGN:
            raise MeasureError(f"{signs.count(sign)} decisions of sign {sign:+d}, fewer than {LEAST_PER_SIGN}")
    if any(a == b for a, b in zip(signs, signs[1:])):
        raise MeasureError("two decisions of the same sign follow each other")
    wrong = sum(result["decided"] != result["sign"] for result in results)
    held = [result["held"] * result["sign"] for result in results]
    kicks = [result["kick"] for result in results]
    worst_kick = max(kicks, key=abs)
    return {
        "wrong_decisions": wrong,
        "decisions": len(results),
        "kickback_mv": worst_kick * 1e3,
        "held_input_min_mv": min(held) * 1e3,
        "held_input_max_mv": max(held) * 1e3,
    }


def main():
    try:
        table = read_table(run_folder() / "comp.txt", COLUMNS)
        for name, value in figures(decisions(table)).items():
            emit(name, value)
    except MeasureError as error:
        print(f"comp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
