import shutil
from pathlib import Path

import pytest

from measure import match
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def run_main(tmp_path, monkeypatch, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "match.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return match.main()


@pytest.mark.parametrize("case, expected", [("match_plus_one_pct.txt", 1.0), ("match_minus_one_pct.txt", -1.0)])
def test_signed_ratio_error(tmp_path, monkeypatch, capsys, case, expected):
    assert run_main(tmp_path, monkeypatch, case) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ratio_error_pct"]) == pytest.approx(expected, abs=1e-6)


def test_swapped_branches_read_far_off():
    assert match.ratio_error_pct(2e-6, 16e-6) == pytest.approx(-98.4375)


def test_reversed_current_fails():
    i_high, i_low = match.read_currents(CASES / "match_low_reversed.txt")
    with pytest.raises(MeasureError):
        match.ratio_error_pct(i_high, i_low)


@pytest.mark.parametrize("case", [None, "match_garbled.txt"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, case):
    assert run_main(tmp_path, monkeypatch, case) != 0
    assert "ratio_error_pct" not in capsys.readouterr().out
