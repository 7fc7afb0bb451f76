import numpy as np
import pytest

from measure import model, packet
from measure.wrdata import MeasureError

PERIOD = 1e-6
VDD = 1.8
CAPACITORS = {"cint": 600e-15, "cv": 200e-15, "cd": 1000e-15, "cr": 600e-15, "ct": 2.65e-15}
VBE_HIGH, DELTA_VBE = 0.65, 0.11
UP = 1000e-15 * DELTA_VBE / 600e-15
DOWN = 200e-15 * VBE_HIGH / 600e-15
# ratio balance: three units move ΔVBE in every cycle, and a bit of 1 also moves VBE
RATIO_UP = 600e-15 * DELTA_VBE / 600e-15
RATIO_DOWN = (200e-15 * VBE_HIGH - 600e-15 * DELTA_VBE) / 600e-15


def converter_table(up, down, keep=1.0, first=0, cycles=24, flip=None, floor=-1.0):
    """A leaky first-order loop sampled every 5 ns, reset until 3.02 µs.

    The clock falls at whole microseconds from 4 µs on; each decision is latched 10 ns after
    a fall, and its packet lands 100 ns into the next high phase.
    """
    time = np.arange(0, (cycles + 5) * PERIOD, 5e-9)
    clk = VDD * ((time % PERIOD) >= PERIOD / 2)
    falls = PERIOD * np.arange(4, cycles + 5)
    state = np.zeros(falls.size)
    bits = np.zeros(falls.size, dtype=int)
    u = -0.02
    for k in range(falls.size):
        state[k] = u
        bits[k] = 1 if u > 0 else 0
        if k == flip:
            bits[k] = 1 - bits[k]
        u = max(floor, keep * u + (-down if bits[k] else up))
    landed = np.searchsorted(falls + PERIOD / 2 + 100e-9, time, side="right")
    out = np.where(landed < falls.size, state[np.clip(landed, 0, falls.size - 1)], state[-1]) + 0.9
    latched = np.searchsorted(falls + 10e-9, time, side="right") - 1
    bit = np.where(latched >= 0, bits[np.clip(latched, 0, None)], first) * VDD
    rst = VDD * ((time > 2.02e-6) & (time < 3.02e-6))
    return {"time": time, "v(clk)": clk, "v(bit)": bit, "v(rst_int)": rst, "v(xdut.nint)": out,
            "v(xdut.vcm)": np.full_like(time, 0.9)}


def sweep_table(top=105.0, step=1.0, delta_slope=0.35e-3):
    temperature = np.arange(0.0, top + step / 2, step)
    vbe_high = 0.8 - 2e-3 * temperature
    return {"temp-sweep": temperature, "v(vbeh)": vbe_high, "v(vbel)": vbe_high - 0.1 - delta_slope * temperature}


def test_front_end_sweep_of_a_known_part():
    temperature, vbe_high, delta_vbe = model.front_end_sweep(sweep_table())
    assert temperature.size == 106
    assert vbe_high[50] == pytest.approx(0.7)
    assert delta_vbe[100] == pytest.approx(0.135)


@pytest.mark.parametrize("table", [sweep_table(top=100.0), sweep_table(step=2.0), sweep_table(delta_slope=-0.1e-3)])
def test_a_short_coarse_or_reversed_sweep_fails(table):
    with pytest.raises(MeasureError):
        model.front_end_sweep(table)


def test_ideal_packets_read_no_error_once_the_leak_is_taken_out():
    table = converter_table(UP, DOWN, keep=0.99)
    up, down, counts, left_out = model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, keep=0.99)
    assert up == pytest.approx(0.0, abs=1e-9)
    assert down == pytest.approx(0.0, abs=1e-9)
    assert counts == pytest.approx(0.0, abs=1e-6)
    assert left_out == 0


def test_a_leak_left_in_reads_as_packet_error():
    table = converter_table(UP, DOWN, keep=0.99)
    up, down, _, _ = model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, keep=1.0)
    assert abs(up) > 1e-4 or abs(down) > 1e-4


def test_a_larger_delta_vbe_packet_reads_positive_and_a_smaller_vbe_packet_negative():
    up, down, counts, _ = model.packet_errors(converter_table(UP * 1.01, DOWN), VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0)
    assert up == pytest.approx(0.01 * UP, rel=1e-6)
    assert down == pytest.approx(0.0, abs=1e-9)
    assert counts > 0
    up, down, counts, _ = model.packet_errors(converter_table(UP, DOWN * 0.98), VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0)
    assert down == pytest.approx(-0.02 * DOWN, rel=1e-6)
    assert counts > 0


