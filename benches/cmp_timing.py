#!/usr/bin/env python3
"""Comparator decision time in a conversion, against the strobe delay.

The sequencer turns each decision into the injection strobes of the same
cycle, which clk_dly gates, so the comparator output must settle before
clk_dly rises with the time that the sequencer's gates take to spare. Each
edge of cmp is timed from the latch clock edge that it follows, and against
the first rise of clk_dly after that latch clock edge.
"""

from pathlib import Path

import code_error


def read_waves(path):
    """Time and the columns latch_clk, clk_dly and cmp of one wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise code_error.BadRun(f"cannot read {line!r} in {Path(path).name}") from None
        if len(values) != 4:
            raise code_error.BadRun(f"{Path(path).name}: {len(values)} columns in {line!r}, not 4")
        rows.append(values)
    if len(rows) < 2:
        raise code_error.BadRun(f"{Path(path).name} holds no waveform")
    return rows


def crossings(rows, column, level, rising=None):
    """Times at which a column crosses a level, by linear interpolation.

    rising True keeps the upward crossings, False the downward ones and None both.
    """
    times = []
    for (t0, *v0), (t1, *v1) in zip(rows, rows[1:]):
        a, b = v0[column] - level, v1[column] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if (up and rising is not False) or (down and rising is not True):
            times.append(t0 + (t1 - t0) * a / (a - b))
    return times


def timing(path, supply, start, stop):
    """Latest cmp edge after latch_clk and least time from a cmp edge to clk_dly, in ns.

    Only edges between start and stop (the conversion) count. An edge with no
    latch clock edge before it in the window, or with no clk_dly edge after
    that latch clock edge, voids the run.
    """
    if supply <= 0 or stop <= start:
        raise code_error.BadRun(f"supply {supply} V and window {start} to {stop} s are not a run")
    rows = read_waves(path)
    if rows[0][0] > start or rows[-1][0] < stop:
        raise code_error.BadRun(f"{Path(path).name} does not span {start} to {stop} s")
    half = supply / 2
    latch = [t for t in crossings(rows, 0, half, rising=True) if start <= t <= stop]
    strobe = crossings(rows, 1, half, rising=True)
    edges = [t for t in crossings(rows, 2, half) if start <= t <= stop]
    if not edges:
        raise code_error.BadRun("cmp has no edge in the conversion")
    delays, margins = [], []
    for edge in edges:
        before = [t for t in latch if t < edge]
        if not before:
            raise code_error.BadRun(f"cmp edge at {edge:.4e} s follows no latch clock edge")
        clock = before[-1]
        after = [t for t in strobe if t > clock]
        if not after:
            raise code_error.BadRun(f"no clk_dly edge follows the latch clock edge at {clock:.4e} s")
        delays.append(edge - clock)
        margins.append(after[0] - edge)
    return {
        "cmp_delay_ns": max(delays) * 1e9,
        "cmp_margin_ns": min(margins) * 1e9,
        "cmp_edges": len(edges),
    }
