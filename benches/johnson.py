"""The divider's output checks shared by the div and div_release benches: rising and falling crossings of a sampled
waveform, and the state of a j0..j7 word on the netlist's 16-state Johnson sequence (blocks/tspc_div16.sp: j(i) <=
j(i-1), j0 <= not j7 at each clk edge)."""


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising, or falling), by linear interpolation between samples."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] - a * (t[i] - t[i - 1]) / (b - a))
    return out


def johnson_state(bits):
    """State 0..15 of a legal Johnson word j0..j7 (s = popcount for j7 = 0, 16 - popcount for j7 = 1), or None."""
    n = sum(bits)
    if bits[7] == 0:
        want = [1] * n + [0] * (8 - n)
        return n if bits == want else None
    want = [0] * (8 - n) + [1] * n
    return (16 - n) % 16 if bits == want else None