@pytest.mark.parametrize("first", [0, 1])
def test_first_bit_is_the_decision_held_at_the_end_of_the_reset(first):
    assert model.first_bit(converter_table(UP, DOWN, first=first)) == first


def test_a_run_without_a_reset_fails():
    table = converter_table(UP, DOWN)
    table["v(rst_int)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.first_bit(table)
    with pytest.raises(MeasureError):
        model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0)


def test_largest_error_takes_the_magnitude_in_both_orders():
    temperature = np.array([0.0, 50.0, 105.0])
    assert model.largest_error(temperature, temperature + [0.5, -1.0, 0.2]) == (1.0, 50.0)
    assert model.largest_error(temperature, temperature + [-1.2, 0.5, 0.2]) == (pytest.approx(1.2), 0.0)
    assert model.largest_error(temperature, temperature + [0.2, -0.5, 1.5]) == (pytest.approx(1.5), 105.0)


@pytest.mark.parametrize("reading", [np.array([]), np.array([1.0, np.nan])])
def test_largest_error_of_a_missing_or_garbled_sweep_fails(reading):
    with pytest.raises(MeasureError):
        model.largest_error(np.arange(reading.size, dtype=float), reading)


@pytest.mark.parametrize("count", [0.72, 1.44])
def test_resolution_of_a_staircase_is_a_count_over_root_twelve(count):
    temperature = np.arange(0.0, 105.001, 0.01)
    staircase = count * np.round(temperature / count)
    assert model.resolution(temperature, staircase) == pytest.approx(count / np.sqrt(12), rel=0.05)


def test_resolution_ignores_a_smooth_bow():
    temperature = np.arange(0.0, 105.001, 0.05)
    bowed = temperature + 2.0 * np.sin(np.pi * temperature / 105.0) + 1e-3 * (temperature - 50) ** 2 / 50
    assert model.resolution(temperature, bowed) < 0.01


@pytest.mark.parametrize("temperature, reading", [
    (np.arange(0.0, 106.0, 5.0), np.arange(0.0, 106.0, 5.0)),
    (np.arange(0.0, 105.0, 0.1), np.full(1050, np.nan)),
])
def test_resolution_of_a_coarse_or_garbled_sweep_fails(temperature, reading):
    with pytest.raises(MeasureError):
        model.resolution(temperature, reading)


@pytest.mark.parametrize("keep", [0.99, 0.98, 1.0])
def test_leak_fitted_to_the_packets(keep):
    table = converter_table(UP * 1.01, DOWN, keep=keep)
    assert model.packet_leak_runs([(table, 0)], VBE_HIGH, DELTA_VBE, CAPACITORS) == pytest.approx(1 - keep, abs=1e-9)


def test_leak_of_packets_of_one_type_fails():
    table = converter_table(UP, DOWN)
    table["v(bit)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.packet_leak_runs([(table, 0)], VBE_HIGH, DELTA_VBE, CAPACITORS)


def test_a_loop_that_follows_its_state_makes_no_wrong_decision():
    assert model.wrong_decisions(converter_table(UP, DOWN)) == 0


def test_packets_after_a_wrong_decision_are_left_out():
    # a wrong decision at packet 10 drives the state below the range, where the OTA clips
    table = converter_table(UP, DOWN, flip=10, floor=-0.38)
    steps, bits = packet.packet_steps(table)
    _, raw_down, _ = packet.mu_from_steps(steps, bits)
    up, down, counts, left_out = model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0)
    assert model.wrong_decisions(table) == 1
    assert left_out >= 2
    assert raw_down < DOWN - 1e-3
    assert (up, down) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_a_decision_against_the_state_is_counted():
    table = converter_table(UP, DOWN)
    # flip the decision held through the cycle after the fall at 10 µs, leaving the state
    held = (table["time"] > 10.01e-6) & (table["time"] < 11.01e-6)
    flipped = dict(table)
    flipped["v(bit)"] = np.where(held, VDD - table["v(bit)"], table["v(bit)"])
    assert model.wrong_decisions(flipped) == 1


