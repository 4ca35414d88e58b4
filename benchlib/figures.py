"""Figures of the whole-macro benches, from the waveforms and the access schedule."""

import numpy as np

from .waves import WaveError, crossings, settle_time, value_at, value_at_sample

DATA_BITS = 4
COLUMNS = 4
SAMPLE_BEFORE_NEXT_EDGE = 0.5e-9
REST_BEFORE_EDGE = 0.2e-9


def _vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"vector {name} is missing") from None


def clock_edges(waves, vdd):
    return crossings(_vector(waves, "time"), _vector(waves, "clk"), vdd / 2, rising=True)


def _edge_near(edges, when, period):
    if len(edges) == 0:
        raise WaveError("the clock never rises")
    index = int(np.argmin(np.abs(edges - when)))
    if abs(edges[index] - when) > period / 4:
        raise WaveError(f"no clock edge near {when:.4g} s")
    return float(edges[index])


def read_results(waves, schedule, vdd):
    """Per read: the clock edge, the bits read, the bits expected and each bit's settling time."""
    time = _vector(waves, "time")
    period = schedule["period"]
    if not schedule["reads"]:
        raise WaveError("the schedule has no reads")
    edges = clock_edges(waves, vdd)
    results = []
    for read in schedule["reads"]:
        edge = _edge_near(edges, read["edge"], period)
        sample = edge + period - SAMPLE_BEFORE_NEXT_EDGE
        got, settle = 0, []
        for bit in range(DATA_BITS):
            q = _vector(waves, f"q{bit}")
            high = value_at(time, q, sample) > vdd / 2
            got |= int(high) << bit
            want_high = bool((read["expected"] >> bit) & 1)
            settled = settle_time(time, q, edge, sample, want_high, vdd)
            settle.append(None if settled is None else settled - edge)
        results.append({"edge": edge, "address": read["address"], "expected": read["expected"],
                        "got": got, "settle": settle})
    return results


def _need_reads(results):
    if not results:
        raise WaveError("no reads")


def error_count(results):
    _need_reads(results)
    return sum(bin(r["got"] ^ r["expected"]).count("1") for r in results)


def worst_access(results):
    """Worst time from the clock edge to a Q bit within 10 % of its expected rail."""
    _need_reads(results)
    worst = 0.0
    for r in results:
        for bit, settled in enumerate(r["settle"]):
            if settled is None:
                raise WaveError(f"Q{bit} never settles at its expected rail in the read at {r['edge']:.4g} s")
            worst = max(worst, settled)
    return worst


def _window(waves, start_name, stop_name, edge, period, vdd):
    time = _vector(waves, "time")
    starts = crossings(time, _vector(waves, start_name), vdd / 2, rising=True)
    stops = crossings(time, _vector(waves, stop_name), vdd / 2, rising=True)
    start = starts[(starts > edge) & (starts < edge + period)]
    stop = stops[(stops > edge) & (stops < edge + period)]
    if len(start) == 0 or len(stop) == 0:
        raise WaveError(f"no {start_name} or {stop_name} edge in the cycle at {edge:.4g} s")
    if stop[0] <= start[0]:
        raise WaveError(f"{stop_name} rises before {start_name} in the cycle at {edge:.4g} s")
    return start[0], stop[0]


