"""Sense-margin figures of one bit slice: each cell's read current against the reference."""

import math
from pathlib import Path

import numpy as np

from .waves import WaveError, crossings, value_at

COLUMNS = 4


def sae_edges(waves, vdd):
    edges = crossings(waves["time"], waves["sae"], vdd / 2, rising=True)
    if len(edges) == 0:
        raise WaveError("SAE never rises")
    return edges


def code_at(waves, when, vdd):
    code = 0
    for bit in range(4):
        if value_at(waves["time"], waves[f"code{bit}"], when) > vdd / 2:
            code |= 1 << bit
    return code


def reference_at_code(waves, code, vdd):
    """Reference leg current at SAE in the last calibration compare at the given code.

    The last such compare comes after more than a dozen others, when the held gate voltage VREFN
    has settled; the first ones start from a gate that the reset left at 0 V.
    """
    time = waves["time"]
    found = []
    for edge in sae_edges(waves, vdd):
        if value_at(time, waves["cal"], edge) > vdd / 2 and code_at(waves, edge, vdd) == code:
            found.append(value_at(time, waves["iref"], edge))
    if not found:
        raise WaveError(f"no compare at code {code}")
    return found[-1]


def reference_at_reads(waves, edges, vdd, period):
    """Reference leg current at the SAE edge of each read, in order."""
    time = waves["time"]
    sae = sae_edges(waves, vdd)
    out = []
    for edge in edges:
        after = sae[(sae > edge) & (sae < edge + period)]
        if len(after) == 0:
            raise WaveError(f"no SAE edge in the read at {edge:.4g} s")
        out.append(value_at(time, waves["iref"], after[0]))
    return out


def read_cell_currents(path, samples):
    """Each cell's read current from the current points that follow the transient.

    The file has a header line, then one line a row: the row and the current drawn from BL0 to BL3,
    positive when the cell sinks current from its bitline.
    """
    lines = Path(path).read_text().split("\n")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + COLUMNS:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, {1 + COLUMNS} expected")
        try:
            row = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a current is not a finite number")
        if row in table:
            raise WaveError(f"{path}:{number}: row {row} appears twice")
        table[row] = values
    out = []
    for sample in samples:
        if sample["row"] not in table:
            raise WaveError(f"{path}: no current point for row {sample['row']}")
        out.append({"cell": f"{sample['row']}_{sample['column']}", "stored": sample["stored"],
                    "current": table[sample["row"]][sample["column"]]})
    if not out:
        raise WaveError("no cells to judge")
    return out


def margin_pct(currents, reference):
    """Smaller distance of the reference from the weakest 1 and the strongest 0, in % of the mean 1."""
    ones = [c for c in currents if c["stored"]]
    zeros = [c for c in currents if not c["stored"]]
    if not ones or not zeros:
        raise WaveError("the slice needs cells holding 1 and cells holding 0")
    mean_one = float(np.mean([c["current"] for c in ones]))
    if mean_one <= 0:
        raise WaveError("the mean read current of a 1 is not positive")

    one_side = min(c["current"] for c in ones) - reference
    zero_side = reference - max(c["current"] for c in zeros)
    return 100.0 * min(one_side, zero_side) / mean_one
