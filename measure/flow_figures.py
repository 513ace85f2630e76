import re

from measure.common import MeasureError, print_figure, run_command

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")


def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise MeasureError("the route log has no violation count")
    return int(counts[-1])


def worst_slack(text):
    """The worse of setup (max) and hold (min) slack in one corner's report."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            slacks[match.group(1)] = float(match.group(2))
    if set(slacks) != {"max", "min"}:
        raise MeasureError("the slack report lacks a setup or a hold figure")
    return min(slacks.values())


def main(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: python3 -m measure.flow_figures ROUTE_LOG SLOW_REPORT FAST_REPORT")
    route_log, slow, fast = arguments
    print_figure("route_violations", route_violations(read_text(route_log)))
    print_figure("slack_slow_ns", worst_slack(read_text(slow)))
    print_figure("slack_fast_ns", worst_slack(read_text(fast)))


if __name__ == "__main__":
    run_command(main, "flow_figures")
