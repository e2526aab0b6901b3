#!/usr/bin/env python3
"""Writes this folder's small waveforms for tests/test_div_release.py: an ideal divider behind the div_release
bench's checks, as piecewise-linear columns (time, ck, rstb, fb, j0..j7) at the corners only.

The clock rises through vdd/2 at E = 1.0 ns and every 312.5 ps (10 ps edges, high for half a period). rstb rises at
REL. The divider leaves reset on its edge E1 (E, or the next edge when E is lost) in Johnson state 3, moves one
state at each later edge (the pins 60 ps after it), and fb rises 80 ps after the 16th edge from E1. Each case breaks
it in one way (fb is high in reset and falls 8 periods after E):
    counted   E counted: fb after edge 16 from E
    lost      E lost: fb after edge 17
    early     fb one period early (after edge 15)
    late      fb a whole period off (after edge 18: the ring's self-correction, not the preset's phase)
    illegal   counted, but the word at edge 6 reads 11011000 (a runt left a bit behind) for one period
    nofb      counted, fb never rises
"""

from pathlib import Path

VDD = 1.2
T = 312.5e-12
E = 1.0e-9
EDGE = 10e-12
REL = E + 5e-12
N_EDGES = 20


def word(s):
    s %= 16
    return [1] * s + [0] * (8 - s) if s <= 8 else [0] * (s - 8) + [1] * (16 - s)


def case(first_fb_edge, lost=False, illegal_at=None, fb_rises=True):
    """Events per column as (time, level) steps; returned as sorted PWL corner lists."""
    ck = []
    for k in range(-3, N_EDGES + 1):
        t0 = E + k * T
        ck += [(t0 - EDGE / 2, 0), (t0 + EDGE / 2, 1), (t0 + T / 2 - EDGE / 2, 1), (t0 + T / 2 + EDGE / 2, 0)]
    rstb = [(REL - EDGE / 2, 0), (REL + EDGE / 2, 1)]
    e1 = 1 if lost else 0                       # E1's index from E (0: E itself)
    js = [[] for _ in range(8)]
    state = 3
    prev = word(state)
    for k in range(e1 + 1, N_EDGES):            # the ring moves from E2 on
        state += 1
        w = word(state)
        t0 = E + k * T + 60e-12
        if illegal_at is not None and k == illegal_at:
            w = [1, 1, 0, 1, 1, 0, 0, 0]
        for i in range(8):
            if w[i] != prev[i]:
                js[i] += [(t0 - EDGE / 2, prev[i]), (t0 + EDGE / 2, w[i])]
        prev = w
    t0 = E + 8 * T + 80e-12                     # fb falls half way, then rises after its edge
    fb = [(t0 - EDGE / 2, 1), (t0 + EDGE / 2, 0)]
    if fb_rises:
        t0 = E + (first_fb_edge - 1) * T + 80e-12
        fb += [(t0 - EDGE / 2, 0), (t0 + EDGE / 2, 1)]
    cols = [ck, rstb, fb] + js
    firsts = [0, 0, 1] + word(3)                # fb is high in reset (the retiming flop's preset)
    times = sorted({0.0, E + N_EDGES * T} | {t for c in cols for t, _ in c})
    out = []
    for t in times:
        row = [t]
        for c, v0 in zip(cols, firsts):
            v = v0
            for (ta, va), (tb, vb) in zip([(0.0, v0)] + c, c + [(1.0, c[-1][1] if c else v0)]):
                if ta <= t <= tb:
                    v = va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb
                    break
            row.append(v * VDD)
        out.append(row)
    return out


def write(name, rows):
    head = "time v(ck) v(rstb) v(fb) " + " ".join(f"v(j{i})" for i in range(8))
    lines = [head] + [" ".join(f"{x:.6e}" for x in r) for r in rows]
    (Path(__file__).resolve().parent / f"{name}.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("counted", case(16))
    write("lost", case(17, lost=True))
    write("early", case(15))
    write("late", case(18))
    write("illegal", case(16, illegal_at=6))
    write("nofb", case(16, fb_rises=False))
