from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import firmware_map, sensor
from model.loop import CLASSIC, RATIO

CASES = Path(__file__).parent / "cases"


def typical_part():
    # cr stands in as three fifths of the ΔVBE set, with ideal ratio packets
    part = sensor.load(CASES / "model_parameters_tt.json")
    return replace(part, c_ratio=0.6 * part.c_delta, error_up_ratio=(0.0, 0.0), error_down_ratio=(0.0, 0.0),
                   first_bit_ratio=(0, 0))


def test_classic_code_goes_through_the_committed_cubic():
    assert sensor.read_temperature(485, CLASSIC) == pytest.approx(np.polyval(firmware_map.COEFFICIENTS, 485.0))


def test_ratio_code_by_hand():
    # 576 gives X = 576/3072 = 3/16, so μ = (15/16)/(31/16) = 15/31 and the classic code 15360/31
    assert sensor.read_temperature(576, RATIO) == pytest.approx(sensor.read_temperature(15360 / 31, CLASSIC))
    assert sensor.read_temperature(576, RATIO) != pytest.approx(sensor.read_temperature(576, CLASSIC), abs=10.0)


def test_ratio_map_takes_a_whole_sweep():
    codes = np.array([384, 576, 688])
    assert sensor.read_temperature(codes, RATIO) == pytest.approx(
        [float(sensor.read_temperature(code, RATIO)) for code in codes])


@pytest.mark.parametrize("temperature", [0.0, 27.0, 65.0, 105.0])
def test_both_codes_of_one_part_read_the_same_temperature(temperature):
    part = typical_part()
    classic = sensor.convert(part, [temperature], 16, CLASSIC, noise=False)
    ratio = sensor.convert(part, [temperature], 16, RATIO, noise=False)
    # one classic count is 0.72 °C; the ratio map adds up to 0.25 °C of its own
    assert sensor.read_temperature(ratio, RATIO)[0] == pytest.approx(
        sensor.read_temperature(classic, CLASSIC)[0], abs=0.75)
    assert sensor.read_temperature(ratio, RATIO)[0] == pytest.approx(temperature, abs=0.5)


def test_a_swapped_mode_reads_tens_of_degrees_off():
    part = typical_part()
    classic = sensor.convert(part, [65.0], 16, CLASSIC, noise=False)
    ratio = sensor.convert(part, [65.0], 16, RATIO, noise=False)
    assert abs(sensor.read_temperature(classic, RATIO)[0] - 65.0) > 20.0
    assert abs(sensor.read_temperature(ratio, CLASSIC)[0] - 65.0) > 20.0


@pytest.mark.parametrize("mode", [2, -1, None, "ratio", "1", 1.0, 0.0, True, False])
def test_a_garbled_mode_fails(mode):
    with pytest.raises(ValueError, match="mode"):
        sensor.read_temperature(485, mode)
