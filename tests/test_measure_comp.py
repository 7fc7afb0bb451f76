import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import comp
from measure.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
VDD = 1.8
VCM = 0.9


def waveform(signs, decided, kicks=None, held=0.5e-3, bitb=None):
    """Strobes at 230 to 260 ns of each 300 ns cycle; the bit moves 3 ns after the rising edge."""
    kicks = kicks or [-0.8e-3] * len(signs)
    rows = []
    previous = 0.0
    for k, (sign, decision, kick) in enumerate(zip(signs, decided, kicks)):
        start = k * 300e-9
        before = VCM + sign * held
        bit = VDD if decision > 0 else 0.0
        complement = VDD - bit if bitb is None else bitb
        for offset, inp, strobe, out in [(1e-9, before, 0, previous), (228e-9, before, 0, previous),
                                         (229e-9, before, VDD, previous), (233e-9, before + kick, VDD, bit),
                                         (258e-9, before + kick, VDD, bit), (259e-9, before + kick, 0, bit),
                                         (299e-9, before + kick, 0, bit)]:
            rows.append((start + offset, inp, VCM, sign * 0.5e-3, strobe, out,
                         complement if out == bit else VDD - previous))
        previous = bit
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(comp.COLUMNS)}


ALTERNATING = [-1, 1, -1, 1, -1, 1, -1, 1]


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, '-m', 'measure.comp'], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(' = ') for line in stdout.splitlines())}


def test_known_case_has_one_wrong_decision():
    table = read_table(CASES / 'comp_one_wrong.txt', comp.COLUMNS)
    values = comp.figures(comp.decisions(table))
    assert values['wrong_decisions'] == 1
    assert values['decisions'] == 8
    assert values['kickback_mv'] == pytest.approx(-0.8, abs=1e-6)
    assert values['held_input_min_mv'] == pytest.approx(0.5, abs=1e-6)


def test_right_decisions_count_none():
    values = comp.figures(comp.decisions(waveform(ALTERNATING, ALTERNATING)))
    assert values['wrong_decisions'] == 0


def test_inverted_bit_counts_every_decision():
    inverted = [-sign for sign in ALTERNATING]
    values = comp.figures(comp.decisions(waveform(ALTERNATING, inverted)))
    assert values['wrong_decisions'] == len(ALTERNATING)


def test_equal_bit_and_complement_is_wrong():
    values = comp.figures(comp.decisions(waveform(ALTERNATING, ALTERNATING, bitb=VDD)))
    assert values['wrong_decisions'] == len(ALTERNATING) // 2


@pytest.mark.parametrize('kicks', [
    [-0.3e-3, -0.9e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3],
    [-0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.9e-3],
])
def test_largest_kick_in_either_order(kicks):
    values = comp.figures(comp.decisions(waveform(ALTERNATING, ALTERNATING, kicks=kicks)))
    assert values['kickback_mv'] == pytest.approx(-0.9, abs=1e-6)


def test_held_input_range():
    values = comp.figures(comp.decisions(waveform(ALTERNATING, ALTERNATING, held=0.4e-3)))
    assert values['held_input_min_mv'] == pytest.approx(0.4, abs=1e-6)
    assert values['held_input_max_mv'] == pytest.approx(0.4, abs=1e-6)


def test_same_sign_twice_fails():
    signs = [-1, 1, 1, -1, 1, -1, 1, -1]
    with pytest.raises(comp.MeasureError):
        comp.figures(comp.decisions(waveform(signs, signs)))


def test_too_few_decisions_fail():
    with pytest.raises(comp.MeasureError):
        comp.figures(comp.decisions(waveform(ALTERNATING[:6], ALTERNATING[:6])))


def test_main_prints_figures(tmp_path):
    shutil.copy(CASES / 'comp_one_wrong.txt', tmp_path / 'comp.txt')
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)['wrong_decisions'] == 1


def test_main_fails_on_missing_file(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert 'wrong_decisions' not in result.stdout


def test_main_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / 'comp_garbled.txt', tmp_path / 'comp.txt')
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert 'wrong_decisions' not in result.stdout
