import numpy as np
import pytest

from benchlib import figures
from benchlib.waves import WaveError, read_wrdata
from synthetic import PERIOD, VDD, macro_waves, ramp


def results_of(*args, **kwargs):
    waves, schedule = macro_waves(*args, **kwargs)
    return waves, figures.read_results(waves, schedule, VDD)


# reads and access

def test_access_and_errors_known_answer():
    delays = [[2.0e-9, 2.5e-9, 3.1e-9, 2.2e-9], [2.4e-9] * 4]
    _, results = results_of([0x5, 0xA], delays=delays)
    assert figures.error_count(results) == 0
    # the bit reaches 90 % of the rail 10 ps before its ramp ends
    assert figures.worst_access(results) == pytest.approx(3.09e-9, abs=5e-12)


def test_worst_access_in_both_orders():
    for delays in ([3.5e-9, 2.0e-9], [2.0e-9, 3.5e-9]):
        _, results = results_of([0x5, 0xA], delays=delays)
        assert figures.worst_access(results) == pytest.approx(3.49e-9, abs=5e-12)


def test_wrong_bit_is_counted_and_has_no_access_time():
    _, results = results_of([0x5, 0xA], got=[0x5, 0x8])
    assert figures.error_count(results) == 1
    with pytest.raises(WaveError, match="never settles"):
        figures.worst_access(results)


def test_bit_that_settles_after_the_sample_has_no_access_time():
    _, results = results_of([0x5, 0xA], delays=[2.0e-9, 9.8e-9])
    assert figures.error_count(results) == 4
    with pytest.raises(WaveError):
        figures.worst_access(results)


def test_empty_read_list_is_an_error():
    waves, schedule = macro_waves([0x5])
    with pytest.raises(WaveError):
        figures.read_results(waves, {**schedule, "reads": []}, VDD)
    for figure in (figures.error_count, figures.worst_access):
        with pytest.raises(WaveError):
            figure([])
    with pytest.raises(WaveError):
        figures.read_window_swings(waves, [], PERIOD, VDD, "dl")
    with pytest.raises(WaveError):
        figures.clamp_rail(waves, [], PERIOD, VDD)
    with pytest.raises(WaveError):
        figures.sense_signals(waves, [], PERIOD, VDD)


def test_missing_vector_fails():
    waves, schedule = macro_waves([0x5])
    del waves["q2"]
    with pytest.raises(WaveError):
        figures.read_results(waves, schedule, VDD)


# excursion

def test_excursion_worst_slice_in_either_order():
    for slices in ([0.02, 0.06, 0.01, 0.0], [0.06, 0.02, 0.0, 0.01]):
        waves, results = results_of([0x5, 0xA, 0x5], swing=[slices] * 3)
        assert figures.read_window_swings(waves, results, PERIOD, VDD, "dl") == pytest.approx(0.06, rel=1e-6)


def test_excursion_is_taken_in_the_read_window_only():
    # a 250 mV step after SAE, as after a write, lies outside the window
    waves, results = results_of([0x5, 0xA], swing=0.03, outside=0.25)
    assert figures.read_window_swings(waves, results, PERIOD, VDD, "dl") == pytest.approx(0.03, rel=1e-6)


def test_excursion_worst_read_first_or_last():
    # per read and slice; the worst read is the first, then the middle one
    first = [[0.08, 0.01, 0.01, 0.01], [0.02, 0.02, 0.02, 0.02], [0.01, 0.03, 0.01, 0.01]]
    middle = [[0.01] * 4, [0.01, 0.01, 0.07, 0.01], [0.02] * 4]
    for swing, worst in ((first, 0.08), (middle, 0.07)):
        waves, results = results_of([0x5, 0xA, 0x5], swing=swing)
        assert figures.read_window_swings(waves, results, PERIOD, VDD, "dl") == pytest.approx(worst, rel=1e-6)


