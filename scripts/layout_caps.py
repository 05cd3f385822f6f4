"""Wiring capacitance of the divider pair's balanced nets in a Magic extraction: layout_caps.py NETLIST."""
import re
import sys

LIMIT_FF = 2.0

# row label, then the net in divider I and in divider Q for each side
PAIRS = [
    ("coarse plate 9", ("xi_a9", "xi_b9"), ("xq_a9", "xq_b9")),
    ("coarse plate 8", ("xi_a8", "xi_b8"), ("xq_a8", "xq_b8")),
    ("coarse plate 7", ("xi_a7", "xi_b7"), ("xq_a7", "xq_b7")),
    ("coarse plate 6", ("xi_a6", "xi_b6"), ("xq_a6", "xq_b6")),
    ("tank node", ("i_p", "i_n"), ("q_p", "q_n")),
    ("source node", ("xi_s_p", "xi_s_n"), ("xq_s_p", "xq_s_n")),
]
SINGLES = [
    ("gate node g", "xi_g", "xq_g"),
    ("injection input", "inj_i", "inj_q"),
]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)")


class LayoutError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise LayoutError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def net_capacitance(lines):
    """Sum of the capacitors on each net, to ground and to other nets, in farads."""
    totals = {}
    found = 0
    previous = ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if previous.upper().startswith("C"):
                raise LayoutError(f"line {number}: a capacitor continues over two lines: {line.strip()}")
            continue
        previous = words[0]
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4 or "=" in words[3]:
            raise LayoutError(f"line {number}: unparsed capacitor: {line.strip()}")
        farads = value(words[3])
        if farads < 0:
            raise LayoutError(f"line {number}: negative capacitor: {line.strip()}")
        for net in (words[1], words[2]):
            totals[net] = totals.get(net, 0.0) + farads
        found += 1
    if found == 0:
        raise LayoutError("no capacitor in the netlist")
    return totals


def femto(totals, net):
    if net not in totals:
        raise LayoutError(f"net {net} is missing from the extraction")
    return totals[net] * 1e15


def judge(totals, limit=LIMIT_FF):
    """Table rows and the list of failures."""
    rows = []
    failures = []
    for label, i_nets, q_nets in PAIRS:
        row = [label]
        for nets in (i_nets, q_nets):
            p, n = (femto(totals, net) for net in nets)
            row += [p, n, p - n]
            if abs(p - n) > limit:
                failures.append(f"{label} ({nets[0]}, {nets[1]}): p and n differ by {abs(p - n):.2f} fF")
        rows.append(row)
    for label, i_net, q_net in SINGLES:
        rows.append([label, femto(totals, i_net), None, None, femto(totals, q_net), None, None])
    return rows, failures


def table(rows):
    def cell(number):
        return "" if number is None else f"{round(number, 1) + 0.0:.1f}"
    lines = ["| Net | I p (fF) | I n (fF) | I p - n | Q p (fF) | Q n (fF) | Q p - n |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join([row[0]] + [cell(number) for number in row[1:]]) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: layout_caps.py NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            rows, failures = judge(net_capacitance(file))
    except (OSError, LayoutError) as error:
        print(f"layout caps: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        return 1
    print(f"every p and n within {LIMIT_FF:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
