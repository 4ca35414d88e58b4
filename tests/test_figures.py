import numpy as np
import pytest

from benchlib import figures
from benchlib.waves import WaveError, read_wrdata

VDD = 1.2
PERIOD = 10e-9


def ramp(time, start, rise, low, high):
    """A level that moves from low to high between start and start + rise."""
    share = np.clip((time - start) / rise, 0, 1)
    return low + (high - low) * share


def make_waves(q_delays, expected, got=None, dl_swing=(0.03,), ren=0.3e-9, sae=2.2e-9):
    """Clock edges every period; Q bits go to their value with the given delay after each edge.

    q_delays[k][bit] is the delay of bit in read k; got defaults to the expected words.
    """
    got = got or expected
    count = len(expected)
    time = np.linspace(0, (count + 1) * PERIOD, 40001)
    edges = [PERIOD * (k + 0.5) for k in range(count)]
    clk = np.zeros_like(time)
    for edge in edges:
        clk += ramp(time, edge - 50e-12, 100e-12, 0, VDD) - ramp(time, edge + PERIOD / 2, 100e-12, 0, VDD)
    waves = {"time": time, "clk": clk}
    for bit in range(4):
        q = np.zeros_like(time)
        level = 0.0
        for k, edge in enumerate(edges):
            new = VDD if (got[k] >> bit) & 1 else 0.0
            q = np.where(time >= edge, ramp(time, edge + q_delays[k][bit] - 100e-12, 100e-12, level, new), q)
            level = new
        waves[f"q{bit}"] = q
    ren_wave = np.zeros_like(time)
    sae_wave = np.zeros_like(time)
    for edge in edges:
        ren_wave += ramp(time, edge + ren, 50e-12, 0, VDD) - ramp(time, edge + 2.6e-9, 50e-12, 0, VDD)
        sae_wave += ramp(time, edge + sae, 50e-12, 0, VDD) - ramp(time, edge + 7e-9, 50e-12, 0, VDD)
    waves["ren"] = ren_wave
    waves["sae"] = sae_wave
    for bit in range(4):
        swing = dl_swing[bit % len(dl_swing)]
        dl = np.full_like(time, 0.7)
        for edge in edges:
            window = (time > edge + ren + 0.2e-9) & (time < edge + sae - 0.2e-9)
            dl = np.where(window, 0.7 - swing, dl)
        waves[f"dl{bit}"] = dl
        for column in range(4):
            waves[f"bl{bit}_{column}"] = dl.copy()
    schedule = {"period": PERIOD,
                "reads": [{"edge": e, "address": 0, "expected": w} for e, w in zip(edges, expected)]}
    return waves, schedule


def test_access_and_errors_known_answer():
    delays = [[2.0e-9, 2.5e-9, 3.1e-9, 2.2e-9], [2.4e-9, 2.4e-9, 2.4e-9, 2.4e-9]]
    waves, schedule = make_waves(delays, [0x5, 0xA])
    results = figures.read_results(waves, schedule, VDD)
    assert figures.error_count(results) == 0
    # the bit reaches 90 % of the rail 10 ps before its ramp ends
    assert figures.worst_access(results, PERIOD) == pytest.approx(3.09e-9, abs=5e-12)


def test_worst_access_in_both_orders():
    slow_first = [[3.5e-9] * 4, [2.0e-9] * 4]
    slow_last = [[2.0e-9] * 4, [3.5e-9] * 4]
    for delays in (slow_first, slow_last):
        waves, schedule = make_waves(delays, [0x5, 0xA])
        results = figures.read_results(waves, schedule, VDD)
        assert figures.worst_access(results, PERIOD) == pytest.approx(3.49e-9, abs=5e-12)


def test_wrong_bits_are_counted_and_time_out():
    delays = [[2.0e-9] * 4, [2.0e-9] * 4]
    waves, schedule = make_waves(delays, [0x5, 0xA], got=[0x5, 0x8])
    results = figures.read_results(waves, schedule, VDD)
    assert figures.error_count(results) == 1
    assert figures.worst_access(results, PERIOD) == PERIOD


