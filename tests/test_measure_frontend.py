import math
import shutil
from pathlib import Path

import pytest

from measure import frontend
from measure.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
NOISE = ["frequency", "onoise_spectrum"]
RESPONSE = ["frequency", "high", "low"]


def noise_of(case):
    table = read_table(CASES / case, NOISE)
    return frontend.integrated_noise(table["frequency"], table["onoise_spectrum"])


def run_main(tmp_path, monkeypatch, noise_high, noise_low, response):
    for case, name in [(noise_high, "noise_high.txt"), (noise_low, "noise_low.txt"),
                       (response, "gate_response.txt")]:
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return frontend.main()


def test_flat_noise():
    assert noise_of("frontend_noise_flat.txt") == pytest.approx(1e-8 * math.sqrt(1e9 - 1e3), rel=1e-3)


def test_single_pole_noise():
    expected = math.sqrt(1e-14 * 1e6 * (math.atan(1e3) - math.atan(1e-3)))
    assert noise_of("frontend_noise_pole.txt") == pytest.approx(expected, rel=2e-3)


def test_short_sweep_fails():
    with pytest.raises(MeasureError):
        noise_of("frontend_noise_short.txt")


def test_silent_devices_fail():
    table = read_table(CASES / "frontend_noise_flat.txt", NOISE)
    with pytest.raises(MeasureError):
        frontend.integrated_noise(table["frequency"], 0 * table["onoise_spectrum"])


@pytest.mark.parametrize("case", ["frontend_response_high_peaks.txt", "frontend_response_low_peaks.txt"])
def test_worse_node_is_taken_in_either_order(tmp_path, monkeypatch, capsys, case):
    assert run_main(tmp_path, monkeypatch, "frontend_noise_flat.txt", "frontend_noise_pole.txt", case) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # a q of 1 peaks at 1/sqrt(0.75)
    assert float(lines["peaking_db"]) == pytest.approx(-10 * math.log10(0.75), abs=0.01)
    assert float(lines["vn_high_uv"]) == pytest.approx(316.228, rel=1e-3)
    assert float(lines["vn_low_uv"]) == pytest.approx(125.25, rel=2e-3)


def test_falling_response_reads_zero():
    table = read_table(CASES / "frontend_response_flat.txt", RESPONSE)
    assert frontend.peaking_db(table["high"]) == 0.0
    assert frontend.peaking_db(table["low"]) == 0.0


def test_missing_response_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "frontend_noise_flat.txt", "frontend_noise_flat.txt", None) != 0
    assert "peaking_db" not in capsys.readouterr().out


def test_garbled_noise_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "wake_garbled.txt", "frontend_noise_flat.txt",
                    "frontend_response_flat.txt") != 0
