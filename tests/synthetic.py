"""Ideal converter waveforms for known-answer tests"""

import numpy as np

BITS = 8
PERIOD = 4e-9
STEP = 0.05e-9


def square(time, period, delay):
    return ((time - delay) % period) < period / 2


def converter(vdd=1.2, lsb=1.0 / 256, frames=((10, 8), (40, 8)), signal=None, flip_bit=None, stale=0.0):
    """Waveforms of an ideal channel: reset, then frames of (clocks, count), one priming frame first.

    signal(t) gives the differential input. flip_bit spoils that bit of every code, and stale holds
    each sample that much earlier than its edge.
    """
    signal = signal or (lambda t: 0.3 * np.sin(2 * np.pi * 3e6 * t))
    plan = [frames[0][0]] + [clocks for clocks, count in frames for _ in range(count)] + [frames[-1][0]]
    total = 8e-9 + sum(plan) * PERIOD + 8e-9
    time = np.arange(0, total, STEP)
    clk = np.where(square(time, PERIOD, 0.0), vdd, 0.0)
    hold, valid = np.zeros_like(time), np.zeros_like(time)
    bits = np.zeros((BITS, len(time)))
    topp, topn = np.zeros_like(time), np.zeros_like(time)
    outp = 0.4 + signal(time) / 2
    outn = 0.4 - signal(time) / 2
    topp[:], topn[:] = outp, outn

    start = 8e-9
    for number, clocks in enumerate(plan[:-1]):
        sample = start + (clocks - 8) * PERIOD + 0.5e-9
        end = start + clocks * PERIOD + 0.5e-9
        window = (time >= sample) & (time < end)
        hold[window] = vdd
        held = signal(sample - stale)
        p, n = 0.4 + held / 2, 0.4 - held / 2
        residue, code = held, 0
        for decision in range(BITS):
            moment = sample + decision * PERIOD + 3.5e-9
            bit = residue > 0
            code = code * 2 + int(bit)
            if decision < BITS - 1:
                weight = lsb * 2 ** (BITS - 2 - decision)
                later = (time >= moment) & (time < end)
                if bit:
                    p -= weight
                    residue -= weight
                else:
                    n -= weight
                    residue += weight
                topp[later], topn[later] = p, n
            if decision == 0:
                topp[(time >= sample) & (time < moment)] = 0.4 + held / 2
                topn[(time >= sample) & (time < moment)] = 0.4 - held / 2
        if flip_bit is not None:
            code ^= 1 << flip_bit
        if number > 0:
            pulse = (time >= end) & (time < end + PERIOD)
            valid[pulse] = vdd
        following = time >= end
        for bit in range(BITS):
            bits[bit, following] = vdd * ((code >> bit) & 1)
        start += clocks * PERIOD

    table = {"time": time, "clk": clk, "hold": hold, "valid": valid, "topp": topp, "topn": topn, "outp": outp, "outn": outn}
    table |= {f"d{bit}": bits[bit] for bit in range(BITS)}
    return table


def write(table, path):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(f"v({name})" if name != "time" else name for name in names)
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")