def test_excursion_window_and_worst_slice():
    delays = [[2.0e-9] * 4] * 3
    waves, schedule = make_waves(delays, [0x5, 0xA, 0x5], dl_swing=(0.02, 0.06))
    results = figures.read_results(waves, schedule, VDD)
    swing = figures.read_window_swings(waves, results, PERIOD, VDD, "dl")
    assert swing == pytest.approx(0.06, rel=1e-6)
    waves, schedule = make_waves(delays, [0x5, 0xA, 0x5], dl_swing=(0.06, 0.02))
    results = figures.read_results(waves, schedule, VDD)
    assert figures.read_window_swings(waves, results, PERIOD, VDD, "dl") == pytest.approx(0.06, rel=1e-6)


def test_excursion_refuses_swapped_window():
    delays = [[2.0e-9] * 4]
    waves, schedule = make_waves(delays, [0x5], ren=2.4e-9, sae=1.0e-9)
    results = figures.read_results(waves, schedule, VDD)
    with pytest.raises(WaveError):
        figures.read_window_swings(waves, results, PERIOD, VDD, "dl")


def test_calibration_cycles_counts_edges_after_release():
    time = np.linspace(0, 100e-9, 20001)
    clk = np.zeros_like(time)
    for k in range(10):
        edge = 5e-9 + k * PERIOD
        clk += ramp(time, edge - 50e-12, 100e-12, 0, VDD) - ramp(time, edge + 5e-9, 100e-12, 0, VDD)
    release = 20e-9       # between the edges at 15 ns and 25 ns
    done_at = 65.3e-9     # just after the edge at 65 ns: edges 25, 35, 45, 55, 65
    waves = {"time": time, "clk": clk,
             "rst_n": ramp(time, release, 100e-12, 0, VDD),
             "done": ramp(time, done_at, 100e-12, 0, VDD)}
    assert figures.calibration_cycles(waves, VDD) == 5
    waves["pd"] = VDD - waves["rst_n"]
    assert figures.calibration_cycles(waves, VDD, "pd", rising=False) == 5
    waves["done"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        figures.calibration_cycles(waves, VDD)


def test_stored_errors_reads_bitb_low_as_one():
    time = np.array([0.0, 1e-9, 2e-9])
    nodes = [f"c{i}" for i in range(8)]
    # word 0 holds 0x3, word 1 holds 0x8
    levels = {0: 0x3, 1: 0x8}
    cells = {"time": time}
    for index, node in enumerate(nodes):
        word, bit = divmod(index, 4)
        one = (levels[word] >> bit) & 1
        cells[node] = np.full_like(time, 0.0 if one else VDD)
    right = [{"time": 1e-9, "memory": {"0": 0x3, "1": 0x8}}]
    wrong = [{"time": 1e-9, "memory": {"0": 0xC, "1": 0x8}}]
    assert figures.stored_errors(cells, nodes, right, VDD) == 0
    assert figures.stored_errors(cells, nodes, wrong, VDD) == 4


def test_missing_vector_fails():
    delays = [[2.0e-9] * 4]
    waves, schedule = make_waves(delays, [0x5])
    del waves["q2"]
    with pytest.raises(WaveError):
        figures.read_results(waves, schedule, VDD)


def test_read_wrdata_names_and_garbage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(x1.m) i(v1)\n 0 0 0 0\n 1e-9 1 0.5 -1e-6\n")
    waves = read_wrdata(good)
    assert set(waves) == {"time", "a", "x1.m", "i(v1)"}
    assert waves["x1.m"][1] == 0.5
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 0\n 1e-9\n")
    with pytest.raises(WaveError):
        read_wrdata(short)
    text = tmp_path / "text.dat"
    text.write_text(" time v(a)\n 0 0\n 1e-9 nanx\n")
    with pytest.raises(WaveError):
        read_wrdata(text)
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.dat")
