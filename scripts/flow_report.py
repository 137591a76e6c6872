# ============================================================================
#  flow_report.py    slack and routing figures of the wake_seq flow
# ============================================================================
import json
import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

from logic_bench import BenchError, subcircuits

ROOT = Path(__file__).resolve().parents[1]

FLOW_WORK = ROOT / "build" / "flow"
NETLIST   = ROOT / "build" / "wake_seq" / "wake_seq.spice"
TOP       = "wake_seq"
STAGE     = Path("sky130hd") / "wake_seq" / "base"
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"

LINE     = re.compile(r"(\S+)\s+(\S+)\s+(\S+)")
REGISTER = re.compile(r"sky130_fd_sc_hd__((?:s?df|edf|dl)\w*?)_\d+")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.MULTILINE)


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: report not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from None


# ----------------------------------------------------------------------------
#  Reports
# ----------------------------------------------------------------------------
def corner_slacks(path):
    """{(corner, check): slack in ns} from the flow's per-corner slack report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line '{line.strip()}'")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}:{number}: unknown corner or check '{corner} {check}'")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {check} slack at {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable slack '{value}'") from None
        if not math.isfinite(slack):
            raise ReportError(f"{path}:{number}: slack '{value}' is not a finite number")
        slacks[corner, check] = slack

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def route_violations(path):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def registers(cells):
    """Registers and clock gates by kit cell family, drive strength aside."""
    return Counter(match[1] for cell in cells if (match := REGISTER.fullmatch(cell)))


def check_same_registers(final_netlist, netlist):
    """The routed netlist holds the registers of the transistor netlist."""
    routed = registers(INSTANCE.findall(read_text(final_netlist)))
    try:
        cells = subcircuits(netlist)
    except BenchError as error:
        raise ReportError(str(error)) from None
    if TOP not in cells:
        raise ReportError(f"{netlist}: no subcircuit {TOP}")
    simulated = registers(words[-1] for words in cells[TOP][1])
    if not simulated:
        raise ReportError(f"{netlist}: {TOP} holds no registers")
    if routed != simulated:
        raise ReportError(f"{final_netlist} holds registers {dict(routed)}, but {netlist} "
                          f"holds {dict(simulated)}")


def figures(work, netlist):
    work = Path(work)
    check_same_registers(work / "results" / STAGE / "6_final.v", netlist)
    slacks = corner_slacks(work / "reports" / STAGE / "6_corner_slack.rpt")
    violations = route_violations(work / "logs" / STAGE / "5_2_route.json")
    return {
        "setup_slack_ns":   min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns":    min(slacks[corner, "hold"] for corner in CORNERS),
        "route_violations": violations,
    }


def main(arguments):
    work = Path(arguments[0]) if arguments else FLOW_WORK
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or NETLIST)
    try:
        values = figures(work, netlist)
    except ReportError as error:
        print(f"flow_report.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