def test_ideal_ratio_packets_read_no_error_in_the_ratio_mode():
    table = converter_table(RATIO_UP, RATIO_DOWN, keep=0.99)
    up, down, counts, left_out = model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, 0.99, mode=1)
    assert (up, down) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert counts == pytest.approx(0.0, abs=1e-6)
    assert left_out == 0
    assert model.packet_leak_runs([(table, 1)], VBE_HIGH, DELTA_VBE, CAPACITORS) == pytest.approx(0.01, abs=1e-9)


def test_ratio_packets_read_against_the_classic_balance_are_far_off():
    table = converter_table(RATIO_UP, RATIO_DOWN)
    up, down, counts, _ = model.packet_errors(table, VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0, mode=0)
    assert up == pytest.approx(RATIO_UP - UP)
    assert abs(counts) > 50


def test_a_larger_ratio_delta_vbe_packet_reads_positive_and_a_larger_bit_one_step_negative():
    up, down, counts, _ = model.packet_errors(converter_table(RATIO_UP * 1.01, RATIO_DOWN), VBE_HIGH, DELTA_VBE,
                                              CAPACITORS, 1.0, mode=1)
    assert up == pytest.approx(0.01 * RATIO_UP, rel=1e-6)
    assert down == pytest.approx(0.0, abs=1e-9)
    assert counts > 0
    up, down, counts, _ = model.packet_errors(converter_table(RATIO_UP, RATIO_DOWN * 1.02), VBE_HIGH, DELTA_VBE,
                                              CAPACITORS, 1.0, mode=1)
    assert down == pytest.approx(0.02 * RATIO_DOWN, rel=1e-6)
    assert counts < 0


@pytest.mark.parametrize("mode", [2, None])
def test_packets_of_a_garbled_mode_fail(mode):
    with pytest.raises(MeasureError):
        model.packet_errors(converter_table(RATIO_UP, RATIO_DOWN), VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0, mode=mode)


def test_window_keeps_the_rows_between_its_ends():
    table = converter_table(UP, DOWN)
    window = model.balance_window(table, 3e-6, 10e-6)
    assert window["time"][0] == pytest.approx(3e-6)
    assert window["time"][-1] == pytest.approx(10e-6)
    assert set(window) == set(table)


def test_window_beyond_the_run_fails():
    with pytest.raises(MeasureError):
        model.balance_window(converter_table(UP, DOWN, cycles=8), 3e-6, 20e-6)


def test_spread_of_ideal_packets_is_zero_and_of_scattered_ones_their_standard_error():
    table = converter_table(UP, DOWN)
    assert model.packet_spread(table, VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0) == pytest.approx((0.0, 0.0), abs=1e-12)

    state, bits = packet.packet_states(table, model.SKIP, model.STATES)
    steps = np.diff(state)
    scatter = np.where(np.arange(steps.size) % 2 == 0, 1e-4, -1e-4)
    noisy = dict(table)
    time = noisy["time"]
    falls = PERIOD * np.arange(4, 29)
    after = np.cumsum(np.concatenate([[0.0], scatter]))
    shift = np.zeros_like(time)
    for k in range(1, after.size):
        shift[time >= falls[model.SKIP + k - 1] + PERIOD / 2 + 100e-9] = after[k]
    noisy["v(xdut.nint)"] = table["v(xdut.nint)"] + shift
    up, down = model.packet_spread(noisy, VBE_HIGH, DELTA_VBE, CAPACITORS, 1.0)
    for kind, found in ((0, up), (1, down)):
        errors = scatter[bits == kind]
        assert found == pytest.approx(np.std(errors, ddof=1) / np.sqrt(errors.size), rel=1e-3)
        assert found > 1e-5


@pytest.mark.parametrize("keep", [0.99, 0.995])
def test_one_leak_fitted_to_both_balances(keep):
    classic = converter_table(UP * 1.01, DOWN, keep=keep)
    ratio = converter_table(RATIO_UP, RATIO_DOWN * 0.99, keep=keep)
    leak = model.packet_leak_runs([(classic, 0), (ratio, 1)], VBE_HIGH, DELTA_VBE, CAPACITORS)
    assert leak == pytest.approx(1 - keep, abs=1e-9)


def test_leak_of_runs_with_one_type_missing_in_one_run_fails():
    classic = converter_table(UP, DOWN, keep=0.99)
    ratio = converter_table(RATIO_UP, RATIO_DOWN, keep=0.99)
    ratio["v(bit)"] = np.zeros_like(ratio["time"])
    with pytest.raises(MeasureError):
        model.packet_leak_runs([(classic, 0), (ratio, 1)], VBE_HIGH, DELTA_VBE, CAPACITORS)
