"""Figures of the stock OpenROAD flow, read from the reports it writes."""
import json
import re
import xml.etree.ElementTree as ElementTree

SCENES = ("slow", "fast")
RELEASE_OUTPUTS = ("hold", "fb_rst")
SECTION = re.compile(r"^==== (.+)$")
NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"
SLACK_ROW = re.compile(rf"^(\S(?:.*\S)?)\s+({NUMBER})$")
ENDPOINT_ROW = re.compile(rf"^(\S+) \(\S+\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
ENDPOINT_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
DERATE_FLAG = {
    "-early": ("timing", "early"), "-late": ("timing", "late"),
    "-cell_delay": ("delay", "cell"), "-net_delay": ("delay", "net"),
    "-clock": ("path", "clock"), "-data": ("path", "data"),
    "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
}
DERATE_AXES = {
    "timing": ("early", "late"),
    "delay": ("cell", "net"),
    "path": ("clock", "data"),
    "edge": ("rise", "fall"),
}


class ReportError(Exception):
    pass


def sections(text):
    """Sections of the timing report by title, which must end with the section 'end'."""
    found = {}
    order = []
    title = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            title = match.group(1).strip()
            if title in found:
                raise ReportError(f"section {title!r} twice in the timing report")
            found[title] = []
            order.append(title)
        elif title is None:
            if line.strip():
                raise ReportError(f"text before the first section: {line!r}")
        else:
            found[title].append(line)
    if not order or order[-1] != "end":
        raise ReportError("the timing report does not end with its 'end' section, so it was cut short")
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(found, title):
    if title not in found:
        raise ReportError(f"the timing report has no section {title!r}")
    return found[title]


def group_slacks(text, what):
    """Worst slack of each path group, from report_checks -format slack_only."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not re.match(r"^Group\s+Slack$", lines[0]) or not re.match(r"^-+$", lines[1]):
        raise ReportError(f"{what}: no slack table")
    slacks = {}
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise ReportError(f"{what}: unparsed line {line!r}")
        if match.group(1) in slacks:
            raise ReportError(f"{what}: group {match.group(1)!r} twice")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def endpoint_slacks(text, check, what):
    """Slack by endpoint of a setup or hold table from report_checks -format end."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    slacks = {}
    header_seen = False
    table = False
    for line in lines:
        header = ENDPOINT_HEADER.match(line)
        if header:
            if not header.group(1).endswith(check):
                raise ReportError(f"{what}: a {header.group(1)} table where {check} was asked for")
            header_seen = True
            table = False
            continue
        if re.match(r"^\s*Required\s+Actual$", line) or re.match(r"^Endpoint\s+Delay\s+Delay\s+Slack$", line):
            continue
        if re.match(r"^-+$", line):
            table = True
            continue
        match = ENDPOINT_ROW.match(line)
        if not (header_seen and table and match):
            raise ReportError(f"{what}: unparsed line {line!r}")
        required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
        expected = actual - required if check == "hold" else required - actual
        if abs(expected - slack) > 2e-4:
            raise ReportError(f"{what}: slack of {match.group(1)} disagrees with its delays")
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"{what}: slack of {match.group(1)} disagrees with its verdict")
        if match.group(1) in slacks:
            raise ReportError(f"{what}: endpoint {match.group(1)} twice")
        slacks[match.group(1)] = slack
    if not slacks:
        raise ReportError(f"{what}: no endpoint")
    return slacks


def derate_pct(text):
    """Least derate in percent over early and late, cell and net, clock and data, rise and fall."""
    factors = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        tokens = line.split()
        if tokens[0] != "set_timing_derate" or len(tokens) < 2:
            raise ReportError(f"derate: unparsed line {line!r}")
        try:
            factor = float(tokens[-1])
        except ValueError:
            raise ReportError(f"derate: no factor in {line!r}") from None
        chosen = {axis: set() for axis in DERATE_AXES}
        for token in tokens[1:-1]:
            if token not in DERATE_FLAG:
                raise ReportError(f"derate: {token} in {line!r} is not read here")
            axis, value = DERATE_FLAG[token]
            chosen[axis].add(value)
        keys = [()]
        for axis, values in DERATE_AXES.items():
            keys = [key + (value,) for key in keys for value in (chosen[axis] or values)]
        for key in keys:
            factors[key] = factor
    every = [()]
    for values in DERATE_AXES.values():
        every = [key + (value,) for key in every for value in values]
    missing = [key for key in every if key not in factors]
    if missing:
        raise ReportError(f"derate: none set for {' '.join(missing[0])}")
    margins = []
    for key, factor in factors.items():
        margin = (1.0 - factor) if key[0] == "early" else (factor - 1.0)
        margins.append(margin * 100.0)
    return round(min(margins), 6)


def route_violations(metrics_text):
    """Detailed-route DRC errors and antenna nets, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: no count {key}")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def drc_items(lyrdb_text):
    """Markers in KLayout's DRC database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"drc database: {error}") from None
    if root.tag != "report-database":
        raise ReportError("drc database: not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise ReportError("drc database: no items list")
    return len(items.findall("item"))


def figures(timing_text, route_metrics_text, drc_text):
    found = sections(timing_text)
    setup = []
    hold = []
    release = []
    for scene in SCENES:
        setup.extend(group_slacks(section(found, f"{scene} setup"), f"{scene} setup").values())
        hold.extend(group_slacks(section(found, f"{scene} hold"), f"{scene} hold").values())
        for check in ("setup", "hold"):
            what = f"{scene} release {check}"
            slacks = endpoint_slacks(section(found, what), check, what)
            for port in RELEASE_OUTPUTS:
                if port not in slacks:
                    raise ReportError(f"{what}: no slack for {port}")
                release.append(slacks[port])
    drc_errors, antenna_nets = route_violations(route_metrics_text)
    klayout = drc_items(drc_text)
    return {
        "route_violations": drc_errors + antenna_nets + klayout,
        "route_drc_errors": drc_errors,
        "antenna_nets": antenna_nets,
        "klayout_drc_items": klayout,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "derate_pct": derate_pct(section(found, "derate")),
        "release_slack_ns": min(release),
    }
