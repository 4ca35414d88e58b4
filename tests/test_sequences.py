import re

from benchlib import sequences
from benchlib.stimulus import PERIOD, Program, pin_waves, pwl_sources


def test_pattern_covers_every_row_and_column_select():
    words = sequences.pattern_words()
    assert sorted(row for row, _ in words) == list(range(16))
    assert sorted(column for _, column in words) == sorted(list(range(4)) * 4)
    # an address bit stuck at 0 or 1 folds two rows onto one: keep them in different columns
    for bit in range(4):
        for row, column in words:
            other = row ^ (1 << bit)
            assert dict(words)[other] != column


def test_every_q_bit_toggles_on_every_read():
    program, _ = sequences.checkerboard()
    reads, _ = program.expected_reads(sequences.initial_memory())
    assert len(reads) == 32
    for (_, before), (_, after) in zip(reads, reads[1:]):
        assert before ^ after == 0xF


def test_clock_stops_before_each_pattern_read():
    program, _ = sequences.checkerboard()
    edges = [cycle.edge for cycle in program.cycles]
    gaps = [(b - a, cycle) for a, b, cycle in zip(edges, edges[1:], program.cycles[1:]) if b - a > 2 * PERIOD]
    assert len(gaps) == 2
    for gap, cycle in gaps:
        assert gap >= 1e-6
        assert cycle.op == "read"


def test_initial_contents_differ_from_the_first_pattern():
    memory = sequences.initial_memory()
    for row, column in sequences.pattern_words():
        assert memory[sequences.address(row, column)] == sequences.pattern_data(row) ^ 0xF


def test_stored_one_sets_bitb_low():
    lines = sequences.cell_ic_lines({0: 0x1})
    assert lines[0] == ".ic v(xdut.xslice0.xarray.xcell_0_0.bitb)=0 v(xdut.xslice0.xarray.xcell_0_0.bit)={vdd}"
    assert lines[1] == ".ic v(xdut.xslice1.xarray.xcell_0_0.bit)=0 v(xdut.xslice1.xarray.xcell_0_0.bitb)={vdd}"


def test_inputs_change_half_a_period_before_their_edge():
    program = Program()
    program.write(0b101101, 0x9)
    waves = pin_waves(program)
    edge = program.cycles[-1].edge
    assert (edge - PERIOD / 2, 1) in waves["A0"]
    assert (edge - PERIOD / 2, 0) in waves["A1"]
    assert (edge - PERIOD / 2, 1) in waves["WE"]
    assert (edge - PERIOD / 2, 1) in waves["D3"]


def test_pwl_times_increase():
    program, _ = sequences.checkerboard()
    for line in pwl_sources(program):
        match = re.search(r"pwl\((.*)\)", line)
        if not match:
            continue
        values = match.group(1).split()
        times = [float(t) for t in values[0::2]]
        assert all(b > a for a, b in zip(times, times[1:])), line.split()[0]
