import sys

import numpy as np

from measure.wrdata import MeasureError, emit, read_table, run_folder, window_mean

# five clock cycles each, the first from 4 us after the controller's reset and the second
# from 3.8 us after the macro's balance pin rises
WINDOWS = {"classic": (6e-6, 11e-6), "ratio": (15e-6, 20e-6)}
COLUMNS = ["time", "i(vdda)", "i(vccd)", "v(en)"]


def supply_current(table, column, window):
    # ngspice counts a source's current into its positive node, so a load reads negative
    return -window_mean(table["time"], table[column], *window)


def check_powered_down(table, window):
    """en must stay low through the window, or the controller has woken the macro."""
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    level = table["v(en)"][inside]
    if level.size == 0:
        raise MeasureError("no samples of en in the window")
    if np.max(level) > 0.3:
        raise MeasureError(f"en reaches {np.max(level):.3g} V in power-down")


def main():
    try:
        table = read_table(run_folder() / "sleep_supply.txt", COLUMNS)
        found = {}
        for state, window in WINDOWS.items():
            check_powered_down(table, window)
            found[state] = (supply_current(table, "i(vdda)", window), supply_current(table, "i(vccd)", window))
    except MeasureError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    for state, (macro, controller) in found.items():
        emit(f"idd_macro_{state}_ua", macro * 1e6)
        emit(f"idd_ctrl_{state}_ua", controller * 1e6)
    worst = max(found, key=lambda state: sum(found[state]))
    macro, controller = found[worst]
    emit("idd_macro_ua", macro * 1e6)
    emit("idd_ctrl_ua", controller * 1e6)
    emit("idd_ua", (macro + controller) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
