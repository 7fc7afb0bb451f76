import math

import pytest

from model.loop import RATIO, BlockValues, average_sampling_currents, loaded_front_end, refined_count, run


def quarter_loop(trim=16):
    # steps of +0.25 V and -0.75 V, so μ = 0.25 and every count can be worked by hand
    return BlockValues(vbe_high=0.75, delta_vbe=0.25, c_unit=1.0, c_delta=1.0, c_trim=0.01, c_int=1.0, trim=trim)


def test_known_sequence_from_a_zero_first_bit():
    bits, residue = run(quarter_loop(), 8, first_bit=0)
    assert list(bits) == [0, 1, 0, 0, 0, 1, 0, 0]
    assert residue == pytest.approx(0.0)


def test_known_sequence_from_a_one_first_bit():
    bits, residue = run(quarter_loop(), 8, first_bit=1)
    assert list(bits) == [1, 0, 0, 0, 0, 1, 0, 0]
    assert residue == pytest.approx(0.0)


def test_counting_the_applied_decisions_hides_the_reset_decision():
    # steps of +0.45 V and -0.55 V; the reset decision selects the first packet
    values = BlockValues(vbe_high=0.55, delta_vbe=0.45, c_unit=1.0, c_delta=1.0, c_trim=0.01, c_int=1.0)
    low, _ = run(values, 4, first_bit=0)
    high, _ = run(values, 4, first_bit=1)
    assert list(low) == [0, 1, 0, 1] and list(high) == [1, 0, 0, 1]
    assert low.sum() == high.sum() == 2


def test_refined_count_recovers_mu():
    values = BlockValues(0.65, 0.1076, 200e-15, 1e-12, 2e-15, 600e-15)
    bits, residue = run(values, 200, first_bit=1)
    assert refined_count(bits.sum(), 200, 0.0, residue, values) == pytest.approx(200 * values.mu)
    assert values.mu == pytest.approx(5 * 0.1076 / (0.65 + 5 * 0.1076))


def test_trim_moves_mu_the_right_way():
    # a positive trim word adds ΔVBE to the subtracted packet and lowers μ
    assert quarter_loop(trim=20).mu < quarter_loop().mu < quarter_loop(trim=10).mu


def test_finite_gain_shrinks_the_steps():
    ideal = BlockValues(0.65, 0.1076, 200e-15, 1e-12, 2e-15, 600e-15)
    finite = BlockValues(0.65, 0.1076, 200e-15, 1e-12, 2e-15, 600e-15, gain=1000.0)
    assert 0.99 < finite.transfer < 1.0
    assert ideal.transfer == 1.0


def test_loading_lowers_delta_vbe_by_about_a_millivolt():
    values = BlockValues(0.65, 0.1076, 200e-15, 1e-12, 2e-15, 600e-15)
    loaded = loaded_front_end(values, 16e-6, 2e-6, 300.15)
    drop = values.delta_vbe - loaded.delta_vbe
    assert 0.8e-3 < drop < 1.1e-3
    assert loaded.vbe_high < values.vbe_high


@pytest.mark.parametrize("field, value", [("delta_vbe", -0.1), ("c_int", 0.0), ("vbe_high", math.nan), ("trim", 32)])
def test_garbled_values_fail(field, value):
    values = quarter_loop()
    setattr(values, field, value)
    with pytest.raises(ValueError):
        run(values, 4, first_bit=0)


def test_bad_first_bit_fails():
    with pytest.raises(ValueError):
        run(quarter_loop(), 4, first_bit=2)


def ratio_values(**changes):
    # three units of 200 fF against Cint of 600 fF: +0.1 V each cycle, and -0.35 V + 0.1 V on a bit of 1
    values = dict(vbe_high=0.7, delta_vbe=0.1, c_unit=200e-15, c_delta=1000e-15, c_trim=2e-15, c_int=600e-15,
                  c_ratio=600e-15, mode=RATIO)
    values.update(changes)
    return BlockValues(**values)


def test_ratio_steps_by_hand():
    values = ratio_values()
    assert values.step_up == pytest.approx(0.1)
    assert values.step_down == pytest.approx(0.7 / 3 - 0.1)
    assert values.mu == pytest.approx(3 * 0.1 / 0.7)
    assert ratio_values(trim=20).mu < values.mu < ratio_values(trim=12).mu


def test_ratio_refined_count_recovers_mu():
    values = ratio_values(vbe_high=0.65, delta_vbe=0.1076)
    bits, residue = run(values, 200, first_bit=0)
    assert refined_count(bits.sum(), 200, 0.0, residue, values) == pytest.approx(200 * values.mu)
    assert abs(bits.sum() - 200 * values.mu) <= 1.0


def test_ratio_mode_moves_the_delta_vbe_packet_in_every_cycle():
    values = ratio_values()
    into_low, out_of_high = average_sampling_currents(values, 0.4)
    assert into_low == pytest.approx(600e-15 * 0.1 * 1e6)
    assert out_of_high == pytest.approx(into_low + 0.4 * 200e-15 * 0.7 * 1e6)
    classic, _ = average_sampling_currents(ratio_values(mode=0), 0.4)
    assert classic == pytest.approx(0.6 * 1000e-15 * 0.1 * 1e6)


@pytest.mark.parametrize("changes", [{"c_ratio": None}, {"c_ratio": 1200e-15}, {"mode": 2}, {"mode": "ratio"},
                                     {"mode": 1.0}, {"delta_vbe": 0.3}])
def test_garbled_ratio_values_fail(changes):
    with pytest.raises(ValueError):
        run(ratio_values(**changes), 4, first_bit=0)
