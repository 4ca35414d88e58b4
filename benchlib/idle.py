"""Figures of the long-idle bench: its reads after the stopped clock, judged like the pattern's."""

import json
import os
import sys
from pathlib import Path

from . import figures
from .post import GENERATED, named_waves
from .waves import WaveError

PROBES = {name: name for name in ("clk", "rst_n", "done", "q0", "q1", "q2", "q3")}
PROBES.update({"ren": "xdut.ren", "sae": "xdut.sae"})


def idle(folder, vdd):
    schedule = json.loads((GENERATED / "idle.json").read_text())
    waves = named_waves(folder / "idle.dat", PROBES)
    results = figures.read_results(waves, schedule, vdd)
    if len(results) != len(schedule["reads"]):
        raise WaveError("the idle bench lost a read")
    return {
        "errors": figures.error_count(results),
        "access_ns": figures.worst_access(results) * 1e9,
        "cal_cycles": figures.calibration_cycles(waves, vdd),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        out = idle(folder, vdd)
    except (KeyError, ValueError, OSError, WaveError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
