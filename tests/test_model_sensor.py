import math
from pathlib import Path

import numpy as np
import pytest

from model import fit_map, sensor
from model.loop import CLASSIC, RATIO, BlockValues, run

CASES = Path(__file__).parent / "cases"


def straight_part(**changes):
    """VBE_H falling 2 mV/°C from 0.8 V and ΔVBE rising from 0.1 V by 0.35 mV/°C, ideal converter."""
    temperatures = np.arange(0.0, 106.0)
    values = dict(
        temperatures=temperatures.tolist(),
        vbe_high=(0.8 - 2e-3 * temperatures).tolist(),
        delta_vbe=(0.1 + 0.35e-3 * temperatures).tolist(),
        c_unit=200e-15, c_delta=1000e-15, c_trim=2.65e-15, c_int=600e-15,
        error_up=(0.0, 0.0), error_down=(0.0, 0.0), gain=(1e12, 1e12),
        noise_high=(0.0, 0.0), noise_low=(0.0, 0.0), first_bit=(0, 0),
        c_ratio=600e-15, error_up_ratio=(0.0, 0.0), error_down_ratio=(0.0, 0.0), first_bit_ratio=(0, 0))
    values.update(changes)
    return sensor.Part(**values)


def classic_only(**changes):
    return straight_part(c_ratio=None, error_up_ratio=None, error_down_ratio=None, first_bit_ratio=None, **changes)


def test_mu_is_the_charge_balance_of_the_two_packets():
    part = straight_part()
    assert sensor.mu(part, 50.0, 16, CLASSIC) == pytest.approx(5 * 0.1175 / (0.7 + 5 * 0.1175))


def test_trim_offsets_the_vbe_packet_by_trim_units_of_delta_vbe():
    part = straight_part()
    up, down = sensor.steps(part, 0.0, 20, CLASSIC)
    assert up == pytest.approx(1000e-15 * 0.1 / 600e-15)
    assert down == pytest.approx((200e-15 * 0.8 + 4 * 2.65e-15 * 0.1) / 600e-15)
    assert sensor.mu(part, 50.0, 17, CLASSIC) < sensor.mu(part, 50.0, 16, CLASSIC) < sensor.mu(part, 50.0, 15, CLASSIC)


def test_packet_errors_are_straight_between_the_ends():
    part = straight_part(error_up=(1e-3, 3e-3))
    up, _ = sensor.steps(part, 52.5, 16, CLASSIC)
    assert up == pytest.approx(1000e-15 * (0.1 + 0.35e-3 * 52.5) / 600e-15 + 2e-3)


def test_a_larger_delta_vbe_packet_raises_the_count_and_a_larger_vbe_packet_lowers_it():
    base = sensor.convert(straight_part(), [50.0], 16, CLASSIC, noise=False)[0]
    assert sensor.convert(straight_part(error_up=(2e-3, 2e-3)), [50.0], 16, CLASSIC, noise=False)[0] > base
    assert sensor.convert(straight_part(error_down=(2e-3, 2e-3)), [50.0], 16, CLASSIC, noise=False)[0] < base


def test_count_lies_within_one_of_n_mu():
    part = straight_part()
    temperatures = np.arange(0.0, 105.5, 0.5)
    counts = sensor.convert(part, temperatures, 16, CLASSIC, noise=False)
    assert np.all(np.abs(counts - 1024 * sensor.mu(part, temperatures, 16, CLASSIC)) <= 1.0)


def test_the_vectorised_loop_matches_the_loop_model():
    part = straight_part(first_bit=(1, 1))
    vbe_high, delta_vbe = sensor.front_end(part, 40.0)
    values = BlockValues(float(vbe_high), float(delta_vbe), part.c_unit, part.c_delta, part.c_trim, part.c_int, trim=19)
    bits, _ = run(values, 1024, first_bit=1)
    assert sensor.convert(part, [40.0], 19, CLASSIC, noise=False)[0] == bits.sum()


def test_finite_gain_leaks_the_state():
    part = straight_part(gain=(5000.0, 5000.0))
    sampled = 200e-15 + 1000e-15 + 31 * 2.65e-15
    assert 1 - sensor.pole(part, 27.0) == pytest.approx(sampled / 600e-15 / 5001, rel=1e-3)
    assert 1 - sensor.pole(straight_part(), 27.0) < 1e-9


