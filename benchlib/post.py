"""Entry points run by signoff after a bench's deck: they read what the deck wrote and print figures."""

import json
import os
import sys
from pathlib import Path

from . import figures, margin as margin_figures
from .sequences import COLUMNS, REFERENCE_LEG, access_current, probe_names
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ROOT / "benches" / "generated"


def _run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise WaveError("SIGNOFF_VDD is not set")
    return float(value)


def named_waves(path):
    """The deck's saved nodes under the short names that the figures use."""
    waves = read_wrdata(path)
    named = {"time": waves["time"]}
    for short, node in probe_names().items():
        if node in waves:
            named[short] = waves[node]
    return named


def checkerboard(folder, vdd):
    schedule = json.loads((GENERATED / "checkerboard.json").read_text())
    nodes = (GENERATED / "cell_nodes.txt").read_text().split()
    waves = named_waves(folder / "checkerboard.dat")
    results = figures.read_results(waves, schedule, vdd)
    period = schedule["period"]
    out = {
        "errors": figures.error_count(results),
        "access_ns": figures.worst_access(results, period) * 1e9,
        "excursion_mv": figures.read_window_swings(waves, results, period, vdd, "dl") * 1e3,
        "bl_swing_mv": figures.read_window_swings(waves, results, period, vdd, "bl") * 1e3,
        "cal_cycles": figures.calibration_cycles(waves, vdd),
    }
    cells = read_wrdata(folder / "cells.dat")
    out["cell_errors"] = figures.stored_errors(cells, nodes, schedule["snapshots"], vdd)
    return out


def retention(folder, vdd):
    schedule = json.loads((GENERATED / "retention.json").read_text())
    waves = named_waves(folder / "retention.dat")
    results = figures.read_results(waves, schedule, vdd)
    return {"wake_errors": figures.error_count(results),
            "wake_cal_cycles": figures.calibration_cycles(waves, vdd, "pd", rising=False)}


def margin(folder, vdd):
    schedule = json.loads((GENERATED / "margin.json").read_text())
    raw = read_wrdata(folder / "margin.dat")
    names = {"sae": "xdut.sae", "cal": "xdut.cal", "iref": REFERENCE_LEG.lower(), "vcl": "vcl_held",
             "clk": "clk", "q0": "q0", "q1": "q0", "q2": "q0", "q3": "q0"}
    names.update({f"code{bit}": f"code{bit}" for bit in range(4)})
    waves = {"time": raw["time"]}
    for short, node in names.items():
        if node not in raw:
            raise WaveError(f"margin.dat has no {node}")
        waves[short] = raw[node]
    for sample in schedule["cells"]:
        name = sample["cell"].lower()
        if name not in raw:
            raise WaveError(f"margin.dat has no {name}")
        waves[name] = raw[name]

    currents = margin_figures.cell_currents(waves, schedule["cells"])
    reads = figures.read_results(waves, _only_bit0(schedule), vdd)
    references = margin_figures.reference_at_reads(
        waves, [r["edge"] for r in reads], vdd, schedule["period"])
    calibrated = references[-1]
    reset_code = margin_figures.reference_at_code(waves, 8, vdd)
    ones = [c["current"] for c in currents if c["stored"]]
    zeros = [c["current"] for c in currents if not c["stored"]]
    return {
        "calibrated_pct": margin_figures.margin_pct(currents, calibrated),
        "uncalibrated_pct": margin_figures.margin_pct(currents, reset_code),
        "code": margin_figures.code_at(waves, reads[-1]["edge"], vdd),
        "reference_ua": calibrated * 1e6,
        "reference_code8_ua": reset_code * 1e6,
        "reference_first_read_pct": 100.0 * references[0] / calibrated,
        "mean_one_ua": sum(ones) / len(ones) * 1e6,
        "weakest_one_ua": min(ones) * 1e6,
        "strongest_zero_ua": max(zeros) * 1e6,
        "vcl_mv": float(waves["vcl"][-1]) * 1e3,
        "read_errors": sum((r["got"] ^ r["expected"]) & 1 for r in reads),
    }


def _only_bit0(schedule):
    """The margin bench has slice 0 alone; its reads are judged on Q0, which stands in for all bits."""
    reads = [{**r, "expected": 0xF if r["expected"] & 1 else 0} for r in schedule["reads"]]
    return {**schedule, "reads": reads}


BENCHES = {"checkerboard": checkerboard, "retention": retention, "margin": margin}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benchlib.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        out = BENCHES[argv[1]](_run_folder(), _vdd())
    except (WaveError, OSError, KeyError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
