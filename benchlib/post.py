"""Entry points run by signoff after a bench's deck: they read what the deck wrote and print figures."""

import json
import math
import os
import sys
from pathlib import Path

from . import figures, margin as margin_figures
from .sequences import REFERENCE_LEG, calibration_probes, probe_names, read_path_probes
from .waves import WaveError, read_snapshots, read_wrdata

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


def _schedule(generated, name):
    return json.loads((Path(generated) / f"{name}.json").read_text())


def named_waves(path, probes):
    """The deck's saved nodes under the short names that the figures use; every probe must be there."""
    waves = read_wrdata(path)
    named = {"time": waves["time"]}
    for short, node in probes.items():
        if node.lower() not in waves:
            raise WaveError(f"{Path(path).name} has no {node}")
        named[short] = waves[node.lower()]
    return named


def checkerboard(folder, vdd, generated=GENERATED):
    schedule = _schedule(generated, "checkerboard")
    nodes = (Path(generated) / "cell_nodes.txt").read_text().split()
    waves = named_waves(folder / "checkerboard.dat",
                        {**probe_names(), **read_path_probes(), **calibration_probes()})
    period = schedule["period"]
    results = figures.read_results(waves, schedule, vdd)
    yield "errors", figures.error_count(results)
    cells = read_snapshots(folder / "cells.dat")
    yield "cell_errors", figures.stored_errors(cells, nodes, schedule["snapshots"], vdd)
    yield "cal_cycles", figures.calibration_cycles(waves, vdd)
    yield from search_figures(waves, vdd, results)
    yield "excursion_mv", figures.read_window_swings(waves, results, period, vdd, "dl") * 1e3
    yield "bl_swing_mv", figures.read_window_swings(waves, results, period, vdd, "bl") * 1e3
    drop, offset = figures.clamp_rail(waves, results, period, vdd)
    yield "vcl_drop_mv", drop * 1e3
    yield "dl_offset_mv", offset * 1e3
    yield "vcl_sag_mv", figures.rail_sag(waves, results, period, vdd) * 1e3
    one, zero = figures.sense_signals(waves, results, period, vdd)
    yield "sae_one_mv", one * 1e3
    yield "sae_zero_mv", zero * 1e3
    yield "access_ns", figures.worst_access(results) * 1e9


def search_figures(waves, vdd, results):
    """The code of each pass, their spread, the code in use at the first read and the compares'
    least slack to the edge at which the FSM takes them."""
    compares = figures.calibration_compares(waves, vdd)
    codes = figures.pass_codes(compares)
    for number, code in enumerate(codes):
        yield f"cal_pass{number}", code
    yield "cal_pass_spread", max(codes) - min(codes)
    yield "cal_code", margin_figures.code_at(waves, results[0]["edge"], vdd)
    yield "compare_slack_ns", figures.compare_slack(compares) * 1e9
    yield "compare_settle_ns", max(c["settled"] - c["edge"] for c in compares) * 1e9


CALIBRATION_PROBES = {**{name: name for name in ("clk", "rst_n", "done", "q0", "q1", "q2", "q3")},
                      **calibration_probes()}


def calibration(folder, vdd, generated=GENERATED):
    schedule = _schedule(generated, "calibration")
    waves = named_waves(folder / "calibration.dat", CALIBRATION_PROBES)
    results = figures.read_results(waves, schedule, vdd)
    yield "errors", figures.error_count(results)
    yield "cal_cycles", figures.calibration_cycles(waves, vdd)
    yield from search_figures(waves, vdd, results)
    yield "access_ns", figures.worst_access(results) * 1e9


def energy(folder, vdd, generated=GENERATED):
    schedule = _schedule(generated, "energy")
    probes = {name: name for name in ("clk", "q0", "q1", "q2", "q3")}
    waves = named_waves(folder / "energy.dat", probes)
    yield "errors", figures.error_count(figures.read_results(waves, schedule, vdd))


