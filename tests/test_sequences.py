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


def test_checkerboard_clock_never_stops():
    program, _ = sequences.checkerboard()
    edges = [cycle.edge for cycle in program.cycles]
    assert all(b - a <= 2 * PERIOD for a, b in zip(edges, edges[1:]))


def test_idle_bench_reads_after_a_stopped_clock():
    program = sequences.idle()
    edges = [cycle.edge for cycle in program.cycles]
    gaps = [(b - a, cycle) for a, b, cycle in zip(edges, edges[1:], program.cycles[1:]) if b - a > 2 * PERIOD]
    assert len(gaps) == 1
    gap, cycle = gaps[0]
    assert gap >= 1e-6
    assert cycle.op == "read"


def test_energy_waits_for_done_under_the_override():
    # DONE rises just after the falling edge that ends the fourth settling compare, 6 cycles after
    # release, and the first access leaves it at least half a cycle
    program = sequences.energy()
    first = next(cycle for cycle in program.cycles if cycle.op != "nop")
    assert first.edge > program.release + 6.5 * PERIOD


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


# margin bench

ROOT = sequences.Path(sequences.__file__).resolve().parent.parent


def test_margin_reads_a_zero_and_a_one_after_calibration():
    program = sequences.margin()
    reads, _ = program.expected_reads(sequences.margin_memory())
    assert [word & 1 for _, word in reads] == [0, 1]
    assert reads[0][0].edge > program.release + 19 * PERIOD


def test_margin_transient_has_the_fine_step_and_samples_the_rail_at_rest():
    program = sequences.margin()
    assert sequences.margin_lines(program) == [f".tran 0.1n {program.end:.4e} 0 0.1n uic"]
    lines = sequences.margin_control_lines(program)
    level = float(next(line for line in lines if line.startswith("set level_time")).split("=")[1])
    last_read = [cycle for cycle in program.cycles if cycle.op == "read"][-1]
    assert last_read.edge - PERIOD / 2 < level < last_read.edge


def test_margin_samples_every_cell_once():
    samples = sequences.margin_samples()
    assert sorted((s["row"], s["column"]) for s in samples) == [(r, c) for r in range(16) for c in range(4)]
    assert sum(s["stored"] for s in samples) == 32


def test_margin_deck_switches_nothing_inside_the_transient():
    deck = (ROOT / "benches" / "margin.sp").read_text()
    circuit = deck[:deck.index(".control")]
    assert "time" not in re.sub(r"(?m)^\*.*$", "", circuit).lower()
    # the current points hold BL only; BLB of every column floats
    assert re.findall(r"(?m)^vforce_bl\d", deck) == [f"vforce_bl{c}" for c in range(4)]
    array_alone = circuit[circuit.index(".else"):circuit.index(".endif")]
    sources = [line for line in array_alone.lower().splitlines() if line.startswith("v")]
    assert sources and not any("blb" in line for line in sources)


def test_margin_array_draws_its_mismatch_ahead_of_the_branches():
    # ngspice draws agauss for both branches of a .if, so an array inside them would be drawn
    # anew for the current points
    deck = (ROOT / "benches" / "margin.sp").read_text().replace("\n+", " ")
    body = deck[deck.index(".subckt anicol_margin"):deck.index(".ends anicol_margin")]
    lines = [line for line in body.split("\n")[1:] if line.strip() and not line.startswith("*")]
    assert lines[0].startswith("xarray BL0 BLB0 ") and lines[0].endswith(" margin_array")
    assert lines[1] == ".if (cut == 0)"
    assert sum(line.startswith("xarray") for line in lines) == 1
    assert sum(line.startswith("x") for line in lines[:lines.index(".if (cut == 0)")]) == 1
    # the transient carries the closed rows as load, the current points as cells
    branch = lines[lines.index(".if (cut == 0)"):lines.index(".else")]
    assert any(line.endswith(" margin_rows_load") for line in branch)
    alone = lines[lines.index(".else"):lines.index(".endif")]
    assert any(line.endswith(" margin_rows") for line in alone)


def test_margin_array_keeps_the_slice_array_in_its_parts():
    deck = (ROOT / "spice" / "anicol_array.sp").read_text()
    memory = sequences.margin_memory()
    text = "\n".join(sequences.margin_array_lines(memory, deck))
    read_part = text[:text.index(".ends margin_array")]
    rows_part = text[text.index(".subckt margin_rows "):]
    # the read row and every replica and wire line of the slice's array
    for line in deck.splitlines():
        if line.startswith(("xrep_", "cw_", "xcell_0_")):
            assert line in read_part
    # the other rows hold the pattern as replica cells, one for each cell of the slice
    cells = [line.split() for line in rows_part.splitlines() if line.startswith("xcell_")]
    assert len(cells) == 60
    for fields in cells:
        row, column = map(int, fields[0][len("xcell_"):].split("_"))
        assert fields[3] == f"WL{row}" and fields[1] == f"BL{column}"
        assert fields[-1] == ("anicol_cell_one" if memory[row * 4 + column] else "anicol_cell_zero")


def test_margin_nodesets_match_the_initial_conditions():
    memory = sequences.margin_memory()
    nodesets = sequences.margin_nodesets(memory)
    assert len(nodesets) == 4
    assert nodesets[1] == (".nodeset v(xdut.xarray.xcell_0_1.bitb)=0 v(xdut.xarray.xcell_0_1.bit)={vdd}")


def test_checkerboard_saves_the_rail_and_latch_nodes():
    text = "\n".join(sequences.probe_control_lines([5.75e-7]))
    assert "set snapshot_times = ( 5.750000e-07 )" in text
    assert "v(xdut.vcl)" in text
    for bit in range(4):
        assert f"v(xdut.xslice{bit}.xperiphery.out)" in text
        assert f"v(xdut.xslice{bit}.xperiphery.outr)" in text
        assert f"v(xdut.xslice{bit}.xperiphery.dl)" in text
