import sys

import numpy as np

from measure.wrdata import MeasureError, emit, read_table, run_folder

SETTLE = 10e-6
FINAL = 100e-6
CHECK = 90e-6
# the final value must itself be settled to well under the limit
FINAL_DRIFT_UV = 1.0


def enable_time(time, enable):
    """Time at which en crosses half of its final swing, rising."""
    threshold = 0.5 * (enable.min() + enable.max())
    if enable[0] >= threshold or enable[-1] < threshold:
        raise MeasureError("en does not rise during the run")
    index = int(np.argmax(enable >= threshold))
    t1, t2 = time[index - 1], time[index]
    v1, v2 = enable[index - 1], enable[index]
    return t1 + (threshold - v1) * (t2 - t1) / (v2 - v1)


def value_at(time, value, instant):
    if not (time[0] <= instant <= time[-1]):
        raise MeasureError(f"{instant:g} s is outside the run {time[0]:g}..{time[-1]:g} s")
    return float(np.interp(instant, time, value))


def wake_error(table):
    time = table["time"]
    start = enable_time(time, table["v(en)"])
    dvbe = table["v(vbeh)"] - table["v(vbel)"]
    settled = value_at(time, dvbe, start + SETTLE)
    final = value_at(time, dvbe, start + FINAL)
    drift = value_at(time, dvbe, start + CHECK) - final
    vbe_high_error = value_at(time, table["v(vbeh)"], start + SETTLE) - value_at(time, table["v(vbeh)"], start + FINAL)
    vcm = table["v(vcm)"]
    vcm_error = value_at(time, vcm, start + SETTLE) - value_at(time, vcm, start + FINAL)
    if abs(drift) * 1e6 > FINAL_DRIFT_UV:
        raise MeasureError(f"dvbe still moves {drift * 1e6:.3g} uV between 90 and 100 us")
    return {
        "dvbe_final_mv": final * 1e3,
        "dvbe_error_signed_uv": (settled - final) * 1e6,
        "dvbe_error_uv": abs(settled - final) * 1e6,
        "dvbe_drift_uv": drift * 1e6,
        "vbe_high_error_uv": abs(vbe_high_error) * 1e6,
        "vcm_error_uv": abs(vcm_error) * 1e6,
    }


def main():
    try:
        table = read_table(run_folder() / "wake.txt", ["time", "v(en)", "v(vbeh)", "v(vbel)", "v(vcm)"])
        figures = wake_error(table)
        for name, value in figures.items():
            emit(name, value)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