def test_bitline_swing_takes_the_addressed_column():
    # columns 1, 2 and 3 in turn; the other columns dip by 200 mV, the addressed one by 40 mV
    waves, results = results_of([0x5, 0xA, 0x5], addresses=[1, 6, 11], swing=0.04, unselected=0.2)
    assert figures.read_window_swings(waves, results, PERIOD, VDD, "bl") == pytest.approx(0.04, rel=1e-6)
    waves, results = results_of([0x5, 0xA, 0x5], addresses=[1, 6, 11], swing=0.04, unselected=0.0)
    assert figures.read_window_swings(waves, results, PERIOD, VDD, "bl") == pytest.approx(0.04, rel=1e-6)


def test_excursion_refuses_swapped_window():
    waves, results = results_of([0x5], ren=2.4e-9, sae=1.0e-9)
    with pytest.raises(WaveError):
        figures.read_window_swings(waves, results, PERIOD, VDD, "dl")


# clamp rail and latch signal

def test_clamp_rail_known_answer():
    drop = [0.004, 0.012, 0.002]
    offset = [[0.001, -0.006, 0.0, 0.002], [0.0] * 4, [0.003] * 4]
    waves, results = results_of([0x5, 0xA, 0x5], drop=drop, offset=offset)
    vcl_drop, dl_offset = figures.clamp_rail(waves, results, PERIOD, VDD)
    assert vcl_drop == pytest.approx(0.012, abs=1e-6)
    assert dl_offset == pytest.approx(0.006, abs=1e-6)


def test_clamp_rail_rest_level_follows_the_rail():
    # a rail that sits 30 mV low before every access and stays there shows no drop
    waves, results = results_of([0x5, 0xA], drop=0.0)
    waves["vcl"] = waves["vcl"] - 0.03
    for bit in range(4):
        waves[f"dl{bit}"] = waves[f"dl{bit}"] - 0.03
    assert figures.clamp_rail(waves, results, PERIOD, VDD) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_rail_sag_against_the_highest_rest_level():
    waves, results = results_of([0x5, 0xA, 0x5], drop=[0.004, 0.006, 0.002])
    assert figures.rail_sag(waves, results, PERIOD, VDD) == pytest.approx(0.006, abs=1e-6)
    # the rail rests 40 mV low before the second and third reads: small drops, a large sag
    time = waves["time"]
    waves["vcl"] = waves["vcl"] - 0.04 * (time > 1.2 * PERIOD)
    drop, _ = figures.clamp_rail(waves, results, PERIOD, VDD)
    assert drop == pytest.approx(0.006, abs=1e-6)
    assert figures.rail_sag(waves, results, PERIOD, VDD) == pytest.approx(0.046, abs=1e-6)


def test_clamp_rail_needs_vcl_and_a_data_line():
    waves, results = results_of([0x5])
    for name in (["vcl"], ["dl0", "dl1", "dl2", "dl3"]):
        broken = {key: value for key, value in waves.items() if key not in name}
        with pytest.raises(WaveError):
            figures.clamp_rail(broken, results, PERIOD, VDD)


def test_sense_signals_worst_one_and_zero():
    waves, results = results_of([0x5, 0xA], signal_one=-0.05, signal_zero=0.04)
    one, zero = figures.sense_signals(waves, results, PERIOD, VDD)
    assert one == pytest.approx(-0.05, abs=1e-6)
    assert zero == pytest.approx(0.04, abs=1e-6)
    # the worst 1 is the one nearest to a 0, and a wrong sign stays visible
    waves["out2"] = waves["out2"] + 0.07
    one, zero = figures.sense_signals(waves, results, PERIOD, VDD)
    assert one == pytest.approx(0.02, abs=1e-6)
    assert zero == pytest.approx(0.04, abs=1e-6)


def test_sense_signals_need_both_values():
    waves, results = results_of([0xF, 0xF])
    with pytest.raises(WaveError):
        figures.sense_signals(waves, results, PERIOD, VDD)


# calibration and stored cells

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
    with pytest.raises(WaveError):
        figures.stored_errors(cells, nodes, [], VDD)


# waveform files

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


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_read_wrdata_refuses_values_that_are_not_finite(tmp_path, value):
    path = tmp_path / "bad.dat"
    path.write_text(f" time v(a)\n 0 0\n 1e-9 {value}\n 2e-9 0\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
