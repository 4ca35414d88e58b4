"""Clocked pin stimulus for the whole-macro benches, written as PWL sources."""

from dataclasses import dataclass, field

PERIOD = 10e-9
EDGE = 100e-12
ADDRESS_BITS = 6
DATA_BITS = 4
ROWS = 16
COLUMNS = 4


@dataclass
class Cycle:
    edge: float                 # rising CLK edge, 50 % point
    op: str                     # "read", "write" or "nop"
    address: int = 0
    data: int = 0


@dataclass
class Program:
    """A list of clock cycles with optional stopped-clock gaps between them."""

    start: float = 20e-9
    reset_cycles: int = 3
    high: float = PERIOD / 2    # clock high time
    cycles: list = field(default_factory=list)
    release: float = 0.0
    _next_edge: float = 0.0

    def __post_init__(self):
        self._next_edge = self.start
        for _ in range(self.reset_cycles):
            self._add("nop")
        # RST_N rises half a period after the last reset edge
        self.release = self.cycles[-1].edge + PERIOD / 2

    def _add(self, op, address=0, data=0):
        self.cycles.append(Cycle(self._next_edge, op, address, data))
        self._next_edge += PERIOD

    def idle(self, count):
        for _ in range(count):
            self._add("nop")

    def stop_clock(self, duration):
        # the clock rests low; the next edge comes duration after the last cycle ends
        self._next_edge += duration

    def write(self, address, data):
        self._add("write", address, data)

    def read(self, address):
        self._add("read", address)

    @property
    def end(self):
        return self._next_edge + PERIOD / 2

    def expected_reads(self, memory=None):
        """Replays the program on a plain memory and returns (cycle, expected word) per read."""
        memory = dict(memory or {})
        reads = []
        for cycle in self.cycles:
            if cycle.op == "write":
                memory[cycle.address] = cycle.data
            elif cycle.op == "read":
                if cycle.address not in memory:
                    raise ValueError(f"read of address {cycle.address} before any write")
                reads.append((cycle, memory[cycle.address]))
        return reads, memory


def _pwl(points):
    """PWL text for a list of (time, level) steps, each step with an EDGE-long ramp."""
    text = ["0 {}".format(points[0][1])]
    level = points[0][1]
    for when, new in points[1:]:
        if new == level:
            continue
        text.append(f"{when:.4e} {level}")
        text.append(f"{when + EDGE:.4e} {new}")
        level = new
    return " ".join(text)


def _level(bit):
    return "{vdd}" if bit else "0"


def pin_waves(program):
    """Per-pin step lists. Inputs change at the falling edge before the rising edge that samples them."""
    clock = [(0.0, 0)]
    for cycle in program.cycles:
        clock.append((cycle.edge - EDGE / 2, 1))
        clock.append((cycle.edge + program.high - EDGE / 2, 0))
    waves = {"CLK": clock, "RST_N": [(0.0, 0), (program.release - EDGE / 2, 1)]}
    names = ["CS", "WE"] + [f"A{i}" for i in range(ADDRESS_BITS)] + [f"D{i}" for i in range(DATA_BITS)]
    for name in names:
        waves[name] = [(0.0, 0)]
    for cycle in program.cycles:
        change = cycle.edge - PERIOD / 2
        values = {"CS": cycle.op != "nop", "WE": cycle.op == "write"}
        for i in range(ADDRESS_BITS):
            values[f"A{i}"] = (cycle.address >> i) & 1
        for i in range(DATA_BITS):
            values[f"D{i}"] = (cycle.data >> i) & 1 if cycle.op == "write" else 0
        for name, bit in values.items():
            waves[name].append((change, int(bool(bit))))
    return waves


def pwl_sources(program, resistance=500, load="5f", leave_out=()):
    """Deck lines: a PWL source, a series source resistance and a pin load for each input."""
    lines = []
    for name, steps in pin_waves(program).items():
        if name in leave_out:
            continue
        text = _pwl([(when, _level(bit)) for when, bit in steps])
        lines.append(f"vstim_{name.lower()} stim_{name.lower()} 0 pwl({text})")
        lines.append(f"rstim_{name.lower()} stim_{name.lower()} {name} {resistance}")
        lines.append(f"cstim_{name.lower()} {name} 0 {load}")
    return lines
