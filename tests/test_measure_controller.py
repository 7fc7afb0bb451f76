import numpy as np
import pytest

from measure import controller
from measure.wrdata import MeasureError

VCCD = 1.8
PERIOD = 1e-6
STEP = 5e-9
RESET_EDGE = 13.5e-6


def run(stop=50e-6, counted=None, outside=-1e-6, inside=-2e-6, extra_reset=False, en_drop=False):
    """Waveforms of a controller that counts from the edge at RESET_EDGE; bit is high every other cycle."""
    time = np.arange(0, stop, STEP)
    clk = VCCD * ((((time - 0.5e-6) % PERIOD) < PERIOD / 2) & (time >= 0.5e-6))
    rst_int = VCCD * ((time > RESET_EDGE - PERIOD + 2e-9) & (time < RESET_EDGE + 2e-9))
    if extra_reset:
        rst_int = np.maximum(rst_int, VCCD * ((time > 30e-6) & (time < 31e-6)))
    en = VCCD * (time > 2.5e-6)
    if en_drop:
        en = en * ((time < 20e-6) | (time > 21e-6))
    cycle = np.floor((time - 1.05e-6) / PERIOD)
    bit = VCCD * ((cycle % 2 == 0) & (time > 1.05e-6))
    edges = RESET_EDGE + PERIOD * np.arange(40)
    sampled = (np.interp(edges - 10e-9, time, bit) > VCCD / 2).astype(int)
    count = np.zeros_like(time, dtype=int)
    for index, edge in enumerate(edges):
        count[time > edge + 1e-9] = sampled[:index + 1].sum()
    if counted is not None:
        count = np.minimum(count, counted)
    current = np.where((time >= RESET_EDGE) & (time <= RESET_EDGE + controller.CYCLES * PERIOD), inside, outside)
    table = {"time": time, "v(clk)": clk, "v(rst_int)": rst_int, "v(en)": en, "v(bit)": bit, "i(vccd)": current}
    for bit_index in range(controller.CODE_BITS):
        table[f"v(code{bit_index})"] = VCCD * ((count >> bit_index) & 1)
    return table


def test_known_power_over_the_counting_cycles():
    assert controller.counting_power(run(), VCCD) == pytest.approx(2e-6 * VCCD, rel=1e-3)


def test_current_outside_the_window_is_left_out():
    assert controller.counting_power(run(outside=-5e-6, inside=-1e-6), VCCD) == pytest.approx(1e-6 * VCCD, rel=1e-3)
    assert controller.counting_power(run(outside=-1e-6, inside=-5e-6), VCCD) == pytest.approx(5e-6 * VCCD, rel=1e-3)


def test_current_returned_to_the_supply_reads_negative():
    assert controller.counting_power(run(outside=1e-6, inside=1e-6), VCCD) < 0


def test_a_controller_that_stops_counting_fails():
    with pytest.raises(MeasureError, match="counted"):
        controller.counting_power(run(counted=3), VCCD)


def test_second_reset_fails():
    with pytest.raises(MeasureError, match="rst_int fell 2 times"):
        controller.counting_power(run(extra_reset=True), VCCD)


def test_en_low_while_counting_fails():
    with pytest.raises(MeasureError, match="en is low"):
        controller.counting_power(run(en_drop=True), VCCD)


def test_run_too_short_fails():
    with pytest.raises(MeasureError, match="decisions"):
        controller.counting_power(run(stop=RESET_EDGE + (controller.CYCLES - 2) * PERIOD), VCCD)


def test_missing_header_setting_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "atitherm_ctrl.spice"
    netlist.write_text(".subckt atitherm_ctrl vccd vss\n.ends\n")
    monkeypatch.setattr(controller, "NETLIST", netlist)
    with pytest.raises(MeasureError, match="header"):
        controller.active_power({"vccd": "1.8"}, tmp_path)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(controller, "NETLIST", tmp_path / "atitherm_ctrl.spice")
    with pytest.raises(MeasureError, match="make ctrl"):
        controller.active_power({"header": "h", "vccd": "1.8"}, tmp_path)
