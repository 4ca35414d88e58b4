"""Icarus benches of the calibration FSM, printed as figures of the bench `fsm`."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "anicol_cal.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "anicol_cal_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def _compile(sources, top, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(source) for source in sources]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")


def _counts(text, names):
    """The last `name N` line of each name; a missing or garbled one is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} (\S+)$", text)
        if not values:
            raise BenchError(f"the bench printed no {name}")
        try:
            found[name] = int(values[-1])
        except ValueError:
            raise BenchError(f"{name} is not a count: {values[-1]!r}") from None
    return found


def reset_test(folder):
    """Power-up, reset, a search, the override, power-down, with and without a clock before reset.

    Every output bit that is X or Z after the first reset counts, in both runs. The bench's own
    checks of codes and DONE_RAW are counted apart, so that an unknown output is still reported
    when a check fails.
    """
    program = folder / "reset_tb.vvp"
    _compile([RTL, RESET_BENCH], "anicol_cal_reset_tb", program)
    unknown, failures = 0, 0
    for clock in (1, 0):
        run = subprocess.run(["vvp", "-n", str(program), f"+clock_before_reset={clock}"],
                             capture_output=True, text=True, cwd=folder)
        log = run.stdout + run.stderr
        (folder / f"reset_clock{clock}.log").write_text(log)
        if run.returncode != 0 or "$finish called" not in log:
            raise BenchError(f"the reset bench did not finish (clock before reset {clock}):\n{log[-2000:]}")
        counts = _counts(log, ("unknown_outputs", "failures", "search_cycles"))
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"clock before reset {clock}: {line}", file=sys.stderr)
        unknown += counts["unknown_outputs"]
        failures += counts["failures"]
    yield "unknown_outputs", unknown
    yield "reset_check_failures", failures
    yield "search_cycles", counts["search_cycles"]


BENCHES = [reset_test]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "fsm")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for bench in BENCHES:
            for name, value in bench(folder):
                print(f"{name} = {value}")
    except (BenchError, OSError) as error:
        print(f"fsm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
