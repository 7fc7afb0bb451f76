import os
import sys

from measure.ota import margin, read_loop
from measure.wrdata import MeasureError

STATES = ('phase1', 'phase2d', 'phase2v', 'gap')


def main():
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        print('SIGNOFF_DIR is not set', file=sys.stderr)
        return 1
    try:
        margins = {}
        lines = []
        for state in STATES:
            freq, loop = read_loop(os.path.join(folder, 'loop_%s.txt' % state))
            ugf, pm, low_db = margin(freq, loop)
            margins[state] = pm
            lines += ['pm_%s_deg = %.3f' % (state, pm), 'ugf_%s_mhz = %.4f' % (state, ugf / 1e6),
                      'gain_low_%s_db = %.2f' % (state, low_db)]
    except MeasureError as err:
        print('vcmbuf: %s' % err, file=sys.stderr)
        return 1
    print('\n'.join(lines))
    print('phase_margin_deg = %.3f' % min(margins.values()))
    return 0


if __name__ == '__main__':
    sys.exit(main())
