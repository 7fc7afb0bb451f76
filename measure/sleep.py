import sys

import numpy as np

from measure.wrdata import MeasureError, emit, read_table, run_folder, window_mean

# the supplies settle within 2 us of the controller's reset
WINDOW = (6e-6, 16e-6)
COLUMNS = ["time", "i(vdda)", "i(vccd)", "v(en)"]


def supply_current(table, column, window=WINDOW):
    # ngspice counts a source's current into its positive node, so a load reads negative
    return -window_mean(table["time"], table[column], *window)


def check_powered_down(table, window=WINDOW):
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
        check_powered_down(table)
        macro = supply_current(table, "i(vdda)")
        controller = supply_current(table, "i(vccd)")
    except MeasureError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    emit("idd_macro_ua", macro * 1e6)
    emit("idd_ctrl_ua", controller * 1e6)
    emit("idd_ua", (macro + controller) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
