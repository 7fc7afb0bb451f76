import os
import sys

import numpy as np

from measure.packet import COLUMNS, COUNTS, converter_values, figures
from measure.wrdata import MeasureError, emit, read_table, run_folder

# every step spans two words or more: at the bench's 2 ns step a one-word step of about
# 0.5 count is resolved only to 15 to 20 %, and 14 to 16 still holds the carry into bit 4
WORDS = (0, 14, 16, 18, 31)


def trim_steps(words, mus):
    """μ step per trim word between neighbouring words of the sweep, in counts."""
    words = np.asarray(words, dtype=float)
    mus = np.asarray(mus, dtype=float)
    if words.size < 3 or np.any(np.diff(words) <= 0):
        raise MeasureError(f"trim words {list(words)} are not a rising sweep")
    return COUNTS * np.diff(mus) / np.diff(words)


def step_figures(steps, mean):
    """Spread of each step about the mean, and the steps against the sense of the mean."""
    if mean == 0:
        raise MeasureError("the trim sweep does not move μ")
    return {
        "step_mean_counts": mean,
        "step_spread_pct": float(np.max(np.abs(steps / mean - 1.0))) * 100,
        "reversals": int(np.count_nonzero(steps / mean <= 0)),
    }


def main():
    try:
        folder = run_folder()
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set")
        temperature = float(os.environ["SIGNOFF_TEMP"])
        values = converter_values(folder, [temperature])[temperature]
        mus = []
        for word in WORDS:
            found = figures(read_table(folder / f"trim_{word}.txt", COLUMNS), values, word)
            emit(f"mu_{word}", found["mu"])
            emit(f"mu_error_counts_{word}", found["mu_error_counts"])
            emit(f"packets_left_out_{word}", found["packets_left_out"])
            emit(f"wrong_decisions_{word}", found["wrong_decisions"])
            mus.append(found["mu"])
        steps = trim_steps(WORDS, mus)
        for (first, second), step in zip(zip(WORDS, WORDS[1:]), steps):
            emit(f"step_{first}_{second}_counts", step)
        for name, value in step_figures(steps, COUNTS * (mus[-1] - mus[0]) / (WORDS[-1] - WORDS[0])).items():
            emit(name, value)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
