import numpy as np
import pytest

from measure import system
from measure.wrdata import MeasureError

STEP = 1e-9
PERIOD = 1e-6


def clock(cycles, delay=0.5e-6):
    time = np.arange(0, cycles * PERIOD + delay, STEP)
    level = (((time - delay) % PERIOD) < PERIOD / 2) & (time >= delay)
    return time, 1.8 * level


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0])
    assert system.crossings(time, signal, 0.5) == pytest.approx([0.25, 2.25])
    assert system.crossings(time, signal, 0.5, rising=False) == pytest.approx([1.75])


def test_counting_starts_at_the_edge_that_ends_the_reset():
    rises = np.arange(10) * PERIOD + 0.5e-6
    edges = system.counting_edges(rises, rises[3] + 3e-9, 4)
    assert edges == pytest.approx(rises[3:8])


def test_counting_past_the_run_fails():
    rises = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        system.counting_edges(rises, rises[6] + 1e-9, 4)


def test_counting_with_no_reset_edge_fails():
    with pytest.raises(MeasureError):
        system.counting_edges(np.arange(5) * PERIOD + 1e-6, 0.5e-6, 2)


def test_bit_sampled_before_each_edge():
    time, clk = clock(6)
    rises = system.crossings(time, clk, 0.9)
    bit = np.zeros_like(time)
    bit[(time > 1.55e-6) & (time < 2.55e-6)] = 1.8
    assert list(system.logic_at(time, bit, 0.9, rises - system.SETTLE_BEFORE_EDGE)) == [0, 0, 1, 0, 0, 0]


def test_residues_at_the_first_and_last_strobe():
    time = np.linspace(0, 6e-6, 6001)
    out = 1e-3 * np.floor(time / 1e-6)
    edges = np.array([1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6])
    strobes = np.array([1.02e-6, 2.02e-6, 3.02e-6, 4.02e-6, 5.02e-6])
    start, end = system.residues(time, out, strobes, edges)
    assert (start, end) == pytest.approx((1e-3, 4e-3))


def test_residues_with_a_missing_strobe_fail():
    time = np.linspace(0, 6e-6, 61)
    edges = np.array([1.5e-6, 2.5e-6, 3.5e-6])
    with pytest.raises(MeasureError):
        system.residues(time, np.zeros_like(time), np.array([1.02e-6]), edges)


def test_changes_in_phase2_counts_only_flips_inside_the_phase():
    bit = np.array([0, 0, 1, 1, 0, 0, 1, 1]) * 1.8
    phase2 = np.array([0, 0, 0, 1, 1, 0, 0, 0]) * 1.8
    assert system.changes_in_phase2(bit, phase2, 0.9) == 1
    assert system.changes_in_phase2(bit, np.zeros(8), 0.9) == 0


def test_end_of_phase_voltages_take_the_right_phase():
    time, clk = clock(4)
    rises = system.crossings(time, clk, 0.9)
    falls = system.crossings(time, clk, 0.9, rising=False)
    # vbeh reads 0.70 V in φ2 and 0.72 V in φ1; vbel 0.60 V in φ2 and 0.50 V in φ1
    high = np.where(clk > 0.9, 0.70, 0.72)
    low = np.where(clk > 0.9, 0.60, 0.50)
    delta, vbe_high = system.end_of_phase_voltages(time, high, low, rises, falls, [0, 1, 0])
    assert delta == pytest.approx(0.72 - 0.60)
    assert vbe_high == pytest.approx(0.70)


def test_end_of_phase_voltages_need_both_packets():
    time, clk = clock(3)
    rises = system.crossings(time, clk, 0.9)
    falls = system.crossings(time, clk, 0.9, rising=False)
    with pytest.raises(MeasureError):
        system.end_of_phase_voltages(time, clk, clk, rises, falls, [1, 1])


@pytest.mark.parametrize("ones, model, error", [(92, 90, 2), (88, 90, 2), (90, 90, 0)])
def test_ones_error_is_a_magnitude(ones, model, error):
    assert system.ones_error(ones, model) == error
