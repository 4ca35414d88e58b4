"""Synthetic waveforms of the whole-macro benches, with known figures, for the figure code's tests."""

import numpy as np

VDD = 1.2
PERIOD = 10e-9
REST = 0.7
EDGE = 20e-12


def ramp(time, start, rise, low, high):
    """A level that moves from low to high between start and start + rise."""
    share = np.clip((time - start) / rise, 0, 1)
    return low + (high - low) * share


def pulse(time, start, stop, height):
    return ramp(time, start, EDGE, 0, height) - ramp(time, stop, EDGE, 0, height)


def _per_read(value, count, width=4):
    """A figure given once, per read, or per read and slice, as a count x width table."""
    table = np.array(value, dtype=float)
    if table.ndim == 0:
        table = np.full((count, width), float(table))
    elif table.ndim == 1:
        table = np.repeat(table[:, None], width, axis=1)
    return table


def macro_waves(expected, got=None, delays=2.0e-9, addresses=None, swing=0.03, unselected=0.0,
                outside=0.0, drop=0.0, offset=0.0, signal_one=-0.05, signal_zero=0.04,
                ren=0.3e-9, sae=2.2e-9, points=40001, start=0.0):
    """Clock edges every period from start plus half a period on; one read at each edge.

    Q bits move to their value delays after each edge. In read k DL of slice b dips by swing[k][b]
    between REN and SAE, and by outside between 7 and 8 ns after the edge; the bitlines of the
    columns not addressed dip by unselected. VCL falls by drop[k] from 0.1 ns after the edge,
    DL sits offset[k][b] above VCL, and OUT - OUTR at SAE is signal_one or signal_zero by the bit.
    """
    got = expected if got is None else got
    count = len(expected)
    addresses = addresses or [0] * count
    delays, swing, drop_table, offset = (_per_read(value, count) for value in (delays, swing, drop, offset))
    time = np.linspace(0, start + (count + 1) * PERIOD, points)
    edges = [start + PERIOD * (k + 0.5) for k in range(count)]

    waves = {"time": time, "clk": np.zeros_like(time), "ren": np.zeros_like(time),
             "sae": np.zeros_like(time), "vcl": np.full_like(time, REST)}
    for k, edge in enumerate(edges):
        waves["clk"] += pulse(time, edge - EDGE / 2, edge + PERIOD / 2, VDD)
        waves["ren"] += pulse(time, edge + ren, edge + 2.6e-9, VDD)
        waves["sae"] += pulse(time, edge + sae, edge + 7e-9, VDD)
        waves["vcl"] -= pulse(time, edge + 0.1e-9, edge + 6e-9, drop_table[k][0])

    for bit in range(4):
        q = np.zeros_like(time)
        level = 0.0
        dl = waves["vcl"].copy()
        out = np.full_like(time, 1.0)
        outr = np.full_like(time, 1.0)
        lines = [np.full_like(time, REST) for _ in range(4)]
        for k, edge in enumerate(edges):
            new = VDD if (got[k] >> bit) & 1 else 0.0
            q = np.where(time >= edge, ramp(time, edge + delays[k][bit] - 100e-12, 100e-12, level, new), q)
            level = new
            dl += pulse(time, edge + 0.1e-9, edge + 6e-9, offset[k][bit])
            dl -= pulse(time, edge + ren + 0.2e-9, edge + sae - 0.2e-9, swing[k][bit])
            dl -= pulse(time, edge + 7e-9, edge + 8e-9, outside)
            signal = signal_one if (expected[k] >> bit) & 1 else signal_zero
            out += pulse(time, edge + ren, edge + 7e-9, signal / 2)
            outr -= pulse(time, edge + ren, edge + 7e-9, signal / 2)
            for column in range(4):
                if column != addresses[k] % 4:
                    lines[column] -= pulse(time, edge + ren + 0.2e-9, edge + sae - 0.2e-9, unselected)
        waves[f"q{bit}"] = q
        waves[f"dl{bit}"] = dl
        waves[f"out{bit}"] = out
        waves[f"outr{bit}"] = outr
        for column in range(4):
            waves[f"bl{bit}_{column}"] = lines[column]
        # the addressed column of each read carries DL inside its own cycle
        for k, edge in enumerate(edges):
            cycle = (time >= edge) & (time < edge + PERIOD)
            column = addresses[k] % 4
            waves[f"bl{bit}_{column}"] = np.where(cycle, dl, waves[f"bl{bit}_{column}"])

    schedule = {"period": PERIOD,
                "reads": [{"edge": e, "address": a, "expected": w}
                          for e, a, w in zip(edges, addresses, expected)]}
    return waves, schedule


