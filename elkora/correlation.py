import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import files

CORNER = "ss_100C_3v00"
LIMIT = 0.05   # of signoff's delay, either way

RULE = re.compile(r"^={20,}$")
NUMBER = r"(-?\d+(?:\.\d+)?)"
LAUNCH = {True: re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[v^]\s+input external delay$"),
          False: re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock network delay \(\w+\)$")}


class CorrelationError(ValueError):
    pass


@dataclass(frozen=True)
class FlowPath:
    corner: str
    launch: float    # ns, when the path leaves its startpoint: input delay, or clock edge and latency
    arrival: float   # ns
    slack: float     # ns

    @property
    def delay(self):
        return self.arrival - self.launch

    @property
    def required(self):
        return self.arrival + self.slack


@dataclass(frozen=True)
class Correlation:
    corner: str
    flow: float      # ns, the flow's worst path from launch to arrival
    signoff: float   # ns, the same budget less signoff's worst slack

    @property
    def ratio(self):
        return self.flow / self.signoff

    @property
    def passed(self):
        return abs(self.ratio - 1.0) <= LIMIT


def sections(text):
    """(title, body) of each section of a flow report: a rule, a title, a dashed line and the body."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines[:-2]):
        if RULE.match(line.strip()) and lines[index + 2].startswith("---"):
            body = []
            for following in lines[index + 3:]:
                if RULE.match(following.strip()):
                    break
                body.append(following)
            found.append((lines[index + 1].strip(), "\n".join(body)))
    return found


def section(found, name, path):
    """The body of the one section titled with the stage and then name."""
    bodies = [body for title, body in found if re.fullmatch(rf"\S+ {re.escape(name)}", title)]
    if len(bodies) != 1:
        raise CorrelationError(f"{path}: {len(bodies)} sections named 'STAGE {name}', not one")
    return bodies[0]


def single_number(body, what, path):
    words = body.split()
    if len(words) != 1:
        raise CorrelationError(f"{path}: {what} is not one number ({body.strip()[:40]!r})")
    try:
        value = float(words[0])
    except ValueError:
        raise CorrelationError(f"{path}: {what} is not a number ({words[0]!r})") from None
    if not math.isfinite(value):
        raise CorrelationError(f"{path}: {what} is {words[0]}")
    return value


def flow_path(path):
    """The worst setup path of the flow's final report."""
    found = sections(files.text(path, CorrelationError, "flow report"))
    body = section(found, "report_checks -path_delay max", path)
    corners = re.findall(r"^Corner:[ \t]*(\S+)[ \t]*$", body, re.MULTILINE)
    if len(corners) != 1:
        raise CorrelationError(f"{path}: the worst setup path names {len(corners)} corners, not one")
    start = re.search(r"^Startpoint: \S+ \((.*)\)$", body, re.MULTILINE)
    if not start:
        raise CorrelationError(f"{path}: the worst setup path has no startpoint")
    # A path from a port leaves at its input delay, and one from a register at its clock's edge and latency.
    launch = LAUNCH[start.group(1).startswith("input port")]
    launches = []
    reported = None
    for line in body.splitlines():
        matched = launch.match(line)
        if matched:
            launches.append(float(matched.group(2)))
        arrival = re.match(rf"^\s*{NUMBER}\s+data arrival time$", line)
        if arrival:
            reported = float(arrival.group(1))
            break
    if reported is None or not launches:
        raise CorrelationError(f"{path}: the worst setup path has no launch or no data arrival time")

    arrival = single_number(section(found, "critical path delay", path), "the critical path delay", path)
    slack = single_number(section(found, "critical path slack", path), "the critical path slack", path)
    # The path's own lines carry two decimals, the critical path four.
    if abs(arrival - reported) > 0.0051:
        raise CorrelationError(f"{path}: the critical path arrives at {arrival} ns but the worst setup path at "
                               f"{reported} ns")
    return FlowPath(corners[0], launches[-1], arrival, slack)


def signoff_slack(path, corner=CORNER):
    """signoff's worst setup slack at one corner over every mode, in ns."""
    text = files.text(path, CorrelationError, "signoff report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CorrelationError(f"{path}: not valid JSON ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CorrelationError(f"{path}: no figures")
    key = re.compile(rf"setup_slack_(\w+)_{re.escape(corner)}_ns")
    slacks = []
    for name, value in figures.items():
        if not key.fullmatch(name):
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CorrelationError(f"{path}: {name} is {value!r}, not a number")
        slacks.append(value)
    if not slacks:
        raise CorrelationError(f"{path}: no setup slack at {corner}")
    return min(slacks)


def correlate(flow_report, signoff_report, corner=CORNER):
    flow = flow_path(flow_report)
    if flow.corner != corner:
        raise CorrelationError(f"{flow_report}: the worst setup path is at {flow.corner}, not {corner}")
    if flow.delay <= 0:
        raise CorrelationError(f"{flow_report}: the worst setup path takes {flow.delay:.4f} ns")
    # Both time the same SDC, so signoff's path has the flow path's launch and required time.
    signoff = flow.required - signoff_slack(signoff_report, corner) - flow.launch
    if signoff <= 0:
        raise CorrelationError(f"{signoff_report}: the slack leaves the path {signoff:.4f} ns")
    return Correlation(corner, flow.delay, signoff)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.correlation",
                                     description="fail when the flow's worst path at ss_100C_3v00 is more than 5 "
                                                 "percent off signoff's")
    parser.add_argument("flow_report", type=Path, help="the flow's 6_finish.rpt")
    parser.add_argument("signoff_report", type=Path, help="signoff's report.json of the same block")
    arguments = parser.parse_args(argv)
    try:
        found = correlate(arguments.flow_report, arguments.signoff_report)
    except CorrelationError as error:
        print(f"correlation: {error}", file=sys.stderr)
        return 1
    verdict = "within" if found.passed else "outside"
    print(f"correlation: worst path at {found.corner} {found.flow:.4f} ns in the flow, {found.signoff:.4f} ns in "
          f"signoff, ratio {found.ratio:.4f}, {verdict} {LIMIT * 100:g} percent")
    return 0 if found.passed else 1


if __name__ == "__main__":
    sys.exit(main())
