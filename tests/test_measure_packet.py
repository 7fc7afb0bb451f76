from pathlib import Path

import numpy as np
import pytest

from measure import capacitors, packet, trim
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 1e-6
VDD = 1.8


def loop_table(up, down, cycles=40, reset_at=3.02e-6):
    """A first-order loop sampled every 5 ns: the clock falls at whole microseconds, each
    decision is latched just after a fall, and its packet lands in the next high phase."""
    time = np.arange(0, (cycles + 5) * PERIOD, 5e-9)
    clk = VDD * (((time % PERIOD) >= PERIOD / 2))
    falls = PERIOD * np.arange(4, cycles + 5)
    state = np.zeros(falls.size)
    bits = np.zeros(falls.size, dtype=int)
    u = 0.01
    for k in range(falls.size):
        state[k] = u
        bits[k] = 1 if u > 0 else 0
        u = u + (-down if bits[k] else up)
    landed = np.searchsorted(falls + PERIOD / 2 + 100e-9, time, side="right")
    out = np.where(landed < falls.size, state[np.clip(landed, 0, falls.size - 1)], state[-1]) + 0.9
    latched = np.searchsorted(falls + 10e-9, time, side="right") - 1
    bit = np.where(latched >= 0, bits[np.clip(latched, 0, None)], 0) * VDD
    rst = VDD * ((time > reset_at - PERIOD) & (time < reset_at))
    return {
        "time": time, "v(clk)": clk, "v(bit)": bit, "v(rst_int)": rst, "v(xdut.nint)": out,
        "v(xdut.vcm)": np.full_like(time, 0.9),
        "v(vbeh_ref)": np.full_like(time, 0.65), "v(vbel_ref)": np.full_like(time, 0.54),
    }


VALUES = {"cint": 600e-15, "cv": 200e-15, "cd": 1000e-15, "cr": 600e-15, "ct": 2.65e-15}


def test_steps_of_a_known_loop():
    table = loop_table(up=0.180, down=0.250)
    steps, bits = packet.packet_steps(table)
    up, down, mu = packet.mu_from_steps(steps, bits)
    assert (up, down) == pytest.approx((0.180, 0.250), rel=1e-6)
    assert mu == pytest.approx(0.180 / 0.430, rel=1e-6)


def test_mu_error_against_the_ideal_balance():
    # ideal: up = 1000f * 0.11 / 600f, down = 200f * 0.65 / 600f
    up, down = 1000e-15 * 0.11 / 600e-15, 200e-15 * 0.65 / 600e-15
    found = packet.figures(loop_table(up=up * 1.01, down=down), VALUES, 16)
    assert found["step_up_ideal_mv"] == pytest.approx(up * 1e3)
    mu_ideal = up / (up + down)
    mu = 1.01 * up / (1.01 * up + down)
    assert found["mu_error_counts"] == pytest.approx(1024 * (mu - mu_ideal), rel=1e-4)
    assert found["mu_error_counts"] > 0


def test_a_smaller_vbe_packet_reads_as_a_positive_error_and_a_larger_as_negative():
    up, down = 1000e-15 * 0.11 / 600e-15, 200e-15 * 0.65 / 600e-15
    assert packet.figures(loop_table(up, down * 0.99), VALUES, 16)["mu_error_counts"] > 0
    assert packet.figures(loop_table(up, down * 1.01), VALUES, 16)["mu_error_counts"] < 0


def test_trim_word_moves_the_ideal_down_step():
    _, down16, _ = packet.ideal_mu(VALUES, 0.65, 0.11, 16)
    _, down20, _ = packet.ideal_mu(VALUES, 0.65, 0.11, 20)
    assert down20 - down16 == pytest.approx(4 * 2.65e-15 * 0.11 / 600e-15)


def test_ratio_balance_of_three_units():
    # t = 0: up = 600f * 0.11 / 600f, down = (200f * 0.65 - 600f * 0.11) / 600f, μ = 3 * 0.11 / 0.65
    up, down, mu = packet.ideal_mu(VALUES, 0.65, 0.11, 16, mode=1)
    assert (up, down) == pytest.approx((0.11, (0.13 - 0.066) / 0.6))
    assert mu == pytest.approx(3 * 0.11 / 0.65)
    assert packet.ideal_mu(VALUES, 0.65, 0.11, 16)[2] == pytest.approx(5 * 0.11 / (0.65 + 5 * 0.11))


def test_trim_word_moves_the_ratio_down_step_as_the_classic_one():
    _, down16, _ = packet.ideal_mu(VALUES, 0.65, 0.11, 16, mode=1)
    _, down20, _ = packet.ideal_mu(VALUES, 0.65, 0.11, 20, mode=1)
    assert down20 - down16 == pytest.approx(4 * 2.65e-15 * 0.11 / 600e-15)


