import argparse
import json
import math
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"


def finite(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {word}")
    return value


def parse_slacks(text):
    """Setup and hold slack (ns) from the two report_worst_slack lines of one session."""
    found = {"max": [], "min": []}
    for kind, word in SLACK_LINE.findall(text):
        found[kind].append(finite(word))
    if len(found["max"]) != 1 or len(found["min"]) != 1:
        raise ValueError(f"expected one max and one min worst slack, found {found}")
    return found["max"][0], found["min"][0]


def parse_power_uw(text):
    """Total power (uW) from the Total row of report_power, which is in watts."""
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise ValueError(f"expected one Total row of report_power, found {len(rows)}")
    watts = finite(rows[0][4])
    if watts <= 0:
        raise ValueError(f"total power is not positive: {watts}")
    return 1e6 * watts


def parse_route_violations(text):
    """Violations left by detailed routing, from the route stage's metrics."""
    metrics = json.loads(text)
    count = metrics[ROUTE_KEY]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{ROUTE_KEY} is not a count: {count!r}")
    return count


def worst_slacks(slow, fast):
    """Worst setup and hold slack over the two corners, each a (setup, hold) pair."""
    return min(slow[0], fast[0]), min(slow[1], fast[1])


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True, help="STA log of the slow corner")
    parser.add_argument("--fast", required=True, help="STA log of the fast corner")
    parser.add_argument("--power", required=True, help="STA log with report_power")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    args = parser.parse_args(argv)

    setup, hold = worst_slacks(parse_slacks(read(args.slow)), parse_slacks(read(args.fast)))
    power = parse_power_uw(read(args.power))
    violations = parse_route_violations(read(args.route))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