def peak_to_peak(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveError("fewer than two samples between the window's edges")
    inner = signal[window]
    ends = [value_at(time, signal, start), value_at(time, signal, stop)]
    return float(max(inner.max(), *ends) - min(inner.min(), *ends))


def read_window_swings(waves, results, period, vdd, prefix):
    """Worst peak-to-peak of a per-slice node from REN rising to SAE rising, over reads and slices.

    prefix "dl" takes DL of each slice; prefix "bl" takes the selected bitline of each slice.
    """
    _need_reads(results)
    time = _vector(waves, "time")
    worst = 0.0
    for r in results:
        start, stop = _window(waves, "ren", "sae", r["edge"], period, vdd)
        for bit in range(DATA_BITS):
            if prefix == "dl":
                name = f"dl{bit}"
            else:
                name = f"bl{bit}_{r['address'] % COLUMNS}"
            worst = max(worst, peak_to_peak(time, _vector(waves, name), start, stop))
    return worst


def calibration_cycles(waves, vdd, release_pin="rst_n", rising=True):
    """Rising clock edges after the reset's release, up to and including the one that raised DONE.

    The release is RST_N rising, or PD falling after a power-down.
    """
    time = _vector(waves, "time")
    release = crossings(time, _vector(waves, release_pin), vdd / 2, rising=rising)
    done = crossings(time, _vector(waves, "done"), vdd / 2, rising=True)
    if len(release) == 0:
        raise WaveError(f"{release_pin.upper()} never releases the reset")
    done = done[done > release[0]]
    if len(done) == 0:
        raise WaveError("DONE never rises after the reset release")
    edges = clock_edges(waves, vdd)
    return int(np.count_nonzero((edges > release[0]) & (edges <= done[0])))


def stored_errors(cells, nodes, snapshots, vdd):
    """Cells whose stored bit differs from the expected memory at each snapshot.

    nodes lists the bitb node of each cell, word by word and bit by bit; a stored 1 holds bitb low.
    cells holds a sample of every node at each snapshot's own time.
    """
    if not snapshots or not nodes:
        raise WaveError("no snapshots or no cells to compare")
    time = _vector(cells, "time")
    errors = 0
    for snapshot in snapshots:
        memory = {int(k): v for k, v in snapshot["memory"].items()}
        for index, node in enumerate(nodes):
            word, bit = divmod(index, DATA_BITS)
            one = value_at_sample(time, _vector(cells, node), snapshot["time"]) < vdd / 2
            if one != bool((memory[word] >> bit) & 1):
                errors += 1
    return errors


def _rising_in_cycle(waves, name, edge, period, vdd):
    time = _vector(waves, "time")
    found = crossings(time, _vector(waves, name), vdd / 2, rising=True)
    found = found[(found > edge) & (found < edge + period)]
    if len(found) == 0:
        raise WaveError(f"{name.upper()} does not rise in the cycle at {edge:.4g} s")
    return float(found[0])


def _slices_with(waves, prefix):
    found = [bit for bit in range(DATA_BITS) if f"{prefix}{bit}" in waves]
    if not found:
        raise WaveError(f"no {prefix} vector of any slice")
    return found


def clamp_rail(waves, results, period, vdd):
    """Worst VCL drop and worst DL offset at REN over every read.

    The drop is VCL at REN against VCL just before the read's clock edge, after the idle before
    it. The offset is DL against VCL, both at REN, in every slice whose DL was saved.
    """
    _need_reads(results)
    time = _vector(waves, "time")
    vcl = _vector(waves, "vcl")
    slices = _slices_with(waves, "dl")
    drop, offset = 0.0, 0.0
    for r in results:
        ren = _rising_in_cycle(waves, "ren", r["edge"], period, vdd)
        rest = value_at(time, vcl, r["edge"] - REST_BEFORE_EDGE)
        at_ren = value_at(time, vcl, ren)
        drop = max(drop, abs(at_ren - rest))
        for bit in slices:
            offset = max(offset, abs(value_at(time, _vector(waves, f"dl{bit}"), ren) - at_ren))
    return drop, offset


def rail_sag(waves, results, period, vdd):
    """Worst VCL at REN against the highest level the rail rests at before any read of the run.

    Back-to-back accesses can pull the rest level itself down, which the drop against the level
    just before each access does not show.
    """
    _need_reads(results)
    time = _vector(waves, "time")
    vcl = _vector(waves, "vcl")
    rest = max(value_at(time, vcl, r["edge"] - REST_BEFORE_EDGE) for r in results)
    lowest = min(value_at(time, vcl, _rising_in_cycle(waves, "ren", r["edge"], period, vdd)) for r in results)
    return rest - lowest


def sense_signals(waves, results, period, vdd):
    """OUT - OUTR at SAE for the worst stored 1 and the worst stored 0, over reads and saved slices.

    A stored 1 draws the cell current through the conveyor, so OUT falls below OUTR. The worst 1
    is the highest OUT - OUTR among the 1 reads, the worst 0 the lowest among the 0 reads.
    """
    _need_reads(results)
    time = _vector(waves, "time")
    slices = _slices_with(waves, "out")
    ones, zeros = [], []
    for r in results:
        sae = _rising_in_cycle(waves, "sae", r["edge"], period, vdd)
        for bit in slices:
            signal = (value_at(time, _vector(waves, f"out{bit}"), sae)
                      - value_at(time, _vector(waves, f"outr{bit}"), sae))
            (ones if (r["expected"] >> bit) & 1 else zeros).append(signal)
    if not ones or not zeros:
        raise WaveError("the reads need stored 1s and stored 0s")
    return max(ones), min(zeros)


SEARCH_COMPARES = 16
PASSES = 4
BITS = 4
RESET_CODE = 8
PIN_SETTLE = 0.2e-9
QUIET_AFTER_SAMPLE = 1e-9


def _code_at(waves, when, vdd):
    code = 0
    for bit in range(BITS):
        if value_at(_vector(waves, "time"), _vector(waves, f"code{bit}"), when) > vdd / 2:
            code |= 1 << bit
    return code


def _search_position(index):
    """Pass and trial bit of the index-th compare: the four passes in turn on each bit, from bit 3."""
    return index % PASSES, BITS - 1 - index // PASSES


def calibration_compares(waves, vdd):
    """The compares of the search after the reset release, up to DONE, in order.

    A compare runs in a cycle whose rising edge finds CAL high, on the code that the pins show at
    that edge, and the FSM takes Q0 at the next rising edge. Slice 0's latch decides when one of
    its decision nodes first rises through half the supply after the edge (decide1 for a 1), and
    Q0 has settled once it enters 10 % of the rail of that decision and stays there until 1 ns
    after the sampling edge, before the next compare can move it.
    """
    time = _vector(waves, "time")
    release = crossings(time, _vector(waves, "rst_n"), vdd / 2, rising=True)
    done = crossings(time, _vector(waves, "done"), vdd / 2, rising=True)
    if len(release) == 0:
        raise WaveError("RST_N never releases the reset")
    done = done[done > release[0]]
    if len(done) == 0:
        raise WaveError("DONE never rises after the reset release")
    edges = clock_edges(waves, vdd)
    edges = edges[(edges > release[0]) & (edges < done[0])]
    q0 = _vector(waves, "q0")
    decisions = {value: crossings(time, _vector(waves, f"decide{value}"), vdd / 2, rising=True)
                 for value in (0, 1)}
    compares = []
    for edge, sample in zip(edges, edges[1:]):
        if value_at(time, _vector(waves, "cal"), edge - PIN_SETTLE) < vdd / 2:
            continue
        first = {value: found[found > edge] for value, found in decisions.items()}
        first = {value: float(found[0]) for value, found in first.items() if len(found)}
        if not first:
            raise WaveError(f"slice 0's latch does not decide in the compare of {edge:.4g} s")
        decided = min(first, key=first.get)
        settled = settle_time(time, q0, first[decided], sample + QUIET_AFTER_SAMPLE, bool(decided), vdd)
        if settled is None:
            raise WaveError(f"Q0 does not settle at the latch's decision in the compare of {edge:.4g} s")
        compares.append({"edge": float(edge), "sample": float(sample), "code": _code_at(waves, edge, vdd),
                         "result": value_at(time, q0, sample) > vdd / 2, "settled": settled})
    return compares


def pass_codes(compares):
    """The code that each pass of the search ends on, replayed from its compares.

    Every compare's code must be the one that the search sets from the results before it, so a
    compare that the waveforms place wrongly is an error rather than a code.
    """
    if len(compares) != SEARCH_COMPARES:
        raise WaveError(f"{len(compares)} compares in the search, {SEARCH_COMPARES} expected")
    codes = [None] * PASSES
    for index, compare in enumerate(compares):
        number, trial = _search_position(index)
        mask = 1 << trial
        expected = RESET_CODE if trial == BITS - 1 else codes[number] | mask
        if compare["code"] != expected:
            raise WaveError(f"compare {index} ran at code {compare['code']}, the search sets {expected}")
        codes[number] = expected if compare["result"] else expected & ~mask
    return codes


def compare_slack(compares):
    """Least time from Q0's settling to the rising edge at which the FSM takes it."""
    if not compares:
        raise WaveError("no compares")
    return min(c["sample"] - c["settled"] for c in compares)
