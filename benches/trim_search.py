#!/usr/bin/env python3
"""Trim search at 27 C for the corner's process."""
import os
import re
import subprocess
import sys

import numpy

ROOT = os.getcwd()
TARGETS = {'lsb_in_uv': 625.0, 'pdf_ratio': 1.0, 'puc_ratio': 64.0}
FIGURES = ('gain_a', 'lsb_in_uv', 'first_puf_pct', 'pdf_ratio', 'puc_ratio')
SAMPLES = ('vs_puf0', 'vs_puf1', 'vs_puf2', 'vs_puf8', 'vs_pdf8', 'vs_puc1',
           'vs0', 'vs1', 'pix0', 'pix1', 'vc0', 'vc16')


def fail(message):
    print('trim_search: ' + message, file=sys.stderr)
    sys.exit(1)


def build_deck(codes, header, netlist):
    with open(os.path.join(ROOT, 'benches/dac_steps.sp')) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith('.include'):
            path = line.split(None, 1)[1]
            if 'trim/codes.spice' in path:
                continue
            line = '.include ' + os.path.normpath(os.path.join(ROOT, 'benches', path))
        elif line.startswith('.param vdd') or line.startswith('.param trim_corner'):
            continue
        elif line.startswith('tran '):
            body.append('option temp=27')
        body.append(line)
    params = ['.param cal_%s_code = %d' % (name, codes[name]) for name in ('puc', 'puf', 'pdf')]
    return '\n'.join([lines[0], '.include ' + header, '.include ' + netlist] + params + body) + '\n'


def trim_figures(samples):
    """The trim figures from the vs and pix samples of one run, in volts."""
    # Steps of the trim firings, all over the same 64 LSB of vs.
    puf = samples['vs_puf8'] - samples['vs_puf0']
    pdf = samples['vs_puf8'] - samples['vs_pdf8']
    puc = samples['vs_puc1'] - samples['vs_pdf8']
    second = samples['vs_puf2'] - samples['vs_puf1']

    # Full scale as the converter counts it: 16 coarse steps referred to pix.
    pixel = samples['pix1'] - samples['pix0']
    if pixel == 0:
        fail('pix did not move with the pixel step')
    gain = (samples['vs1'] - samples['vs0']) / pixel
    coarse = samples['vc16'] - samples['vc0']
    for name, value in (('8 PUF firings', puf), ('8 PDF firings', pdf), ('one PUC firing', puc),
                        ('the second PUF firing', second), ('16 PUC firings', coarse)):
        if not value > 0:
            fail('the step of %s is %g V, not positive' % (name, value))
    if not gain > 0:
        fail('the gain from pix to vs is %g, not positive' % gain)

    return {
        'gain_a': gain,
        'lsb_in_uv': 1e6 * coarse / gain / 1024,
        'first_puf_pct': 100 * (samples['vs_puf1'] - samples['vs_puf0']) / second,
        'pdf_ratio': pdf / puf,
        'puc_ratio': 64 * puc / puf,
    }


def evaluate(codes, header, netlist, workdir, index):
    deck = os.path.join(workdir, 'trim_%d.sp' % index)
    with open(deck, 'w') as handle:
        handle.write(build_deck(codes, header, netlist))
    print('trim_search: run %d at puc %d puf %d pdf %d' % (index, codes['puc'], codes['puf'], codes['pdf']),
          file=sys.stderr)
    run = subprocess.run(['ngspice', '-b', deck], capture_output=True, text=True, cwd=workdir)
    with open(deck + '.log', 'w') as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or 'Error' in run.stdout + run.stderr:
        fail('ngspice failed on %s' % deck)
    samples = {}
    for name in SAMPLES:
        match = re.search(r'^%s = (\S+)$' % name, run.stdout, re.M)
        if not match:
            fail('no %s in %s.log' % (name, deck))
        try:
            samples[name] = float(match.group(1))
        except ValueError:
            fail('cannot read %s = %s in %s.log' % (name, match.group(1), deck))
        if not numpy.isfinite(samples[name]):
            fail('%s is not finite in %s.log' % (name, deck))
    figures = trim_figures(samples)
    print('trim_search: run %d gives %s' % (index, ' '.join('%s %.5g' % (n, figures[n]) for n in FIGURES)),
          file=sys.stderr)
    return figures


def main():
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    workdir = os.environ.get('SIGNOFF_DIR')
    if not (header and netlist and workdir):
        fail('SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set')

    # sensitivities of log(figure) to each code, from one step of 16 codes each
    names = ('puf', 'pdf', 'puc')
    targets = tuple(TARGETS)
    base = {'puc': 64, 'puf': 64, 'pdf': 64}
    history = [(dict(base), evaluate(base, header, netlist, workdir, 0))]
    logs = lambda figures: numpy.log([figures[t] for t in targets])
    jacobian = numpy.zeros((3, 3))
    for column, name in enumerate(names):
        codes = dict(base)
        codes[name] += 16
        history.append((codes, evaluate(codes, header, netlist, workdir, column + 1)))
        jacobian[:, column] = (logs(history[-1][1]) - logs(history[0][1])) / 16

    # Newton steps from the latest point with the same sensitivities
    goal = numpy.log([TARGETS[t] for t in targets])
    codes, figures = history[0]
    for index in (4, 5, 6):
        step = numpy.linalg.solve(jacobian, goal - logs(figures))
        codes = {n: int(max(0, min(127, round(codes[n] + step[k])))) for k, n in enumerate(names)}
        if any(codes == c for c, _ in history):
            break
        figures = evaluate(codes, header, netlist, workdir, index)
        history.append((codes, figures))

    # best point by the worst relative error of the three sets
    def error(item):
        return max(abs(item[1][name] / target - 1) for name, target in TARGETS.items())
    best_codes, best = min(history, key=error)
    for name in ('puc', 'puf', 'pdf'):
        print('cal_%s = %d' % (name, best_codes[name]))
    for name in FIGURES:
        print('%s = %.6g' % (name, best[name]))


if __name__ == '__main__':
    main()
