"""Sense-margin figures of one bit slice: each cell's read current against the reference."""

import numpy as np

from .waves import WaveError, crossings, value_at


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


def cell_currents(waves, samples):
    """Each cell's read current at its point: the BL-side access current, positive when the cell
    sinks current from the bitline."""
    time = waves["time"]
    out = []
    for sample in samples:
        cell = sample["cell"].lower()
        if cell not in waves:
            raise WaveError(f"current of {sample['cell']} is missing")
        out.append({"cell": cell, "stored": sample["stored"],
                    "current": value_at(time, waves[cell], sample["time"])})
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
