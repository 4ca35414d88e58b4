"""The access sequences of the whole-macro benches, and the deck lines they need.

Run as `python3 -m benchlib.sequences` to rewrite the generated files under benches/generated/.
"""

import json
import random
from pathlib import Path

from .stimulus import COLUMNS, PERIOD, ROWS, Program, pwl_sources

CAL_WAIT = 33          # cycles from reset release to the first access (DONE comes after 31)
OVERRIDE_WAIT = 7       # the same with TRIM_OVR high (DONE comes after 6)
IDLE_STOP = 1.0e-6      # stopped clock between the writes and the reads of the idle bench
SEED = 2026             # contents of the words the pattern does not touch
SLICES = 4


def pattern_words():
    """One word in each row, every column select used four times, rows r and r+8 in other columns."""
    return [(row, (row + row // 4) % COLUMNS) for row in range(ROWS)]


def address(row, column):
    return row * COLUMNS + column


def pattern_data(row):
    return 0x5 if row % 2 == 0 else 0xA


def initial_memory():
    """Contents set by initial conditions: the inverse of the first pattern in the words it writes,
    fixed random data elsewhere, so a lost or misdirected write leaves a cell that differs."""
    generator = random.Random(SEED)
    memory = {word: generator.randrange(16) for word in range(ROWS * COLUMNS)}
    for row, column in pattern_words():
        memory[address(row, column)] = pattern_data(row) ^ 0xF
    return memory


def checkerboard():
    program = Program()
    program.idle(CAL_WAIT)
    words = pattern_words()
    for row, column in words:
        program.write(address(row, column), pattern_data(row))
    for row, column in words:
        program.read(address(row, column))
    first_snapshot = program.end - PERIOD / 2 - 5e-9
    # the inverse goes in and comes out in descending row order, so that every Q bit toggles on
    # the first read after the last read of the first pattern
    for row, column in reversed(words):
        program.write(address(row, column), pattern_data(row) ^ 0xF)
    for row, column in reversed(words):
        program.read(address(row, column))
    program.idle(1)
    return program, first_snapshot


def energy():
    program = Program()
    program.idle(OVERRIDE_WAIT)
    program.write(address(0, 0), 0x5)
    program.write(address(5, 1), 0xA)
    for index in range(8):
        program.read(address(0, 0) if index % 2 == 0 else address(5, 1))
    program.idle(1)
    return program


def idle_words():
    """Two words in different rows and columns, so that every Q bit toggles between their reads."""
    return [(address(3, 1), 0x5), (address(12, 2), 0xA)]


def idle():
    """Calibration, two writes, a stopped clock, then the two words read back twice."""
    program = Program()
    program.idle(CAL_WAIT)
    for word, data in idle_words():
        program.write(word, data)
    program.stop_clock(IDLE_STOP)
    for _ in range(2):
        for word, _data in idle_words():
            program.read(word)
    program.idle(1)
    return program


def calibrated_reads(program, words):
    """The calibration's wait from the reset release, then one read of each word and an idle cycle."""
    program.idle(CAL_WAIT)
    for word in words:
        program.read(word)
    program.idle(1)
    return program


SHORTEST_HIGH = 3.5e-9  # the shortest clock high time of the pin table


def calibration():
    """Reset and calibration with the clock high for its shortest time, then a read of a 0 and a 1
    in every slice."""
    return calibrated_reads(Program(high=SHORTEST_HIGH), calibration_reads())


def calibration_reads():
    """Two words that differ in every bit."""
    memory = initial_memory()
    first = 0
    second = next(word for word in range(ROWS * COLUMNS) if memory[word] == memory[first] ^ 0xF)
    return [first, second]


PD_TIME = 300e-9        # power-down span at the start of the retention bench


def retention():
    """Power-down from the start, wake-up, recalibration and four reads of the initial contents."""
    return calibrated_reads(Program(start=PD_TIME + 20e-9, reset_cycles=1), retention_reads())


def retention_reads():
    """Words read after wake-up, chosen so that every Q bit toggles on every read."""
    memory = initial_memory()
    chosen = []
    last = None
    for word in range(ROWS * COLUMNS):
        value = memory[word]
        if last is None or value == last ^ 0xF:
            chosen.append(word)
            last = value
        if len(chosen) == 4:
            break
    return chosen


def cell_ic_lines(memory, instance="xdut", slices=range(SLICES)):
    """Initial conditions for every array cell: a stored 1 holds bitb low."""
    lines = []
    for word, value in sorted(memory.items()):
        row, column = divmod(word, COLUMNS)
        for bit in slices:
            one = (value >> bit) & 1
            cell = f"{instance}.xslice{bit}.xarray.xcell_{row}_{column}"
            low, high = ("bitb", "bit") if one else ("bit", "bitb")
            lines.append(f".ic v({cell}.{low})=0 v({cell}.{high})={{vdd}}")
    return lines


PIN_FLOPS = {"cs": 1, "we": 0, "cal": 0, "a0": 0, "a1": 0, "a2": 0, "a3": 0, "a4": 0, "a5": 0,
             "d0": 0, "d1": 0, "d2": 0, "d3": 0}


def periphery_ic_lines(instance="xdut"):
    """Initial conditions that put the periphery's latches and the wordlines in the state that the
    pins give at time 0: clock low, every pin low, reset held, the CS flop holding its inverted
    request high. A latch left at 0 V on both sides sits on its metastable point."""
    control = f"{instance}.xcontrol"
    levels = {f"{instance}.vddp": 1, f"{control}.clock_n": 1, f"{control}.clock": 0,
              f"{control}.sae_hold": 0, f"{control}.sae_hold_n": 1,
              f"{instance}.rst_s": 1, f"{instance}.wl_clamp": 1, f"{instance}.xsync.first": 1,
              f"{instance}.xsync.second": 1, f"{instance}.wl_en": 0}
    # Every wordline driver starts with its input high, or all 16 rows open for the first
    # picoseconds onto bitlines at 0 V and pull stored cells to mid-rail.
    for row in range(ROWS):
        levels.update({f"{instance}.xrowdec.wl_n{row}": 1, f"{instance}.wl{row}": 0})
    for name, bit in PIN_FLOPS.items():
        flop = f"{control}.xf{name}"
        levels.update({f"{flop}.clkp": 0, f"{flop}.m1": bit, f"{flop}.m2": 1 - bit,
                       f"{flop}.mfb": bit, f"{flop}.s1": 1 - bit})
    for bit in range(SLICES):
        periphery = f"{instance}.xslice{bit}.xperiphery"
        levels.update({f"{periphery}.xlatch.held": 0, f"{periphery}.xlatch.held_n": 1,
                       f"{periphery}.xwdrv.wden_n": 1})
    return [f".ic v({node})=" + ("{vdd}" if high else "0") for node, high in levels.items()]


def cell_nodes(instance="xdut"):
    """The bitb node of every array cell, word by word and bit by bit."""
    nodes = []
    for word in range(ROWS * COLUMNS):
        row, column = divmod(word, COLUMNS)
        for bit in range(SLICES):
            nodes.append(f"{instance}.xslice{bit}.xarray.xcell_{row}_{column}.bitb")
    return nodes


def probe_names(instance="xdut"):
    """Short names of the figures' nodes, each with the node that the deck saves."""
    probes = {name: name for name in ("clk", "rst_n", "pd", "done", "q0", "q1", "q2", "q3")}
    probes["ren"] = f"{instance}.ren"
    probes["sae"] = f"{instance}.sae"
    for bit in range(SLICES):
        probes[f"dl{bit}"] = f"{instance}.xslice{bit}.xperiphery.dl"
        for column in range(COLUMNS):
            probes[f"bl{bit}_{column}"] = f"{instance}.xslice{bit}.bl{column}"
    return probes


def read_path_probes(instance="xdut"):
    """Clamp rail and latch inputs of every slice, for the rail and sense figures."""
    probes = {"vcl": f"{instance}.vcl"}
    for bit in range(SLICES):
        probes[f"out{bit}"] = f"{instance}.xslice{bit}.xperiphery.out"
        probes[f"outr{bit}"] = f"{instance}.xslice{bit}.xperiphery.outr"
    return probes


def calibration_probes(instance="xdut"):
    """CAL, the code pins and slice 0's decision nodes, for the figures of each compare."""
    latch = f"{instance}.xslice0.xperiphery.xlatch"
    probes = {"cal": f"{instance}.cal", "decide1": f"{latch}.s2", "decide0": f"{latch}.s1"}
    probes.update({f"code{bit}": f"code{bit}" for bit in range(4)})
    return probes


def probe_control_lines(snapshot_times, instance="xdut"):
    """A .control block that names the nodes the checkerboard deck saves and writes out, and
    the times at which it samples every cell."""
    nodes = (list(probe_names(instance).values()) + list(read_path_probes(instance).values())
             + list(calibration_probes(instance).values()))
    probes = " ".join(f"v({node})" for node in nodes)
    times = " ".join(f"{when:.6e}" for when in snapshot_times)
    return [".control", "set cells = ( " + " ".join(cell_nodes(instance)) + " )",
            f"set probes = ( {probes} )", f"set snapshot_times = ( {times} )", ".endc"]


def margin_memory():
    """Slice 0 holds a checkerboard, so every column has cells of both values."""
    return {row * COLUMNS + column: (row + column) % 2 for row in range(ROWS) for column in range(COLUMNS)}


REFERENCE_LEG = "@n.xdut.xperiphery.xleg.xleg.nsg13_lv_nmos[ids]"
MARGIN_READS = (0, 1)   # row 0: a stored 0 in column 0 and a stored 1 in column 1
MARGIN_ROW = 0
LEVEL_BEFORE_EDGE = 0.2e-9


def margin():
    """Reset, calibration and two reads of slice 0, as in the macro."""
    return calibrated_reads(Program(), MARGIN_READS)


def margin_lines(program):
    """The transient of the margin bench."""
    return [f".tran 0.1n {program.end:.4e} 0 0.1n uic"]


def margin_samples():
    """Every array cell of slice 0, row by row, with the value it holds."""
    memory = margin_memory()
    return [{"row": row, "column": column, "stored": memory[row * COLUMNS + column]}
            for row in range(ROWS) for column in range(COLUMNS)]


def margin_control_lines(program):
    """Saved nodes of the transient, and the time at which the clamp level is taken for the
    current points: just before the last read's clock edge, where the rail rests after calibration."""
    reads = [cycle for cycle in program.cycles if cycle.op == "read"]
    nodes = ["v(vdd)", "v(clk)", "v(rst_n)", "v(done)", "v(q0)", "v(xdut.ren)", "v(xdut.sae)", "v(xdut.cal)",
             "v(xdut.vcl)", "v(xdut.xperiphery.dl)", "v(xdut.xperiphery.out)", "v(xdut.xperiphery.outr)",
             "v(code0)", "v(code1)", "v(code2)", "v(code3)", REFERENCE_LEG]
    return [".control", "set probes = ( " + " ".join(nodes) + " )",
            f"set level_time = {reads[-1].edge - LEVEL_BEFORE_EDGE:.4e}", ".endc"]


def margin_ic_lines(memory):
    """Initial conditions of the row that the transient reads, the only array cells that both of the
    margin bench's netlists hold."""
    read_row = {word: value for word, value in memory.items() if word // COLUMNS == MARGIN_ROW}
    return [line.replace("xdut.xslice0.xarray", "xdut.xarray") for line in cell_ic_lines(read_row, slices=[0])]


def margin_nodesets(memory):
    """Cell states for the operating points of the current points, one line a cell of the read row.
    The other rows are replica cells there, whose held node is tied."""
    return [line.replace(".ic ", ".nodeset ", 1) for line in margin_ic_lines(memory)]


# Junction and overlap of one idle cell's access device on its bitline (0.2/0.13 um, 0.02 pm2 of
# drain and 0.3 um of drain edge), an estimate
IDLE_CELL_LOAD = 0.14e-15


def margin_array_lines(memory, array_deck):
    """The margin bench's array, from the slice's own (spice/anicol_array.sp), in three parts.

    margin_array: the read row and the replica column with the array's wire estimates, in both
    netlists. margin_rows_load: the other rows in the transient, where their wordlines stay low and
    they are only load on the bitlines. margin_rows: the other rows in the current points, as
    replica cells holding the pattern, since an operating point has no initial conditions and a
    .nodeset on a node that the transient's netlist lacks stops ngspice.
    """
    lines = [line for line in array_deck.splitlines()]
    replica = [line for line in lines if line.startswith("xrep_")]
    wires = [line for line in lines if line.startswith("cw_")]
    lines_ports = " ".join(f"BL{c} BLB{c}" for c in range(COLUMNS))
    out = [f".subckt margin_array {lines_ports} WL{MARGIN_ROW} RBL RBLB "
           + " ".join(f"RWL1_{k}" for k in range(4)) + " RWL0 VDD VSS"]
    out += [f"xcell_{MARGIN_ROW}_{c} BL{c} BLB{c} WL{MARGIN_ROW} VDD VSS anicol_cell" for c in range(COLUMNS)]
    out += replica + wires + [".ends margin_array", ""]
    idle = ROWS - 1
    out += [f".subckt margin_rows_load {lines_ports} VSS",
            f"* {idle} idle cells on each line, {IDLE_CELL_LOAD * 1e15:.2f} fF each"]
    out += [f"cl_{name.lower()} {name} VSS {idle * IDLE_CELL_LOAD * 1e15:.3g}f"
            for c in range(COLUMNS) for name in (f"BL{c}", f"BLB{c}")]
    out += [".ends margin_rows_load", ""]
    others = [row for row in range(ROWS) if row != MARGIN_ROW]
    out += [f".subckt margin_rows {lines_ports} " + " ".join(f"WL{r}" for r in others) + " VDD VSS"]
    for row in others:
        for c in range(COLUMNS):
            cell = "anicol_cell_one" if memory[row * COLUMNS + c] else "anicol_cell_zero"
            out.append(f"xcell_{row}_{c} BL{c} BLB{c} WL{row} VDD VSS {cell}")
    out += [".ends margin_rows"]
    return out


def schedule(program, memory=None):
    reads, final = program.expected_reads(memory)
    return {
        "period": PERIOD,
        "release": program.release,
        "end": program.end,
        "reads": [{"edge": cycle.edge, "address": cycle.address, "expected": word}
                  for cycle, word in reads],
        "writes": [{"edge": cycle.edge, "address": cycle.address, "data": cycle.data}
                   for cycle in program.cycles if cycle.op == "write"],
        "final": {str(word): value for word, value in sorted(final.items())},
    }


HEADER = "* Generated by benchlib/sequences.py ({}); do not edit by hand.\n"

# The runs with cell initial conditions start from them (uic) rather than from an operating point,
# which does not converge at the slow corner with 512 conditions. The energy run has none and
# starts from its operating point, since a cold start with every node at 0 V does not converge.
# Steps are held to 0.1 ns, because one longer step across the switching delay chain collapsed
# ("timestep too small") at ff. ngspice sizes its first step from TSTEP, so a small TSTEP starts
# the uic run, where every node of the periphery leaves 0 V at once, with a sub-picosecond step.
TSTEP = 10e-12
MAX_STEP = 0.1e-9


def tran_line(end, uic=True):
    return f".tran {TSTEP:.4g} {end:.4e} 0 {MAX_STEP:.4g}" + (" uic" if uic else "")


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    memory = initial_memory()

    program, first_snapshot = checkerboard()
    data = schedule(program, memory)
    after_first = dict(memory)
    for row, column in pattern_words():
        after_first[address(row, column)] = pattern_data(row)
    data["snapshots"] = [
        {"time": first_snapshot, "memory": {str(k): v for k, v in sorted(after_first.items())}},
        {"time": program.end - PERIOD / 2 - 5e-9, "memory": data["final"]},
    ]
    (folder / "checkerboard_stim.sp").write_text(
        HEADER.format("checkerboard") + "\n".join(pwl_sources(program)) + "\n"
        + tran_line(program.end) + "\n")
    (folder / "checkerboard_ic.sp").write_text(
        HEADER.format("checkerboard") + "\n".join(cell_ic_lines(memory) + periphery_ic_lines()) + "\n")
    (folder / "checkerboard.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "cell_nodes.txt").write_text("\n".join(cell_nodes()) + "\n")
    (folder / "checkerboard_probes.sp").write_text(
        HEADER.format("checkerboard")
        + "\n".join(probe_control_lines([s["time"] for s in data["snapshots"]])) + "\n")

    program = margin()
    memory = margin_memory()
    data = schedule(program, memory)
    data["cells"] = margin_samples()
    (folder / "margin_stim.sp").write_text(
        HEADER.format("margin") + "\n".join(pwl_sources(program) + margin_lines(program)) + "\n")
    (folder / "margin_ic.sp").write_text(
        HEADER.format("margin") + "\n".join(margin_ic_lines(memory) + margin_nodesets(memory)) + "\n")
    array_deck = (Path(__file__).resolve().parent.parent / "spice" / "anicol_array.sp").read_text()
    (folder / "margin_array.sp").write_text(
        HEADER.format("margin") + "\n".join(margin_array_lines(memory, array_deck)) + "\n")
    (folder / "margin_probes.sp").write_text(
        HEADER.format("margin") + "\n".join(margin_control_lines(program)) + "\n")
    (folder / "margin.json").write_text(json.dumps(data, indent=1) + "\n")
    memory = initial_memory()

    program = calibration()
    (folder / "calibration_stim.sp").write_text(
        HEADER.format("calibration") + "\n".join(pwl_sources(program)) + "\n"
        + tran_line(program.end) + "\n")
    (folder / "calibration_ic.sp").write_text(
        HEADER.format("calibration") + "\n".join(cell_ic_lines(memory) + periphery_ic_lines()) + "\n")
    (folder / "calibration.json").write_text(json.dumps(schedule(program, memory), indent=1) + "\n")

    program = energy()
    (folder / "energy_stim.sp").write_text(
        HEADER.format("energy") + "\n".join(pwl_sources(program)) + "\n"
        + tran_line(program.end) + "\n"
        + f".param tread={program.cycles[-9].edge:.4e}\n")
    (folder / "energy_ic.sp").write_text(
        HEADER.format("energy") + "\n".join(cell_ic_lines(memory) + periphery_ic_lines()) + "\n")
    (folder / "energy.json").write_text(json.dumps(schedule(program), indent=1) + "\n")

    write_idle(folder, memory)

    program = retention()
    (folder / "retention_stim.sp").write_text(
        HEADER.format("retention") + "\n".join(pwl_sources(program, leave_out=("RST_N",))) + "\n"
        + tran_line(program.end) + f"\n.param tpd={PD_TIME:.4e}\n")
    (folder / "retention.json").write_text(json.dumps(schedule(program, memory), indent=1) + "\n")
    (folder / "retention_ic.sp").write_text(
        HEADER.format("retention") + "\n".join(cell_ic_lines(memory)) + "\n")


def write_idle(folder, memory):
    program = idle()
    data = schedule(program, memory)
    first_read = next(index for index, cycle in enumerate(program.cycles) if cycle.op == "read")
    data["stop"] = {"start": program.cycles[first_read - 1].edge + PERIOD,
                    "end": program.cycles[first_read].edge}
    (folder / "idle_stim.sp").write_text(
        HEADER.format("idle") + "\n".join(pwl_sources(program)) + "\n" + tran_line(program.end) + "\n"
        + f".param tstop_start={data['stop']['start']:.4e} tstop_end={data['stop']['end']:.4e}\n")
    (folder / "idle.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    write_all(Path(__file__).resolve().parent.parent / "benches" / "generated")
