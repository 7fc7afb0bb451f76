import sys

import numpy as np

from measure.wrdata import MeasureError, emit, read_table, run_folder

BAND = (1e3, 1e9)


def integrated_noise(frequency, density, band=BAND):
    """rms of a noise density in V/sqrt(Hz) over band, trapezoidal in log frequency."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise sweep {frequency[0]:g}..{frequency[-1]:g} Hz does not cover the band")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise spectrum is not a rising sweep of densities")
    power = density**2
    if not np.any(power > 0):
        raise MeasureError("noise spectrum is zero, so the devices make no noise")
    # integrate f*S(f) over ln f, which suits a log sweep
    return float(np.sqrt(np.trapezoid(power * frequency, np.log(frequency))))


def peaking_db(magnitude):
    """Rise of a response above its lowest-frequency value, in dB, never negative."""
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at the lowest frequency")
    return max(0.0, float(20 * np.log10(magnitude.max() / magnitude[0])))


def main():
    folder = run_folder()
    try:
        high = read_table(folder / "noise_high.txt", ["frequency", "onoise_spectrum"])
        low = read_table(folder / "noise_low.txt", ["frequency", "onoise_spectrum"])
        response = read_table(folder / "gate_response.txt", ["frequency", "high", "low"])
        vn_high = integrated_noise(high["frequency"], high["onoise_spectrum"]) * 1e6
        vn_low = integrated_noise(low["frequency"], low["onoise_spectrum"]) * 1e6
        peaking_high = peaking_db(response["high"])
        peaking_low = peaking_db(response["low"])
        emit("vn_high_uv", vn_high)
        emit("vn_low_uv", vn_low)
        emit("peaking_high_db", peaking_high)
        emit("peaking_low_db", peaking_low)
        emit("peaking_db", max(peaking_high, peaking_low))
    except MeasureError as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
