import math
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def worst_slack(text, side, source="timing report"):
    """OpenSTA's report_worst_slack for one side, max for setup or min for hold."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{source}: {len(found)} lines of worst slack {side}, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise ReportError(f"{source}: worst slack {side} is '{found[0]}', not a number")
    slack = float(found[0])
    if not math.isfinite(slack):
        raise ReportError(f"{source}: worst slack {side} is {found[0]}")
    return slack


def route_violations(text, source="routing log"):
    """The detailed router's count after its last iteration."""
    end = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if end < 0:
        raise ReportError(f"{source}: the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text[:end], re.M)
    if not counts:
        raise ReportError(f"{source}: no count of violations before the end of detailed routing")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"{source}: the last count of violations is '{counts[-1]}'")
    return int(counts[-1])


def figures(route_log, corner_reports):
    """Worst setup and hold slack over the corners' reports, and the routing violations."""
    if not corner_reports:
        raise ReportError("no corner's timing report")
    texts = {path: Path(path).read_text() for path in corner_reports}
    return {
        "setup_slack_ns": min(worst_slack(text, "max", path) for path, text in texts.items()),
        "hold_slack_ns": min(worst_slack(text, "min", path) for path, text in texts.items()),
        "violations": route_violations(Path(route_log).read_text(), route_log),
    }


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m culflash.flow ROUTE_LOG TIMING_REPORT...", file=sys.stderr)
        return 2
    try:
        results = figures(argv[1], argv[2:])
    except (OSError, ReportError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
