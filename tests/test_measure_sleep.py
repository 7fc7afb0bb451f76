import numpy as np
import pytest

from measure import sleep
from measure.wrdata import MeasureError, read_table, window_mean

CASES = "tests/cases"


def test_known_supply_current(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    current = -1.5e-6 + 0.5e-6 * np.sin(2 * np.pi * 1e6 * time)
    path = tmp_path / "sleep_supply.txt"
    np.savetxt(path, np.column_stack([time, current]), header="time i(vdda)", comments="")
    table = read_table(path, ["time", "i(vdda)"])
    assert sleep.supply_current(table, "i(vdda)") == pytest.approx(1.5e-6, rel=1e-3)


def test_current_returned_to_the_supply_reads_negative(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    path = tmp_path / "sleep_supply.txt"
    np.savetxt(path, np.column_stack([time, np.full_like(time, 2e-6)]), header="time i(vdda)", comments="")
    assert sleep.supply_current(read_table(path, ["time", "i(vdda)"]), "i(vdda)") == pytest.approx(-2e-6)


def test_window_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0.0, 0.0, 4.0, 4.0])
    assert window_mean(time, value, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 2.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "sleep_supply.txt", ["time", "i(vdda)"])


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/sleep_garbled.txt", ["time", "i(vdda)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sleep_supply.txt"
    path.write_text("time i(vref)\n0 1\n1 1\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "i(vdda)"])


def test_main_without_a_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 1
