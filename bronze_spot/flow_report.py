import json
import re
import sys
from pathlib import Path

from bronze_spot.measure import MeasureError

SECTIONS = ("parasitics", "setup", "hold", "checks", "end")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ROUTE_JSON = Path("logs/ihp-sg13g2/channel_logic/base/5_2_route.json")
TIME_UNITS_NS = {"1ns": 1.0, "1ps": 1e-3}

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
TIME_UNIT = re.compile(r"^\s*time (\S+)$")
SECTION = re.compile(r"^== (\w+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTLY_UNANNOTATED = re.compile(r"^Found (\d+) partially unannotated drivers\.$")

# The clock tree's dummy loads drive no net, so they are the only drivers that
# may go without parasitics.
DUMMY_LOAD = re.compile(r"^\s*clkload\d+/Y$")


def read_lines(path):
    try:
        with open(path) as report:
            return report.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def split_sections(path, lines):
    sections = {"head": []}
    name = "head"
    for line in lines:
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name not in SECTIONS or name in sections:
                raise MeasureError(f"{path}: unexpected section '{name}'")
            sections[name] = []
        else:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} section")
    return sections


def time_scale(path, head, corner):
    if not head or head[0].split()[:2] != ["corner", corner]:
        raise MeasureError(f"{path}: not a report of the {corner} corner")
    units = [match.group(1) for match in map(TIME_UNIT.match, head) if match]
    if len(units) != 1 or units[0] not in TIME_UNITS_NS:
        raise MeasureError(f"{path}: no time unit that can be read")
    return TIME_UNITS_NS[units[0]]


def check_parasitics(path, lines):
    partly = [match for match in map(PARTLY_UNANNOTATED.match, lines) if match]
    whole = [match for match in map(UNANNOTATED.match, lines) if match]
    if len(partly) != 1 or len(whole) != 1:
        raise MeasureError(f"{path}: the parasitic annotation cannot be read")
    if int(partly[0].group(1)):
        raise MeasureError(f"{path}: {partly[0].group(1)} drivers are partly without parasitics")
    drivers = lines[lines.index(whole[0].string) + 1:lines.index(partly[0].string)]
    if len(drivers) != int(whole[0].group(1)):
        raise MeasureError(f"{path}: the unannotated drivers are not all listed")
    for driver in drivers:
        if not DUMMY_LOAD.match(driver):
            raise MeasureError(f"{path}: {driver.strip()} has no parasitics")


def worst_slack(path, name, lines, scale):
    if any("No paths found" in line for line in lines):
        raise MeasureError(f"{path}: no {name} paths")
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"{path}: {name} slack cannot be read: {line.strip()}")
        value = float(match.group(1))
        if value > 0 and match.group(2) == "VIOLATED" or value < 0 and match.group(2) == "MET":
            raise MeasureError(f"{path}: {name} slack {value} is marked {match.group(2)}")
        slacks.append(value * scale)
    if not slacks:
        raise MeasureError(f"{path}: no {name} slack")
    return min(slacks)


def read_timing(path, corner):
    """Worst setup and hold slack in ns of one corner's OpenSTA report."""
    sections = split_sections(path, read_lines(path))
    scale = time_scale(path, sections["head"], corner)
    check_parasitics(path, sections["parasitics"])
    warnings = [line.strip() for line in sections["checks"] if line.strip()]
    if warnings:
        raise MeasureError(f"{path}: check_setup reports: {warnings[0]}")
    return {name: worst_slack(path, name, sections[name], scale) for name in ("setup", "hold")}


def read_route(path):
    """Violations left by the detailed router: DRC errors and antenna-violating nets."""
    try:
        metrics = json.loads("\n".join(read_lines(path)))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error.msg}") from None
    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{path}: no count {key}")
        counts.append(value)
    return sum(counts)


def figures(work):
    work = Path(work)
    slow = read_timing(work / "sta_slow.rpt", "slow")
    fast = read_timing(work / "sta_fast.rpt", "fast")
    return {
        "route_violations": read_route(work / ROUTE_JSON),
        "slow_slack_ns": min(slow.values()),
        "fast_slack_ns": min(fast.values()),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bronze_spot.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except MeasureError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"slow_slack_ns = {found['slow_slack_ns']:.3f}")
    print(f"fast_slack_ns = {found['fast_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
