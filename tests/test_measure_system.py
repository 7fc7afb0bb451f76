from pathlib import Path

import numpy as np
import pytest

from measure import system
from measure.wrdata import MeasureError, read_table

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


def integrator(states, gain_at_strobe=1.6):
    """nint - vcm of a loop whose packets land in each high phase and settle 100 ns into it.

    The clock rises at 0.5 µs and falls at whole microseconds. From 4.4 ns after each fall
    the output holds gain_at_strobe times the state, as it does once p1e has closed."""
    time = np.arange(0, (len(states) + 1) * PERIOD, STEP)
    rises = PERIOD * np.arange(len(states)) + PERIOD / 2
    falls = rises + PERIOD / 2
    index = np.clip(np.searchsorted(rises + 100e-9, time, side="right") - 1, 0, None)
    out = np.asarray(states, dtype=float)[index]
    after_fall = np.searchsorted(falls + 4.4e-9, time, side="right") > index
    return time, np.where(after_fall, gain_at_strobe * out, out), rises, falls


def test_residues_are_read_before_the_falls_around_the_count():
    # two packets, from 3.5 µs and 4.5 µs, take the state from -0.1067 V to 0.11 V
    states = [0.0, 0.02, -0.1067, -0.04, 0.11, 0.07, -0.12]
    time, out, rises, falls = integrator(states)
    start, end = system.residues(time, out, falls, rises[3:6])
    assert (start, end) == pytest.approx((-0.1067, 0.11), abs=1e-9)


def test_residues_take_neither_the_strobe_nor_a_neighbouring_cycle():
    states = [0.0, 0.05, 0.03, -0.08, 0.06, -0.02]
    time, out, rises, falls = integrator(states)
    start, end = system.residues(time, out, falls, rises[2:5])
    assert start == pytest.approx(0.05, abs=1e-9)
    assert end == pytest.approx(-0.08, abs=1e-9)


def test_residues_without_a_fall_before_the_first_edge_fail():
    time, out, rises, falls = integrator([0.0, 0.05, 0.03, -0.08])
    with pytest.raises(MeasureError):
        system.residues(time, out, falls[1:], rises[1:3])


def test_residues_without_a_fall_before_the_last_edge_fail():
    time, out, rises, falls = integrator([0.0, 0.05, 0.03, -0.08])
    with pytest.raises(MeasureError):
        system.residues(time, out, falls[:2], rises[1:4])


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


def test_end_of_phase_voltages_take_every_cycle_in_the_ratio_balance():
    time, clk = clock(4)
    rises = system.crossings(time, clk, 0.9)
    falls = system.crossings(time, clk, 0.9, rising=False)
    # vbel reads 0.63 V in the φ2 of the second cycle, whose bit of 1 moves the ΔVBE packet too
    second = (time > rises[1]) & (time < rises[2])
    high = np.where(clk > 0.9, 0.70, 0.72)
    low = np.where(clk > 0.9, np.where(second, 0.63, 0.60), 0.50)
    delta, _ = system.end_of_phase_voltages(time, high, low, rises, falls, [0, 1, 0], ratio=True)
    assert delta == pytest.approx(0.72 - (0.60 + 0.63 + 0.60) / 3)
    classic, _ = system.end_of_phase_voltages(time, high, low, rises, falls, [0, 1, 0])
    assert classic == pytest.approx(0.72 - 0.60)


def test_end_of_phase_voltages_need_both_packets():
    time, clk = clock(3)
    rises = system.crossings(time, clk, 0.9)
    falls = system.crossings(time, clk, 0.9, rising=False)
    with pytest.raises(MeasureError):
        system.end_of_phase_voltages(time, clk, clk, rises, falls, [1, 1])


@pytest.mark.parametrize("ones, model, error", [(92, 90, 2), (88, 90, 2), (90, 90, 0)])
def test_ones_error_is_a_magnitude(ones, model, error):
    assert system.ones_error(ones, model) == error


# the tt run of the cut below: front end from its DC run, capacitors by the netlist's design values
RECORDED = Path(__file__).parent / "cases" / "system_wave_tt.txt"
RECORDED_COLUMNS = ["time", "v(clk)", "v(bit)", "v(rst_int)", "v(xdut.nint)", "v(xdut.vcm)"]
STEP_UP = 1000e-15 * 0.10966 / 600e-15
STEP_DOWN = 200e-15 * 0.75274 / 600e-15


def recorded_residues(decisions):
    table = read_table(RECORDED, RECORDED_COLUMNS)
    time = table["time"]
    rises = system.crossings(time, table["v(clk)"], 0.9)
    falls = system.crossings(time, table["v(clk)"], 0.9, rising=False)
    reset = system.crossings(time, table["v(rst_int)"], 0.9, rising=False)
    edges = system.counting_edges(rises, reset[0], decisions)
    bits = system.logic_at(time, table["v(bit)"], 0.9, edges[:-1] - system.SETTLE_BEFORE_EDGE)
    out = table["v(xdut.nint)"] - table["v(xdut.vcm)"]
    return bits, system.residues(time, out, falls, edges)


@pytest.mark.parametrize("decisions", [1, 2, 3])
def test_recorded_residues_move_by_the_packets(decisions):
    bits, (start, end) = recorded_residues(decisions)
    expected = np.sum(np.where(bits == 1, -STEP_DOWN, STEP_UP))
    assert list(bits) == [1, 0, 0][:decisions]
    assert start == pytest.approx(0, abs=1e-3)
    assert end - start == pytest.approx(expected, abs=1e-3)


def test_recorded_run_too_short_for_the_count_fails():
    with pytest.raises(MeasureError):
        recorded_residues(4)
