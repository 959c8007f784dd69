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


# Sensitivities d ln(figure) / d code (rows lsb_in_uv, pdf_ratio, puc_ratio;
# columns puf, pdf, puc), from the steps of 16 codes that the full searches at
# tt took on this DAC (schematic, 27 C); ss and ff came within 12 % of them.
NOMINAL = ((0.0, 0.0, -0.00404),
           (0.00376, -0.00369, 0.0),
           (0.00379, 0.00005, -0.00375))
SETS = ('puf', 'pdf', 'puc')
MAX_RUNS = 10
# Half a code's worth of any figure: one code moves each by 0.33 to 0.44 %.
ROUNDING = 0.0025


def table_codes(header, root=None):
    """The codes of the stored table for the corner that the header selects."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        fail('cannot read the header %s: %s' % (header, error))
    match = re.search(r'^\.param trim_corner\s*=\s*(\d+)\s*$', text, re.M)
    if not match:
        fail('no trim_corner in %s' % header)
    corner = int(match.group(1))
    if corner not in (0, 1, 2):
        fail('trim_corner %d in %s is not 0, 1 or 2' % (corner, header))
    path = os.path.join(root or ROOT, 'trim', 'codes.spice')
    try:
        with open(path) as handle:
            table = handle.read()
    except OSError as error:
        fail('cannot read the trim table %s: %s' % (path, error))
    codes = {}
    for name in SETS:
        match = re.search(r'^\.param cal_%s_code = \{trim_corner == 0 \? (\d+) : '
                          r'trim_corner == 1 \? (\d+) : (\d+)\}$' % name, table, re.M)
        if not match:
            fail('no line for cal_%s_code in %s' % (name, path))
        codes[name] = int(match.group(corner + 1))
        if not 0 <= codes[name] <= 127:
            fail('cal_%s_code %d in %s is out of range' % (name, codes[name], path))
    return codes


def main():
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    workdir = os.environ.get('SIGNOFF_DIR')
    if not (header and netlist and workdir):
        fail('SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set')

    targets = tuple(TARGETS)
    goal = numpy.log([TARGETS[t] for t in targets])
    logs = lambda figures: numpy.log([figures[t] for t in targets])

    def error(item):
        return max(abs(item[1][name] / target - 1) for name, target in TARGETS.items())

    # Newton steps from the stored table's codes for this process, with the
    # nominal sensitivities. A step that halves the worst error, or brings it
    # within half a code, is kept. Otherwise, while the best point is more than
    # half a code from a target, the sensitivities are measured there once (a
    # step of 16 codes in each set) and the steps go on with them.
    history = []

    def run(codes):
        history.append((dict(codes), evaluate(codes, header, netlist, workdir, len(history))))
        return history[-1]

    run(table_codes(header))
    jacobian = numpy.array(NOMINAL)
    measured = False
    while len(history) < MAX_RUNS:
        best_codes, best = min(history, key=error)
        before = error((best_codes, best))
        step = numpy.linalg.solve(jacobian, goal - logs(best))
        codes = {n: int(max(0, min(127, round(best_codes[n] + step[k])))) for k, n in enumerate(SETS)}
        if not any(codes == c for c, _ in history):
            after = error(run(codes))
            if after < before / 2 or before > after <= ROUNDING:
                continue
        # No new point, or too little progress: within half a code of every
        # target that is rounding; further off, the sensitivities are measured.
        if min(map(error, history)) <= ROUNDING or measured or len(history) + 3 > MAX_RUNS:
            break
        best_codes, best = min(history, key=error)
        for column, name in enumerate(SETS):
            probe = dict(best_codes)
            probe[name] += 16 if probe[name] <= 111 else -16
            _, figures = run(probe)
            jacobian[:, column] = (logs(figures) - logs(best)) / (probe[name] - best_codes[name])
        measured = True

    # best point by the worst relative error of the three sets
    best_codes, best = min(history, key=error)
    for name in ('puc', 'puf', 'pdf'):
        print('cal_%s = %d' % (name, best_codes[name]))
    for name in FIGURES:
        print('%s = %.6g' % (name, best[name]))


if __name__ == '__main__':
    main()
