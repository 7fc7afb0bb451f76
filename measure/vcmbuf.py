import sys

from measure.ota import loop_figures
from measure.wrdata import MeasureError, run_folder

STATES = ('phase1', 'phase2d', 'phase2v', 'gap')


def main():
    try:
        folder = run_folder()
        margins = {}
        lines = []
        for state in STATES:
            margins[state], printed = loop_figures(folder, state)
            lines += printed
    except MeasureError as err:
        print('vcmbuf: %s' % err, file=sys.stderr)
        return 1
    print('\n'.join(lines))
    print('phase_margin_deg = %.3f' % min(margins.values()))
    return 0


if __name__ == '__main__':
    sys.exit(main())