def retention(folder, vdd, generated=GENERATED):
    schedule = _schedule(generated, "retention")
    probes = {name: name for name in ("clk", "rst_n", "pd", "done", "q0", "q1", "q2", "q3")}
    waves = named_waves(folder / "retention.dat", probes)
    results = figures.read_results(waves, schedule, vdd)
    yield "wake_errors", figures.error_count(results)
    yield "wake_cal_cycles", figures.calibration_cycles(waves, vdd, "pd", rising=False)


MARGIN_PROBES = {"clk": "clk", "sae": "xdut.sae", "ren": "xdut.ren", "cal": "xdut.cal",
                 "iref": REFERENCE_LEG, "vcl": "xdut.vcl", "dl0": "xdut.xperiphery.dl",
                 "out0": "xdut.xperiphery.out", "outr0": "xdut.xperiphery.outr",
                 "q0": "q0", "q1": "q0", "q2": "q0", "q3": "q0",
                 **{f"code{bit}": f"code{bit}" for bit in range(4)}}


def margin(folder, vdd, generated=GENERATED):
    schedule = _only_bit0(_schedule(generated, "margin"))
    waves = named_waves(folder / "margin.dat", MARGIN_PROBES)
    period = schedule["period"]
    currents = margin_figures.read_cell_currents(folder / "cell_currents.txt", schedule["cells"])

    reads = figures.read_results(waves, schedule, vdd)
    yield "read_errors", sum((r["got"] ^ r["expected"]) & 1 for r in reads)
    references = margin_figures.reference_at_reads(waves, [r["edge"] for r in reads], vdd, period)
    calibrated = references[-1]
    reset_code = margin_figures.reference_at_code(waves, 8, vdd)
    yield "calibrated_pct", margin_figures.margin_pct(currents, calibrated)
    yield "uncalibrated_pct", margin_figures.margin_pct(currents, reset_code)
    yield "code", margin_figures.code_at(waves, reads[-1]["edge"], vdd)
    yield "reference_ua", calibrated * 1e6
    yield "reference_code8_ua", reset_code * 1e6
    yield "reference_first_read_pct", 100.0 * references[0] / calibrated

    ones = [c["current"] for c in currents if c["stored"]]
    zeros = [c["current"] for c in currents if not c["stored"]]
    yield "mean_one_ua", sum(ones) / len(ones) * 1e6
    yield "reference_share", calibrated / (sum(ones) / len(ones) + sum(zeros) / len(zeros))
    yield "weakest_one_ua", min(ones) * 1e6
    yield "strongest_zero_ua", max(zeros) * 1e6
    one, zero = figures.sense_signals(waves, reads, period, vdd)
    yield "sae_one_mv", one * 1e3
    yield "sae_zero_mv", zero * 1e3
    drop, offset = figures.clamp_rail(waves, reads, period, vdd)
    yield "vcl_drop_mv", drop * 1e3
    yield "dl_offset_mv", offset * 1e3


def _only_bit0(schedule):
    """The margin bench has slice 0 alone; its reads are judged on Q0, which stands in for all bits."""
    reads = [{**r, "expected": 0xF if r["expected"] & 1 else 0} for r in schedule["reads"]]
    return {**schedule, "reads": reads}


BENCHES = {"checkerboard": checkerboard, "calibration": calibration, "energy": energy,
           "retention": retention, "margin": margin}


def _text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WaveError(f"{value!r} is not a number")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise WaveError(f"{value} is not a finite number")
        return f"{value:.6g}"
    return str(value)


def main(argv, out=sys.stdout, err=sys.stderr):
    """Prints each figure as soon as it is known, so the figures before a failure stay in the log."""
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benchlib.post {{{','.join(BENCHES)}}}", file=err)
        return 2
    try:
        for name, value in BENCHES[argv[1]](_run_folder(), _vdd()):
            print(f"{name} = {_text(value)}", file=out)
    except (WaveError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"{argv[1]}: {error}", file=err)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
