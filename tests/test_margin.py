import numpy as np
import pytest

from benchlib import margin
from benchlib.waves import WaveError

VDD = 1.2


def currents(ones, zeros):
    return ([{"cell": f"a{i}", "stored": 1, "current": c} for i, c in enumerate(ones)]
            + [{"cell": f"b{i}", "stored": 0, "current": c} for i, c in enumerate(zeros)])


def test_margin_known_answer_one_side():
    # mean 1 is 40 uA, weakest 1 at 30, reference at 20: one side 10 uA, zero side 19 uA
    data = currents([30e-6, 50e-6], [1e-6, -2e-6])
    assert margin.margin_pct(data, 20e-6) == pytest.approx(25.0)


def test_margin_known_answer_zero_side():
    # reference close to the strongest 0: 4 uA of 40 uA
    data = currents([30e-6, 50e-6], [1e-6, 6e-6])
    assert margin.margin_pct(data, 10e-6) == pytest.approx(10.0)


def test_margin_picks_worst_in_either_order():
    forward = currents([30e-6, 50e-6, 40e-6], [1e-6, 3e-6])
    backward = currents([40e-6, 50e-6, 30e-6], [3e-6, 1e-6])
    assert margin.margin_pct(forward, 18e-6) == pytest.approx(100 * 12 / 40)
    assert margin.margin_pct(backward, 18e-6) == pytest.approx(100 * 12 / 40)
    forward = currents([30e-6, 50e-6], [1e-6, 7e-6])
    backward = currents([50e-6, 30e-6], [7e-6, 1e-6])
    assert margin.margin_pct(forward, 10e-6) == margin.margin_pct(backward, 10e-6) == pytest.approx(7.5)


def test_margin_is_negative_when_the_reference_is_outside():
    assert margin.margin_pct(currents([30e-6, 50e-6], [1e-6]), 35e-6) == pytest.approx(-12.5)
    assert margin.margin_pct(currents([30e-6, 50e-6], [1e-6]), -1e-6) == pytest.approx(-5.0)


def test_margin_needs_both_kinds():
    with pytest.raises(WaveError):
        margin.margin_pct(currents([30e-6], []), 10e-6)
    with pytest.raises(WaveError):
        margin.margin_pct(currents([-30e-6], [1e-6]), 10e-6)


def synthetic(code_steps, cal_until, ref_levels, cell_levels):
    """SAE pulses every 10 ns from 2.2 ns, CODE and CAL per cycle, currents per cycle."""
    cycles = len(code_steps)
    time = np.linspace(0, cycles * 10e-9, cycles * 1000 + 1)
    cycle = np.minimum((time // 10e-9).astype(int), cycles - 1)
    phase = time - cycle * 10e-9
    waves = {"time": time,
             "sae": np.where((phase > 2.2e-9) & (phase < 7e-9), VDD, 0.0),
             "cal": np.where(cycle < cal_until, VDD, 0.0),
             "iref": np.array([ref_levels[k] for k in cycle])}
    for bit in range(4):
        waves[f"code{bit}"] = np.array([VDD if (code_steps[k] >> bit) & 1 else 0.0 for k in cycle])
    for name, levels in cell_levels.items():
        waves[name] = np.array([levels[k] for k in cycle])
    return waves


def test_reference_at_code_takes_the_last_compare():
    waves = synthetic([8, 8, 12, 10, 8, 9], 5, [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6], {})
    # compares are the first five cycles; the last one at code 8 is the fifth
    assert margin.reference_at_code(waves, 8, VDD) == pytest.approx(5e-6)
    assert margin.reference_at_code(waves, 12, VDD) == pytest.approx(3e-6)
    with pytest.raises(WaveError):
        margin.reference_at_code(waves, 9, VDD)


def test_reference_sampled_at_each_reads_sae():
    waves = synthetic([9, 9, 9], 0, [10e-6, 11e-6, 12e-6], {})
    assert margin.reference_at_reads(waves, [0.0, 10e-9], VDD, 10e-9) == pytest.approx([10e-6, 11e-6])
    with pytest.raises(WaveError):
        margin.reference_at_reads(waves, [30e-9], VDD, 10e-9)


def test_cell_currents_from_the_current_points(tmp_path):
    path = tmp_path / "cell_currents.txt"
    path.write_text("row bl0 bl1 bl2 bl3\n0 1e-6 4e-5 2e-6 3.9e-5\n1 4.1e-5 -1e-7 3.8e-5 0\n")
    samples = [{"row": row, "column": column, "stored": (row + column) % 2}
               for row in range(2) for column in range(4)]
    out = margin.read_cell_currents(path, samples)
    assert [c["current"] for c in out] == pytest.approx([1e-6, 4e-5, 2e-6, 3.9e-5, 4.1e-5, -1e-7, 3.8e-5, 0])
    assert [c["stored"] for c in out] == [0, 1, 0, 1, 1, 0, 1, 0]
    assert out[6]["cell"] == "1_2"


@pytest.mark.parametrize("text", [
    "row bl0 bl1 bl2 bl3\n0 1e-6 4e-5 2e-6 3.9e-5\n",           # row 1 missing
    "row bl0 bl1 bl2 bl3\n0 1e-6 4e-5 2e-6\n1 1 1 1 1\n",       # a column short
    "row bl0 bl1 bl2 bl3\n0 1e-6 nan 2e-6 1\n1 1 1 1 1\n",      # not a number
    "row bl0 bl1 bl2 bl3\n0 1e-6 4e-5 2e-6 1\n0 1 1 1 1\n1 1 1 1 1\n",   # a row twice
    "row bl0 bl1 bl2 bl3\n0 1e-6 4e-5 2e-6 1\n1 1 1 1 x\n",     # garbage
])
def test_cell_currents_refuse_incomplete_files(tmp_path, text):
    path = tmp_path / "cell_currents.txt"
    path.write_text(text)
    samples = [{"row": row, "column": column, "stored": 0} for row in range(2) for column in range(4)]
    with pytest.raises(WaveError):
        margin.read_cell_currents(path, samples)