def test_sample_noise_by_hand():
    part = straight_part(noise_high=(40e-6, 40e-6), noise_low=(30e-6, 30e-6))
    kelvin = 300.0
    charge = (1e-12**2 * (40e-6**2 + 30e-6**2) + 200e-15**2 * 40e-6**2
              + 2 * 1.380649e-23 * kelvin * 1.2e-12)
    assert sensor.sample_noise(part, kelvin - 273.15, CLASSIC) == pytest.approx(math.sqrt(charge) / 600e-15)


def test_noise_is_seeded():
    part = straight_part(noise_high=(3e-3, 3e-3), noise_low=(3e-3, 3e-3))
    temperatures = np.arange(0.0, 105.0, 0.5)
    first = sensor.convert(part, temperatures, 16, CLASSIC, seed=[6510, 0, 1])
    again = sensor.convert(part, temperatures, 16, CLASSIC, seed=[6510, 0, 1])
    other = sensor.convert(part, temperatures, 16, CLASSIC, seed=[6510, 1, 1])
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_first_bit_comes_from_the_nearer_end():
    part = straight_part(first_bit=(1, 0))
    assert list(sensor.first_bits(part, [0.0, 50.0, 60.0, 105.0], CLASSIC)) == [1, 1, 0, 0]


@pytest.mark.parametrize("part", [sensor.load(CASES / "model_parameters_tt.json"), straight_part(first_bit_ratio=(1, 0))])
def test_parameters_survive_a_round_trip(tmp_path, part):
    sensor.save(part, tmp_path / "part.json")
    assert sensor.load(tmp_path / "part.json") == part


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sensor.load(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("changes", [
    {"c_int": 0.0},
    {"c_delta": math.nan},
    {"gain": (5000.0,)},
    {"noise_high": (math.nan, 1e-5)},
    {"first_bit": (0, 2)},
    {"temperatures": list(range(0, 100)), "vbe_high": [0.7] * 100, "delta_vbe": [0.1] * 100},
    {"vbe_high": [0.7] * 105},
    {"c_ratio": 1000e-15},
    {"c_ratio": None},
    {"error_up_ratio": None},
    {"error_down_ratio": (math.nan, 0.0)},
    {"first_bit_ratio": (2, 0)},
])
def test_garbled_parts_fail(changes):
    with pytest.raises(ValueError):
        straight_part(**changes)


def test_trim_word_outside_the_range_fails():
    with pytest.raises(ValueError):
        sensor.convert(straight_part(), [27.0], 32, CLASSIC)


def test_the_fitted_map_is_centred_on_its_own_loop():
    part = straight_part()
    coefficients, code_at_65, step, worst = fit_map.fit(part)
    temperatures = np.arange(0.0, 105.01, 0.1)
    codes = sensor.convert(part, temperatures, 16, CLASSIC, noise=False)
    error = sensor.read_temperature(codes, CLASSIC, coefficients) - temperatures
    # one count is about 0.7 °C here, so a centred map stays near half a count
    assert worst == pytest.approx(np.max(np.abs(error)), abs=0.05)
    assert 0.3 < worst < 0.5
    assert abs(np.mean(error)) < 0.05
    assert np.polyval(coefficients, code_at_65) == pytest.approx(65.0)
    assert step == pytest.approx(1024 * (sensor.mu(part, 65.0, 16, CLASSIC) - sensor.mu(part, 65.0, 17, CLASSIC)))


def test_the_rendered_map_says_it_is_generated():
    text = fit_map.render((1e-7, 1e-4, 0.7, -280.0), 485.0, 0.6, 0.37, "a test")
    assert text.splitlines()[0].startswith("# generated by model/fit_map.py")
    namespace = {}
    exec(text, namespace)
    assert namespace["COEFFICIENTS"] == pytest.approx((1e-7, 1e-4, 0.7, -280.0))
    assert namespace["CODE_AT_65"] == 485.0


def test_ratio_mu_is_three_units_of_delta_vbe_against_vbe():
    part = straight_part()
    assert sensor.mu(part, 50.0, 16, RATIO) == pytest.approx(3 * 0.1175 / 0.7)


def test_ratio_steps_by_hand():
    # a bit of 1 moves the VBE packet and the ΔVBE packet in the same phase
    part = straight_part()
    up, down = sensor.steps(part, 0.0, 20, RATIO)
    assert up == pytest.approx(600e-15 * 0.1 / 600e-15)
    assert down == pytest.approx((200e-15 * 0.8 + 4 * 2.65e-15 * 0.1 - 600e-15 * 0.1) / 600e-15)
    assert sensor.mu(part, 50.0, 17, RATIO) < sensor.mu(part, 50.0, 16, RATIO) < sensor.mu(part, 50.0, 15, RATIO)


def test_each_mode_takes_its_own_packet_errors():
    plain = straight_part()
    ratio_errors = straight_part(error_up_ratio=(1e-3, 3e-3), error_down_ratio=(-2e-3, -2e-3))
    classic_errors = straight_part(error_up=(1e-3, 3e-3), error_down=(-2e-3, -2e-3))
    up, down = sensor.steps(ratio_errors, 52.5, 16, RATIO)
    assert up == pytest.approx(sensor.steps(plain, 52.5, 16, RATIO)[0] + 2e-3)
    assert down == pytest.approx(sensor.steps(plain, 52.5, 16, RATIO)[1] - 2e-3)
    assert sensor.steps(ratio_errors, 52.5, 16, CLASSIC) == pytest.approx(sensor.steps(plain, 52.5, 16, CLASSIC))
    assert sensor.steps(classic_errors, 52.5, 16, RATIO) == pytest.approx(sensor.steps(plain, 52.5, 16, RATIO))


def test_ratio_count_lies_within_one_of_n_mu_from_either_first_bit():
    temperatures = np.arange(0.0, 105.5, 0.5)
    for first in [(0, 0), (1, 1)]:
        part = straight_part(first_bit_ratio=first)
        counts = sensor.convert(part, temperatures, 16, RATIO, noise=False)
        assert np.all(np.abs(counts - 1024 * sensor.mu(part, temperatures, 16, RATIO)) <= 1.0)


def test_the_vectorised_ratio_loop_matches_the_loop_model():
    part = straight_part(first_bit_ratio=(1, 1), first_bit=(0, 0))
    vbe_high, delta_vbe = sensor.front_end(part, 40.0)
    values = BlockValues(float(vbe_high), float(delta_vbe), part.c_unit, part.c_delta, part.c_trim, part.c_int,
                         trim=19, c_ratio=part.c_ratio, mode=RATIO)
    bits, _ = run(values, 1024, first_bit=1)
    assert sensor.convert(part, [40.0], 19, RATIO, noise=False)[0] == bits.sum()
    assert sensor.convert(part, [40.0], 19, CLASSIC, noise=False)[0] != bits.sum()


def test_ratio_first_bit_comes_from_its_own_pair():
    part = straight_part(first_bit=(0, 0), first_bit_ratio=(1, 0))
    assert list(sensor.first_bits(part, [0.0, 105.0], RATIO)) == [1, 0]
    assert list(sensor.first_bits(part, [0.0, 105.0], CLASSIC)) == [0, 0]


def test_ratio_sample_noise_by_hand():
    # the VBE unit moves on a bit of 1 only, so its variance is weighted by μr
    part = straight_part(noise_high=(40e-6, 40e-6), noise_low=(30e-6, 30e-6))
    kelvin = 300.0
    temperature = kelvin - 273.15
    share = sensor.mu(part, temperature, 16, RATIO)
    charge = (600e-15**2 * (40e-6**2 + 30e-6**2) + 2 * 1.380649e-23 * kelvin * 600e-15
              + share * (200e-15**2 * 40e-6**2 + 2 * 1.380649e-23 * kelvin * 200e-15))
    assert sensor.sample_noise(part, temperature, RATIO) == pytest.approx(math.sqrt(charge) / 600e-15)


def test_a_part_without_ratio_values_converts_in_the_classic_mode_alone():
    part = classic_only()
    assert sensor.convert(part, [27.0], 16, CLASSIC, noise=False)[0] > 0
    with pytest.raises(ValueError, match="ratio"):
        sensor.convert(part, [27.0], 16, RATIO)
    with pytest.raises(ValueError, match="ratio"):
        sensor.mu(part, 27.0, 16, RATIO)


@pytest.mark.parametrize("mode", [2, -1, None, "ratio", 1.0, True])
def test_a_garbled_mode_fails(mode):
    part = straight_part()
    with pytest.raises(ValueError, match="mode"):
        sensor.steps(part, 27.0, 16, mode)
    with pytest.raises(ValueError, match="mode"):
        sensor.convert(part, [27.0], 16, mode)
    with pytest.raises(ValueError, match="mode"):
        sensor.sample_noise(part, 27.0, mode)
