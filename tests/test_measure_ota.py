import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ota

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'


def write_loop(path, freq, loop):
    with open(path, 'w') as out:
        for f, t in zip(freq, loop):
            out.write(' %.8e  %.8e  %.8e\n' % (f, t.real, t.imag))


def integrator_with_pole(freq, gbw, pole):
    return gbw / (1j * freq) / (1 + 1j * freq / pole)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, '-m', 'measure.ota'], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(' = ')
        out[name] = float(value)
    return out


# known answers: gbw 10 MHz with a pole at 10 MHz crosses at 7.862 MHz with 51.83 deg
def test_known_margin():
    freq = np.logspace(2, 9, 281)
    ugf, pm, _ = ota.margin(freq, integrator_with_pole(freq, 10e6, 10e6))
    assert ugf == pytest.approx(7.862e6, rel=0.01)
    assert pm == pytest.approx(51.83, abs=0.3)


def test_margin_follows_second_pole():
    freq = np.logspace(2, 9, 281)
    _, pm_far, _ = ota.margin(freq, integrator_with_pole(freq, 10e6, 100e6))
    _, pm_near, _ = ota.margin(freq, integrator_with_pole(freq, 10e6, 5e6))
    assert pm_far == pytest.approx(84.3, abs=0.3)
    assert pm_near == pytest.approx(38.67, abs=0.3)


def test_negative_margin_is_not_folded():
    freq = np.logspace(-2, 3, 201)
    loop = 100 / (1 + 1j * freq) ** 3
    ugf, pm, _ = ota.margin(freq, loop)
    assert ugf == pytest.approx(4.532, rel=0.01)
    assert pm == pytest.approx(-52.7, abs=0.5)


def test_positive_feedback_sign_fails():
    freq = np.logspace(2, 9, 281)
    with pytest.raises(ota.MeasureError):
        ota.margin(freq, -integrator_with_pole(freq, 10e6, 10e6))


def test_second_crossing_fails():
    freq = np.logspace(2, 9, 281)
    resonance = 1 / (1 - (freq / 1e8) ** 2 + 1j * freq / (1e8 * 300))
    with pytest.raises(ota.MeasureError):
        ota.margin(freq, 1e6 / (1j * freq) * resonance)


def test_no_crossing_fails():
    freq, loop = ota.read_loop(CASES / 'ota_no_crossing_loop.txt')
    with pytest.raises(ota.MeasureError):
        ota.margin(freq, loop)


def test_below_unity_from_the_start_fails():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(ota.MeasureError):
        ota.margin(freq, 0.5 / (1 + 1j * freq / 1e4))


def phase_folder(tmp_path, margins):
    freq = np.logspace(2, 9, 281)
    for name, pole in margins.items():
        write_loop(tmp_path / ('loop_%s.txt' % name), freq, integrator_with_pole(freq, 10e6, pole))
    return tmp_path


@pytest.mark.parametrize('poles, worst', [
    ({'phase1': 5e6, 'phase2d': 100e6, 'phase2v': 100e6, 'gap': 100e6}, 38.67),
    ({'phase1': 100e6, 'phase2d': 5e6, 'phase2v': 100e6, 'gap': 100e6}, 38.67),
    ({'phase1': 100e6, 'phase2d': 100e6, 'phase2v': 5e6, 'gap': 100e6}, 38.67),
])
def test_main_prints_the_worse_phase(tmp_path, poles, worst):
    result = run_main(phase_folder(tmp_path, poles))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values['phase_margin_deg'] == pytest.approx(worst, abs=0.3)
    assert values['pm_phase1_deg'] == pytest.approx(38.67 if poles['phase1'] == 5e6 else 84.3, abs=0.3)
    assert values['pm_phase2_deg'] == pytest.approx(min(values['pm_phase2d_deg'], values['pm_phase2v_deg']))


def test_gap_is_printed_but_not_judged(tmp_path):
    result = run_main(phase_folder(tmp_path, {'phase1': 100e6, 'phase2d': 100e6, 'phase2v': 100e6, 'gap': 5e6}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values['pm_gap_deg'] == pytest.approx(38.67, abs=0.3)
    assert values['phase_margin_deg'] == pytest.approx(84.32, abs=0.3)


def test_main_fails_on_missing_file(tmp_path):
    folder = phase_folder(tmp_path, {'phase1': 100e6, 'phase2d': 100e6, 'gap': 100e6})
    result = run_main(folder)
    assert result.returncode != 0
    assert 'phase_margin_deg' not in result.stdout


def test_main_fails_on_garbled_file(tmp_path):
    folder = phase_folder(tmp_path, {'phase1': 100e6, 'phase2d': 100e6, 'phase2v': 100e6, 'gap': 100e6})
    shutil.copy(CASES / 'ota_garbled_loop.txt', folder / 'loop_phase2v.txt')
    result = run_main(folder)
    assert result.returncode != 0
    assert 'phase_margin_deg' not in result.stdout


def test_main_fails_on_nan(tmp_path):
    folder = phase_folder(tmp_path, {'phase1': 100e6, 'phase2d': 100e6, 'phase2v': 100e6, 'gap': 100e6})
    text = (folder / 'loop_phase1.txt').read_text().splitlines()
    text[10] = ' 1.0e+03  nan  0.0'
    (folder / 'loop_phase1.txt').write_text('\n'.join(text) + '\n')
    assert run_main(folder).returncode != 0


def test_main_fails_without_folder():
    env = {k: v for k, v in os.environ.items() if k != 'SIGNOFF_DIR'}
    result = subprocess.run([sys.executable, '-m', 'measure.ota'], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