def test_unknown_balance_fails():
    with pytest.raises(MeasureError):
        packet.ideal_mu(VALUES, 0.65, 0.11, 16, mode=2)


def test_ratio_mu_error_against_the_ratio_balance():
    up, down = 600e-15 * 0.11 / 600e-15, (200e-15 * 0.65 - 600e-15 * 0.11) / 600e-15
    assert packet.figures(loop_table(up, down), VALUES, 16, mode=1)["mu_error_counts"] == pytest.approx(0, abs=1e-6)
    assert packet.figures(loop_table(up, down * 0.99), VALUES, 16, mode=1)["mu_error_counts"] > 0
    assert packet.figures(loop_table(up, down * 1.01), VALUES, 16, mode=1)["mu_error_counts"] < 0
    # the classic balance would read this loop as far off
    assert abs(packet.figures(loop_table(up, down), VALUES, 16)["mu_error_counts"]) > 50


def write_table(table, path):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="", fmt="%.12e")


RATIO_UP, RATIO_DOWN = 0.11, (0.13 - 0.066) / 0.6


def test_ratio_figures_are_prefixed_with_their_drift(tmp_path):
    # cold reads +1 % on the up step, hot -1 %, so the drift is the sum of both errors
    write_table(loop_table(RATIO_UP * 1.01, RATIO_DOWN), tmp_path / "packet_ratio_cold.txt")
    write_table(loop_table(RATIO_UP * 0.99, RATIO_DOWN), tmp_path / "packet_ratio_hot.txt")
    found = packet.mode_figures(tmp_path, {0.0: VALUES, 105.0: VALUES}, 1)
    assert found["ratio_mu_error_counts_cold"] > 0 > found["ratio_mu_error_counts_hot"]
    assert found["ratio_mu_drift_counts"] == pytest.approx(
        found["ratio_mu_error_counts_cold"] - found["ratio_mu_error_counts_hot"])
    assert {"ratio_step_up_mv_cold", "ratio_packets_left_out_hot", "ratio_wrong_decisions_cold"} <= set(found)
    assert not any(name.startswith("mu_") for name in found)


def test_classic_figures_keep_their_names(tmp_path):
    up, down = 1000e-15 * 0.11 / 600e-15, 200e-15 * 0.65 / 600e-15
    write_table(loop_table(up, down), tmp_path / "packet_cold.txt")
    write_table(loop_table(up, down), tmp_path / "packet_hot.txt")
    found = packet.mode_figures(tmp_path, {0.0: VALUES, 105.0: VALUES}, 0)
    assert found["mu_drift_counts"] == pytest.approx(0, abs=1e-6)
    assert {"mu_error_counts_cold", "step_up_mv_hot", "packets_left_out_cold", "wrong_decisions_hot"} <= set(found)


