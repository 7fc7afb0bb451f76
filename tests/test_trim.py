import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import firmware_map, sensor
from model.loop import CLASSIC, RATIO
from model.trim import TrimReadingError, check_reading, pick_word

CASES = Path(__file__).parent / "cases"
SWEEP = np.arange(0.0, 105.01, 0.25)


def typical_part():
    return sensor.load(CASES / "model_parameters_tt.json")


def trimmed_error(part, word):
    codes = sensor.convert(part, SWEEP, word, CLASSIC, noise=False)
    return float(np.max(np.abs(sensor.read_temperature(codes, CLASSIC) - SWEEP)))


def reading_at_65(part, mode=CLASSIC):
    return int(sensor.convert(part, 65.0, 16, mode, noise=False)[0])


def test_known_answer():
    # 0.6 count per word: 3 counts high is five words up, 3 counts low five words down
    assert pick_word(503, CLASSIC, nominal=500.0, step=0.6) == 21
    assert pick_word(497, CLASSIC, nominal=500.0, step=0.6) == 11
    assert pick_word(500, CLASSIC, nominal=500.0, step=0.6) == 16


def test_nearest_word_at_a_half_step():
    # 500.4 predicted at word 17 meets the target, 501 at word 16 lies 0.6 above it
    assert pick_word(501, CLASSIC, nominal=500.4, step=0.6) == 17


def test_the_committed_map_leaves_the_nominal_reading_at_the_centre_word():
    assert pick_word(round(firmware_map.CODE_AT_65), CLASSIC) == 16
    assert 0.5 < firmware_map.TRIM_STEP_COUNTS < 0.7


def test_the_end_words_take_the_last_readings_in_reach():
    # word 31 lowers the code by 9.0 counts and word 0 raises it by 9.6
    assert pick_word(509, CLASSIC, nominal=500.0, step=0.6) == 31
    assert pick_word(491, CLASSIC, nominal=500.0, step=0.6) == 1
    assert pick_word(490, CLASSIC, nominal=499.8, step=0.6) == 0


@pytest.mark.parametrize("reading", [510, 529, 490, 471])
def test_readings_beyond_the_trim_range_fail(reading):
    with pytest.raises(TrimReadingError, match="out of the trim range"):
        pick_word(reading, CLASSIC, nominal=500.0, step=0.6)


@pytest.mark.parametrize("reading", [500, 514, 455])
def test_committed_map_refuses_what_it_cannot_trim(reading):
    # at the committed step the words reach about -9.7 and +9.1 counts from the nominal 484.8
    with pytest.raises(TrimReadingError, match="out of the trim range"):
        pick_word(reading, CLASSIC)


def test_a_high_reading_trims_up_and_a_low_one_down():
    high = pick_word(round(firmware_map.CODE_AT_65) + 4, CLASSIC)
    low = pick_word(round(firmware_map.CODE_AT_65) - 4, CLASSIC)
    assert high > 16 > low
    assert high - 16 == pytest.approx(16 - low, abs=1)


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_trimming_a_modelled_part_shrinks_its_error(scale):
    # a VBE spread of 1 % moves the code by about four counts at 65 °C
    part = typical_part()
    spread = replace(part, vbe_high=[value * scale for value in part.vbe_high])
    reading = reading_at_65(spread)
    word = pick_word(reading, CLASSIC)
    assert word != 16
    before = trimmed_error(spread, 16)
    after = trimmed_error(spread, word)
    mirrored = trimmed_error(spread, 32 - word)
    assert before > 1.5
    assert after < 0.6 * before
    assert mirrored > before


@pytest.mark.parametrize("reading", ["485", 485.0, 485.5, None, math.nan, True, [485]])
def test_garbled_readings_fail(reading):
    with pytest.raises(TrimReadingError):
        pick_word(reading, CLASSIC)


@pytest.mark.parametrize("reading", [0, 1024])
def test_stuck_codes_fail(reading):
    with pytest.raises(TrimReadingError, match="stuck"):
        pick_word(reading, CLASSIC)


@pytest.mark.parametrize("offset", [-31, 31])
def test_readings_outside_the_window_fail(offset):
    with pytest.raises(TrimReadingError):
        pick_word(round(firmware_map.CODE_AT_65) + offset, CLASSIC)


@pytest.mark.parametrize("reading", [-5, 1025])
def test_readings_outside_full_scale_fail(reading):
    with pytest.raises(TrimReadingError):
        check_reading(reading, CLASSIC)


def test_numpy_integers_are_readings():
    assert check_reading(np.int64(round(firmware_map.CODE_AT_65)), CLASSIC) == round(firmware_map.CODE_AT_65)


def test_a_reading_made_in_the_ratio_mode_fails():
    # the nominal ratio code at 65 °C lies some 67 counts above the classic one
    with pytest.raises(TrimReadingError, match="ratio mode"):
        pick_word(round(firmware_map.CODE_AT_65), RATIO)
    with pytest.raises(TrimReadingError, match="ratio mode"):
        pick_word(552, RATIO)


@pytest.mark.parametrize("mode", [2, -1, None, "ratio", "0", 0.0, 1.0, True])
def test_a_garbled_mode_fails(mode):
    with pytest.raises(TrimReadingError, match="mode"):
        pick_word(round(firmware_map.CODE_AT_65), mode)


def test_the_classic_word_serves_the_ratio_mode():
    # cr stands in as three fifths of the ΔVBE set, and the ratio packets are ideal
    part = typical_part()
    part = replace(part, vbe_high=[value * 1.01 for value in part.vbe_high], c_ratio=0.6 * part.c_delta,
                   error_up_ratio=(0.0, 0.0), error_down_ratio=(0.0, 0.0), first_bit_ratio=(0, 0))
    word = pick_word(reading_at_65(part), CLASSIC)
    assert word != 16

    def ratio_error(word):
        codes = sensor.convert(part, SWEEP, word, RATIO, noise=False)
        return float(np.max(np.abs(sensor.read_temperature(codes, RATIO) - SWEEP)))

    assert ratio_error(16) > 1.5
    assert ratio_error(word) < 0.6 * ratio_error(16)
    assert ratio_error(32 - word) > ratio_error(16)
