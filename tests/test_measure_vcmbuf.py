import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
STATES = ('phase1', 'phase2d', 'phase2v', 'gap')


def write_states(folder, gbw, poles):
    freq = np.logspace(2, 9, 281)
    for state in STATES:
        loop = gbw / (1j * freq) / (1 + 1j * freq / poles[state])
        with open(folder / ('loop_%s.txt' % state), 'w') as out:
            for f, t in zip(freq, loop):
                out.write(' %.8e  %.8e  %.8e\n' % (f, t.real, t.imag))
    return folder


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, '-m', 'measure.vcmbuf'], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(' = ') for line in stdout.splitlines())}


# known answers: gbw 10 MHz with a pole at 10 MHz crosses at 7.862 MHz with 51.83 deg, at 100 MHz 84.3 deg
@pytest.mark.parametrize('worst', STATES)
def test_worst_state_is_judged(tmp_path, worst):
    poles = {state: 100e6 for state in STATES}
    poles[worst] = 10e6
    result = run_main(write_states(tmp_path, 10e6, poles))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values['phase_margin_deg'] == pytest.approx(51.83, abs=0.3)
    assert values['pm_%s_deg' % worst] == pytest.approx(51.83, abs=0.3)
    assert values['ugf_%s_mhz' % worst] == pytest.approx(7.862, rel=0.01)
    for state in STATES:
        if state != worst:
            assert values['pm_%s_deg' % state] == pytest.approx(84.3, abs=0.3)


def test_half_the_bandwidth_is_seen(tmp_path):
    result = run_main(write_states(tmp_path, 5e6, {state: 100e6 for state in STATES}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values['ugf_gap_mhz'] == pytest.approx(4.99, rel=0.01)
    assert values['phase_margin_deg'] == pytest.approx(87.1, abs=0.3)


def test_swapped_sign_fails(tmp_path):
    folder = write_states(tmp_path, 10e6, {state: 100e6 for state in STATES})
    text = (folder / 'loop_phase2v.txt').read_text().splitlines()
    flipped = []
    for line in text:
        f, re_part, im_part = (float(x) for x in line.split())
        flipped.append(' %.8e  %.8e  %.8e' % (f, -re_part, -im_part))
    (folder / 'loop_phase2v.txt').write_text('\n'.join(flipped) + '\n')
    result = run_main(folder)
    assert result.returncode != 0
    assert 'phase_margin_deg' not in result.stdout


def test_missing_state_fails(tmp_path):
    folder = write_states(tmp_path, 10e6, {state: 100e6 for state in STATES})
    (folder / 'loop_gap.txt').unlink()
    result = run_main(folder)
    assert result.returncode != 0
    assert 'phase_margin_deg' not in result.stdout


def test_garbled_state_fails(tmp_path):
    folder = write_states(tmp_path, 10e6, {state: 100e6 for state in STATES})
    shutil.copy(CASES / 'ota_garbled_loop.txt', folder / 'loop_phase1.txt')
    result = run_main(folder)
    assert result.returncode != 0
    assert 'phase_margin_deg' not in result.stdout


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != 'SIGNOFF_DIR'}
    result = subprocess.run([sys.executable, '-m', 'measure.vcmbuf'], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
