import numbers

import numpy as np

from model import firmware_map
from model.loop import CLASSIC, check_mode

TRIM_TEMPERATURE = 65.0
READ_WORD = 16
WORDS = np.arange(32)
FULL_SCALE = 1024
# a part that reads further than this from the nominal code at 65 °C is not working
WINDOW = 30


class TrimReadingError(ValueError):
    pass


def check_reading_mode(mode):
    try:
        mode = check_mode(mode)
    except ValueError as error:
        raise TrimReadingError(f"the 65 °C reading has no valid mode: {error}") from None
    if mode != CLASSIC:
        raise TrimReadingError("the 65 °C reading was made in the ratio mode, and a part is trimmed in the classic mode")
    return mode


def check_reading(reading, mode, nominal=firmware_map.CODE_AT_65):
    check_reading_mode(mode)
    if isinstance(reading, bool) or not isinstance(reading, numbers.Integral):
        raise TrimReadingError(f"the 65 °C reading {reading!r} is not an integer code")
    if reading < 0 or reading > FULL_SCALE:
        raise TrimReadingError(f"the 65 °C reading {reading} is outside 0..{FULL_SCALE}")
    if reading in (0, FULL_SCALE):
        raise TrimReadingError(f"the 65 °C reading is stuck at {reading}")
    if abs(reading - nominal) > WINDOW:
        raise TrimReadingError(
            f"the 65 °C reading {reading} is {reading - nominal:+.1f} counts from the nominal {nominal:.1f}")
    return int(reading)


def predicted_codes(reading, step=firmware_map.TRIM_STEP_COUNTS):
    """Code at 65 °C of the part at each trim word; a higher word lowers μ."""
    return reading - step * (WORDS - READ_WORD)


def pick_word(reading, mode, nominal=firmware_map.CODE_AT_65, step=firmware_map.TRIM_STEP_COUNTS):
    """Trim word whose predicted 65 °C code is nearest that of the ideal part.

    The word found in the classic mode serves both modes.
    """
    reading = check_reading(reading, mode, nominal)
    if not step > 0:
        raise ValueError(f"the trim step must be positive, got {step!r}")
    predicted = predicted_codes(reading, step)
    word = int(np.argmin(np.abs(predicted - nominal)))

    # the 32 words reach about ten counts either way, far less than the window
    if abs(predicted[word] - nominal) > step / 2:
        raise TrimReadingError(
            f"the 65 °C reading {reading} is out of the trim range: word {word} still leaves "
            f"{predicted[word] - nominal:+.2f} counts")
    return int(WORDS[word])
