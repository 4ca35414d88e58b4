"""The calibration FSM through the stock OpenROAD flow, printed as figures of the bench `flow`."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FLOW = ROOT / "benches" / "logic" / "flow"
DESIGN = "ihp-sg13g2/anicol_cal/base"
CORES = 2


class FlowError(RuntimeError):
    pass


def _last_number(path, pattern):
    """The number in the last line of a log that matches pattern; none found is an error."""
    if not path.exists():
        raise FlowError(f"{path} is missing")
    found = re.findall(pattern, path.read_text())
    if not found:
        raise FlowError(f"{path.name} has no line matching {pattern!r}")
    return float(found[-1])


def run_flow(work, flow_home):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"ANICOL_ROOT={ROOT}", f"NUM_CORES={CORES}"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise FlowError(f"the flow failed, see {work / 'flow.log'}")


def timing(work, flow_home):
    """Worst setup and hold slack over the slow and fast corners, from the routed database and
    its extracted parasitics, with the constraint file's 5 % derate."""
    libraries = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    environment = {**os.environ, "RESULTS": str(work / "results" / DESIGN), "SDC": str(FLOW / "constraint.sdc"),
                   "SLOW_LIBS": str(libraries / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                   "FAST_LIBS": str(libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib")}
    log = work / "timing.log"
    with open(log, "w") as handle:
        run = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], cwd=work,
                             env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"the timing run failed, see {log}")
    setup = _last_number(log, r"(?m)^worst slack max (\S+)$")
    hold = _last_number(log, r"(?m)^worst slack min (\S+)$")
    return setup, hold


def violations(work):
    """Detailed routing's DRC violations and the antenna violations left after routing."""
    log = work / "logs" / DESIGN / "5_2_route.log"
    routing = _last_number(log, r"Number of violations = (\d+)\.")
    nets = _last_number(log, r"Found (\d+) net violations\.")
    pins = _last_number(log, r"Found (\d+) pin violations\.")
    return int(routing + nets + pins)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        run_flow(work, flow_home)
        setup, hold = timing(work, flow_home)
        count = violations(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
