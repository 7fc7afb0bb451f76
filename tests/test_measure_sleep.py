import numpy as np
import pytest

from measure import sleep
from measure.wrdata import MeasureError, read_table, window_mean

CASES = "tests/cases"


def write_run(path, macro, controller, en=0.0, steps=2001, ratio_macro=None):
    """Constant currents, the macro's changing to ratio_macro when its balance pin rises."""
    time = np.linspace(0, 20e-6, steps)
    ripple = 0.5e-6 * np.sin(2 * np.pi * 1e6 * time)
    drawn = np.where(time < 11.2e-6, macro, macro if ratio_macro is None else ratio_macro)
    columns = [time, -drawn + ripple, -controller + 0.2 * ripple, np.full_like(time, en)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(sleep.COLUMNS), comments="")
    return path


def test_known_supply_current(tmp_path):
    table = read_table(write_run(tmp_path / "sleep_supply.txt", 1.5e-6, 0.3e-6), sleep.COLUMNS)
    window = sleep.WINDOWS["classic"]
    assert sleep.supply_current(table, "i(vdda)", window) == pytest.approx(1.5e-6, rel=1e-3)
    assert sleep.supply_current(table, "i(vccd)", window) == pytest.approx(0.3e-6, rel=1e-3)


def test_current_returned_to_the_supply_reads_negative(tmp_path):
    time = np.linspace(0, 16e-6, 161)
    path = tmp_path / "sleep_supply.txt"
    np.savetxt(path, np.column_stack([time, np.full_like(time, 2e-6)]), header="time i(vdda)", comments="")
    table = read_table(path, ["time", "i(vdda)"])
    assert sleep.supply_current(table, "i(vdda)", sleep.WINDOWS["classic"]) == pytest.approx(-2e-6)


@pytest.mark.parametrize("macro, controller", [(0.4e-6, 0.1e-6), (0.1e-6, 0.4e-6)])
def test_main_prints_both_parts_and_their_sum(monkeypatch, tmp_path, capsys, macro, controller):
    write_run(tmp_path / "sleep_supply.txt", macro, controller)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_macro_ua"]) == pytest.approx(macro * 1e6, rel=1e-3)
    assert float(printed["idd_ctrl_ua"]) == pytest.approx(controller * 1e6, rel=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx((macro + controller) * 1e6, rel=1e-3)


@pytest.mark.parametrize("classic, ratio", [(0.4e-6, 0.7e-6), (0.7e-6, 0.4e-6)])
def test_main_judges_the_worse_balance(monkeypatch, tmp_path, capsys, classic, ratio):
    write_run(tmp_path / "sleep_supply.txt", classic, 0.1e-6, ratio_macro=ratio)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_macro_classic_ua"]) == pytest.approx(classic * 1e6, rel=1e-3)
    assert float(printed["idd_macro_ratio_ua"]) == pytest.approx(ratio * 1e6, rel=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(0.8, rel=1e-3)


def test_controller_awake_fails(monkeypatch, tmp_path):
    write_run(tmp_path / "sleep_supply.txt", 0.4e-6, 0.1e-6, en=1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 1


def test_window_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0.0, 0.0, 4.0, 4.0])
    assert window_mean(time, value, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 2.0)


def test_short_run_fails(monkeypatch, tmp_path):
    time = np.linspace(0, 16e-6, 161)
    path = tmp_path / "sleep_supply.txt"
    np.savetxt(path, np.column_stack([time, -time, -time, 0 * time]), header=" ".join(sleep.COLUMNS), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "sleep_supply.txt", sleep.COLUMNS)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/sleep_garbled.txt", ["time", "i(vdda)"])
    with pytest.raises(MeasureError):
        read_table(f"{CASES}/sleep_garbled_both_supplies.txt", sleep.COLUMNS)


def test_missing_controller_supply_fails(monkeypatch, tmp_path):
    time = np.linspace(0, 20e-6, 201)
    path = tmp_path / "sleep_supply.txt"
    np.savetxt(path, np.column_stack([time, 0 * time - 1e-7, 0 * time]), header="time i(vdda) v(en)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 1


def test_main_without_a_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main() == 1
