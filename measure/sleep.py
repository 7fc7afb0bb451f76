import sys

from measure.wrdata import MeasureError, emit, read_table, run_folder, window_mean

WINDOW = (20e-6, 40e-6)


def supply_current(table, column, window=WINDOW):
    # ngspice counts a source's current into its positive node, so a load reads negative
    return -window_mean(table["time"], table[column], *window)


def main():
    try:
        table = read_table(run_folder() / "sleep_supply.txt", ["time", "i(vdda)"])
        vdda = supply_current(table, "i(vdda)")
    except MeasureError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    emit("idd_vdda_ua", vdda * 1e6)
    emit("idd_ua", vdda * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