@pytest.mark.parametrize("garbled", [False, True])
def test_a_missing_or_garbled_ratio_run_fails(tmp_path, garbled):
    write_table(loop_table(RATIO_UP, RATIO_DOWN), tmp_path / "packet_ratio_cold.txt")
    if garbled:
        (tmp_path / "packet_ratio_hot.txt").write_text("time v(clk)\n0 0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        packet.mode_figures(tmp_path, {0.0: VALUES, 105.0: VALUES}, 1)


def test_a_clean_loop_keeps_every_packet():
    found = packet.figures(loop_table(up=0.180, down=0.250), VALUES, 16)
    assert found["packets_left_out"] == 0
    assert found["wrong_decisions"] == 0


def test_packets_outside_the_loop_range_are_left_out():
    # up 0.2, down 0.3: the range with its margin is -0.4 to +0.3
    state = np.array([0.05, 0.25, -0.05, -0.35, -0.45, -0.25, 0.29, 0.31])
    assert packet.in_range(state, 0.2, 0.3).tolist() == [True, True, True, False, False, True, False]


def test_wrong_decisions_beyond_the_margin_in_both_signs():
    state = np.array([0.15, -0.15, 0.05, -0.05, 0.15, 0.2, -0.15, 0.0])
    bits = np.array([1, 0, 0, 1, 0, 0, 1])
    # the last three go against their states; the two near zero lie within the offset
    assert packet.wrong_decisions(state, bits) == 3
    assert packet.wrong_decisions(state, 1 - bits) == 2


def test_packets_of_one_type_fail():
    with pytest.raises(MeasureError):
        packet.mu_from_steps(np.full(10, 0.1), np.zeros(10, dtype=int))


def test_steps_of_the_wrong_sign_fail():
    with pytest.raises(MeasureError):
        packet.mu_from_steps(np.array([-0.1, 0.2, -0.1, 0.2]), np.array([0, 1, 0, 1]))


def test_a_run_without_the_reset_fails():
    table = loop_table(up=0.18, down=0.25)
    table["v(rst_int)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        packet.packet_steps(table)


def test_model_header_stops_at_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include models.spice\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    header = packet.model_header(tmp_path)
    assert ".include models.spice" in header and ".param vdd=1.8" in header
    assert ".temp" not in header and "x1" not in header


def test_model_header_of_a_deck_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include models.spice\n")
    with pytest.raises(MeasureError):
        packet.model_header(tmp_path)


def test_converter_mims_read_each_size():
    netlist = (".subckt atitherm_sc vdda vss inn\nXCINT inn nint sky130_fd_pr__cap_mim_m3_1 W=19.85 L=14.85 MF=1 m=1\n"
               "XCT0_0 inn bt0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1\n.ends\n"
               ".subckt other a\nXCX a b sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n.ends\n")
    assert capacitors.converter_mims(netlist) == [("xcint_0", 19.85, 14.85), ("xct_1", 1.0, 1.0)]


def test_converter_mims_of_an_extraction_take_the_role_of_the_bottom_plate():
    netlist = (CASES / "sc_extracted_mims.spice").read_text()
    mims = capacitors.converter_mims(netlist)
    assert [name for name, _, _ in mims] == ["xcdr_0", "xct_1", "xcv_2", "xcd_3", "xcint_4"]
    assert mims[4][1:] == (19.85, 14.85)
    found = capacitors.sets({name: 1e-15 * width * length for name, width, length in mims})
    assert found["cr"] == pytest.approx(found["cv"])
    assert found["cd"] == pytest.approx(2 * found["cv"])


def test_converter_mims_on_an_unknown_net_fail():
    netlist = ".subckt atitherm_sc inn vss\nX3 inn out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85\n.ends\n"
    with pytest.raises(MeasureError):
        capacitors.converter_mims(netlist)
    with pytest.raises(MeasureError):
        capacitors.converter_mims(netlist.replace("X3 inn out", "X3 bdr inn"))


def test_converter_mims_without_the_cell_fail():
    with pytest.raises(MeasureError):
        capacitors.converter_mims(".subckt other a\n.ends\n")


def test_capacitor_sets_sum_by_role():
    found = capacitors.sets({"xcint": 6e-13, "xcv": 2e-13, "xcd0": 2e-13, "xcdr1": 2e-13, "xct0_0": 2e-15, "xct1_0": 3e-15})
    assert found == pytest.approx({"cint": 6e-13, "cv": 2e-13, "cd": 4e-13, "cr": 2e-13, "ct": 2.5e-15})


def test_ratio_units_are_cr_and_part_of_cd():
    units = {"xcd3": 2.03e-13, "xcd4": 2.04e-13, "xcdr0": 2.00e-13, "xcdr1": 1.98e-13, "xcdr2": 2.01e-13}
    found = capacitors.sets({"xcint": 6e-13, "xcv": 2e-13, "xct0_0": 2.65e-15, **units})
    assert found["cr"] == pytest.approx(5.99e-13)
    assert found["cd"] == pytest.approx(sum(units.values()))


def test_capacitor_sets_without_ratio_units_fail():
    with pytest.raises(MeasureError):
        capacitors.sets({"xcint": 6e-13, "xcv": 2e-13, "xcd0": 2e-13, "xcd1": 2e-13, "xct0_0": 2e-15})


def test_capacitor_of_no_known_role_fails():
    with pytest.raises(MeasureError):
        capacitors.sets({"xcint": 6e-13, "xcv": 2e-13, "xcd0": 2e-13, "xct0": 2e-15, "xcload": 1e-12})


def test_trim_steps_per_word():
    steps = trim.trim_steps([0, 14, 16, 18, 31], [0.50, 0.486, 0.484, 0.482, 0.469])
    assert steps == pytest.approx(1024 * np.array([-0.001, -0.001, -0.001, -0.001]))
    uneven = trim.trim_steps([0, 14, 16, 18, 31], [0.50, 0.486, 0.483, 0.482, 0.469])
    assert uneven == pytest.approx(1024 * np.array([-0.001, -0.0015, -0.0005, -0.001]))


def test_trim_step_spread_and_reversal():
    steps = np.array([-1.0, -1.4, 0.2, -1.0])
    found = trim.step_figures(steps, -1.0)
    assert found["step_spread_pct"] == pytest.approx(120)
    assert found["reversals"] == 1
    assert trim.step_figures(np.array([-0.8, -1.2]), -1.0)["step_spread_pct"] == pytest.approx(20)
    assert trim.step_figures(np.array([-1.2, -0.8]), -1.0)["step_spread_pct"] == pytest.approx(20)


def test_trim_sweep_that_does_not_move_fails():
    with pytest.raises(MeasureError):
        trim.step_figures(np.zeros(4), 0.0)


def test_trim_words_out_of_order_fail():
    with pytest.raises(MeasureError):
        trim.trim_steps([0, 16, 15], [0.5, 0.49, 0.48])
