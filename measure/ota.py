import math
import os
import sys

import numpy as np

from measure.wrdata import MeasureError, run_folder

PHASES = {'phase1': ['loop_phase1.txt'], 'phase2': ['loop_phase2d.txt', 'loop_phase2v.txt'],
          'gap': ['loop_gap.txt']}
JUDGED = ('phase1', 'phase2')


def read_loop(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError('%s: %s' % (path, err)) from err
    if data.shape[0] < 3 or data.shape[1] != 3:
        raise MeasureError('%s: expected frequency, real and imaginary columns' % path)
    if not np.all(np.isfinite(data)):
        raise MeasureError('%s: non-finite value' % path)
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError('%s: frequency is not rising' % path)
    return freq, data[:, 1] + 1j * data[:, 2]


def margin(freq, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasureError('loop gain is below unity at the first frequency')

    # a negative-feedback loop starts between 0 and -90 deg; a flipped sign starts near +90 or 180
    if not -135 <= np.degrees(np.angle(loop[0])) <= 45:
        raise MeasureError('loop gain has the sign of positive feedback at the first frequency')

    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise MeasureError('loop gain never crosses unity')
    k = below[0]
    if np.any(gain_db[k:] > 0):
        raise MeasureError('loop gain crosses unity more than once')
    logf = np.log10(freq)
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    ugf = 10 ** (logf[k - 1] + share * (logf[k] - logf[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])

    # the loop phase starts near 0 deg; a full turn from unwrap is folded back
    phase_at -= 360 * round((phase[0]) / 360)
    return ugf, 180 + phase_at, gain_db[0]


def loop_figures(folder, tag):
    """Phase margin of one loop-gain state, with the lines that print its figures."""
    freq, loop = read_loop(os.path.join(folder, 'loop_%s.txt' % tag))
    ugf, pm, low_db = margin(freq, loop)
    return pm, ['pm_%s_deg = %.3f' % (tag, pm), 'ugf_%s_mhz = %.4f' % (tag, ugf / 1e6),
                'gain_low_%s_db = %.2f' % (tag, low_db)]


def main():
    try:
        folder = run_folder()
        worst = {}
        for name, files in PHASES.items():
            for file in files:
                pm, lines = loop_figures(folder, file[len('loop_'):-len('.txt')])
                print('\n'.join(lines))
                worst[name] = min(worst.get(name, math.inf), pm)
    except MeasureError as err:
        print('ota: %s' % err, file=sys.stderr)
        return 1
    for name in JUDGED:
        print('pm_%s_deg = %.3f' % (name, worst[name]))
    print('phase_margin_deg = %.3f' % min(worst[name] for name in JUDGED))
    return 0


if __name__ == '__main__':
    sys.exit(main())
