"""Antenna violations in Magic's antennacheck report (debug mode): antenna_check.py LOG."""
import re
import sys

START = "Running antenna checks."
END = "antennacheck finished."
CELL = re.compile(r"Cell: \S+")
VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)")
RATIO = re.compile(r"Effective antenna ratio ([-+\d.eE]+) > limit ([-+\d.eE]+)")
RECT = re.compile(r"(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)")


class ReportError(Exception):
    pass


def violations(lines):
    """Each violation as (plane, ratio, limit), from the lines between the report's start and end."""
    lines = [line.strip() for line in lines]
    if lines.count(START) != 1:
        raise ReportError("the antenna check did not run (no report start)")
    first = lines.index(START) + 1
    if END not in lines[first:]:
        raise ReportError("the antenna report ends early")
    found = []
    plane = None
    for line in lines[first:lines.index(END, first)]:
        if not line or CELL.fullmatch(line) or RECT.fullmatch(line):
            continue
        match = VIOLATION.fullmatch(line)
        if match:
            if plane is not None:
                raise ReportError(f"a violation at {plane} has no ratio")
            plane = match.group(1)
            continue
        match = RATIO.fullmatch(line)
        if match and plane is not None:
            found.append((plane, float(match.group(1)), float(match.group(2))))
            plane = None
            continue
        raise ReportError(f"unparsed line in the antenna report: {line}")
    if plane is not None:
        raise ReportError(f"a violation at {plane} has no ratio")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: antenna_check.py LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            found = violations(file.read().splitlines())
    except (OSError, ReportError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    for plane, ratio, limit in found:
        print(f"violation on {plane}: ratio {ratio:g} against {limit:g}")
    print(f"antenna violations: {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