def write_wrdata(path, waves, names):
    """Write waves as ngspice's wrdata does with wr_singlescale and wr_vecnames; names maps
    each short name to the node that the deck saves."""
    columns = ["time"] + [f"v({node})" if not node.startswith("@") else node for node in names.values()]
    data = np.column_stack([waves["time"]] + [waves[short] for short in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


RELEASE = 12e-9
FIRST = 5e-9 + 5 * PERIOD       # rising edge of the first compare


def compare_edges():
    """Rising edges of the 16 compares: four on each bit in consecutive cycles, two cycles between bits."""
    return [FIRST + (index + 2 * (index // 4)) * PERIOD for index in range(16)]


def search_waves(targets, delays=4.0e-9, decide=2.5e-9, q_path=0.3e-9, codes=None, points=60001,
                 time=None):
    """Sixteen compares from FIRST on, the four passes in turn on each bit, two cycles between bits.

    A compare reads 1 while its code is at or below its pass's target. The latch decides decide
    after the compare's edge; Q0 follows its decision q_path later, or delays[k] after the edge of
    compare k where that is later. codes replaces the code that the pins show at a compare. The
    pins show the rounded average of the passes from the falling edge after the last result.
    """
    delays = np.broadcast_to(np.array(delays, dtype=float), (16,))
    if time is None:
        time = np.linspace(0, FIRST + 27 * PERIOD, points)
    waves = {"time": time, "clk": np.zeros_like(time), "cal": np.zeros_like(time),
             "rst_n": ramp(time, RELEASE, 100e-12, 0, VDD), "decide0": np.zeros_like(time),
             "decide1": np.zeros_like(time)}
    for k in range(32):
        edge = 5e-9 + k * PERIOD
        waves["clk"] += ramp(time, edge - 50e-12, 100e-12, 0, VDD) - ramp(time, edge + 5e-9, 100e-12, 0, VDD)
    last = compare_edges()[-1]
    waves["done"] = ramp(time, last + 4 * PERIOD + 5.5e-9, 100e-12, 0, VDD)

    held = [8] * 4
    code_wave = np.full_like(time, 8.0)
    q0 = np.zeros_like(time)
    level = 0.0
    # Q0 moves only where a result differs from the one before it
    for k, edge in enumerate(compare_edges()):
        number, trial = k % 4, 3 - k // 4
        code = held[number] | (1 << trial)
        result = code <= targets[number]
        held[number] = code if result else code & ~(1 << trial)
        shown = code if codes is None or k not in codes else codes[k]
        set_at = edge - PERIOD / 2 + 0.7e-9
        code_wave = np.where(time >= set_at, shown, code_wave)
        waves["cal"] += ramp(time, set_at, 100e-12, 0, VDD) - ramp(time, set_at + PERIOD, 100e-12, 0, VDD)
        node = "decide1" if result else "decide0"
        waves[node] += ramp(time, edge + decide, 50e-12, 0, VDD) - ramp(time, edge + 7e-9, 50e-12, 0, VDD)
        new = VDD if result else 0.0
        moves = edge + max(decide + q_path, delays[k])
        q0 += ramp(time, moves - 50e-12, 100e-12, 0, new - level)
        level = new
    final = (sum(held) + 2) // 4
    code_wave = np.where(time >= last + 2 * PERIOD + PERIOD / 2 + 0.7e-9, final, code_wave)
    waves["q0"] = q0
    for bit in range(4):
        waves[f"code{bit}"] = np.where((code_wave.astype(int) >> bit) & 1, VDD, 0.0)
    return waves
