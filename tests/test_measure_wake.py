import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import wake
from measure.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "v(en)", "v(vbeh)", "v(vbel)", "v(vcm)"]


def figures_of(case):
    return wake.wake_error(read_table(CASES / case, NAMES))


def run_main(tmp_path, monkeypatch, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "wake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return wake.main()


@pytest.mark.parametrize("case, signed", [("wake_settling_low.txt", -12.0), ("wake_settling_high.txt", 7.5)])
def test_error_both_signs(case, signed):
    figures = figures_of(case)
    assert figures["dvbe_error_signed_uv"] == pytest.approx(signed, rel=2e-3)
    assert figures["dvbe_error_uv"] == pytest.approx(abs(signed), rel=2e-3)
    assert figures["dvbe_final_mv"] == pytest.approx(107.6, abs=1e-6)
    # vcm rises with tau = 1 us, so it is 0.9 V * exp(-10) short at 10 us
    assert figures["vcm_error_uv"] == pytest.approx(0.9e6 * 4.54e-5, rel=2e-3)


def test_enable_edge_is_found():
    time = read_table(CASES / "wake_settling_low.txt", NAMES)
    assert wake.enable_time(time["time"], time["v(en)"]) == pytest.approx(2.001e-6, abs=1e-12)


def test_falling_enable_fails():
    with pytest.raises(MeasureError):
        figures_of("wake_enable_falling.txt")


def test_unsettled_final_value_fails():
    with pytest.raises(MeasureError):
        figures_of("wake_unsettled.txt")


def test_main_prints_magnitude(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "wake_settling_low.txt") == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["dvbe_error_uv"]) == pytest.approx(12.0, rel=2e-3)
    assert float(lines["dvbe_error_signed_uv"]) == pytest.approx(-12.0, rel=2e-3)


@pytest.mark.parametrize("case", [None, "wake_garbled.txt"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, case):
    assert run_main(tmp_path, monkeypatch, case) != 0
    assert "dvbe_error_uv" not in capsys.readouterr().out


def test_vbe_high_error_of_a_known_settling():
    # vbeh settles with tau = 1 us from 0.1 V low after en rises at 2 us
    time = np.linspace(0, 103e-6, 20601)
    enable = np.where(time > 2e-6, 1.8, 0.0)
    high = 0.65 - 0.1 * np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6)
    table = {"time": time, "v(en)": enable, "v(vbeh)": high, "v(vbel)": high - 0.1076, "v(vcm)": np.full_like(time, 0.9)}
    assert wake.wake_error(table)["vbe_high_error_uv"] == pytest.approx(0.1e6 * 4.54e-5, rel=1e-2)
