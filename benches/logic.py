#!/usr/bin/env python3
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RANGES = os.path.join(ROOT, "benches", "logic", "ranges.txt")
# vvp processes at once; NQC_JOBS lowers it on a shared machine
JOBS = int(os.environ.get("NQC_JOBS", "2"))
NORMAL_CASE = "normal_tt"
# failures known to the design and kept as listed misses outside the failure count, by case
# and the start of the check's line; each stands in signoff/pending with its figure
KNOWN_MISSES = {("fb4_phase_28ns", "vctrl "): "acquire_excursion"}
# whole cases whose every failure is known, the dividers at the ff fit beyond the low side of
# their range; a case of these that stops early still fails the bench
KNOWN_CASES = {"normal_ff": "logic_ff_divider_range", "divider_off_centre_ff": "logic_ff_divider_range"}
RETRY_CASE = "rail_high_step"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


class CaseResult:
    def __init__(self, name):
        self.name = name
        self.checks = None
        self.failed_checks = None
        self.verdict = None
        self.failures = []
        self.errors = []
        self.figures = {}

    @property
    def passed(self):
        return self.verdict == "pass" and not self.errors

    @property
    def failure_count(self):
        return self.failed_checks + len(self.errors)


def parse_list(text):
    names = []
    for line in text.splitlines():
        if line.startswith("listed case "):
            name = line[len("listed case "):].strip()
            if not re.fullmatch(r"\w+", name):
                raise BenchError(f"bad case name {name!r}")
            names.append(name)
        elif line.strip() and not FINISH.match(line):
            raise BenchError(f"unparsed line in the case list: {line!r}")
    if not names:
        raise BenchError("the bench listed no case")
    if len(set(names)) != len(names):
        raise BenchError("the bench listed a case twice")
    return names


def parse_case(name, text):
    result = CaseResult(name)
    seen = set()
    begun = False
    continuation = False
    for line in text.splitlines():
        if continuation and re.match(r"^\s+Time: \d+\s+Scope: ", line):
            continuation = False
            continue
        continuation = False
        if not line.strip() or FINISH.match(line) or line.startswith("note: "):
            continue
        if line.startswith("WARNING: "):
            continuation = True
            continue
        if line.startswith("ERROR: ") or line.startswith("FATAL: "):
            result.errors.append(line)
            continuation = True
            continue
        if line == f"case {name} begin":
            if begun:
                raise BenchError(f"{name}: begun twice")
            begun = True
            continue
        if not begun:
            raise BenchError(f"{name}: output before the case began: {line!r}")
        if line.startswith("check failed: "):
            if result.verdict is not None:
                raise BenchError(f"{name}: check after the verdict")
            result.failures.append(line[len("check failed: "):])
            continue
        verdict = re.fullmatch(rf"case {re.escape(name)} (pass|fail)", line)
        if verdict:
            if result.verdict is not None:
                raise BenchError(f"{name}: two verdicts")
            result.verdict = verdict.group(1)
            continue
        figure = FIGURE.match(line)
        if figure:
            key, value = figure.group(1), figure.group(2)
            if key in seen:
                raise BenchError(f"{name}: {key} printed twice")
            seen.add(key)
            if key == "checks":
                result.checks = int(value)
            elif key == "failed_checks":
                result.failed_checks = int(value)
            else:
                result.figures[key] = float(value)
            continue
        raise BenchError(f"{name}: unparsed line {line!r}")

    if not begun:
        raise BenchError(f"{name}: the case did not begin")
    if result.checks is None or result.failed_checks is None:
        if result.errors:
            raise BenchError(f"{name}: stopped early: {result.errors[0]}")
        raise BenchError(f"{name}: checks or failed_checks missing")
    if result.verdict is None:
        raise BenchError(f"{name}: no verdict")
    if result.checks < 1:
        raise BenchError(f"{name}: no check was made")
    if result.failed_checks != len(result.failures) or result.failed_checks > result.checks:
        raise BenchError(f"{name}: failed_checks {result.failed_checks} disagrees with the check lines")
    if (result.verdict == "pass") != (result.failed_checks == 0):
        raise BenchError(f"{name}: verdict {result.verdict} with {result.failed_checks} failed checks")
    return result


def parse_reset(text):
    names = []
    figures = {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if line.startswith("unknown output: "):
            names.append(line[len("unknown output: "):])
            continue
        figure = FIGURE.match(line)
        if figure and figure.group(1) in ("unknown_outputs", "reset_value_errors"):
            if figure.group(1) in figures:
                raise BenchError(f"reset test: {figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
            continue
        raise BenchError(f"reset test: unparsed line {line!r}")
    for key in ("unknown_outputs", "reset_value_errors"):
        if key not in figures:
            raise BenchError(f"reset test: {key} missing")
    if figures["unknown_outputs"] != len(names):
        raise BenchError("reset test: unknown_outputs disagrees with the listed outputs")
    return figures["unknown_outputs"], figures["reset_value_errors"], names


def summarize(results, unknown_outputs, reset_value_errors):
    lines = []
    for result in results:
        state = "pass" if result.passed else "fail"
        lines.append(f"case {result.name}: {state}, {result.checks} checks")
    known = []
    known_count = 0
    for result in results:
        if result.name in KNOWN_CASES and not result.passed:
            first = (result.failures + result.errors)[0]
            known.append(f"{result.name}: {result.failure_count} failures, first {first}")
            known_count += result.failure_count
            continue
        for line in result.failures:
            if any(result.name == case and line.startswith(start) for case, start in KNOWN_MISSES):
                known.append(f"{result.name}: {line}")
                known_count += 1
    failures = sum(result.failure_count for result in results) + reset_value_errors - known_count
    by_name = {result.name: result for result in results}
    for name, key, figure in ((NORMAL_CASE, "lock_time_us", "lock_time_normal_us"),
                              (RETRY_CASE, "lock_time_retry_us", "lock_time_retry_us")):
        if name not in by_name or key not in by_name[name].figures:
            raise BenchError(f"{name} printed no {key}")
        lines.append(f"{figure} = {by_name[name].figures[key]:.3f}")
    # widest vctrl excursion after hold's release, over every case that watched it
    for key, pick in (("vctrl_release_high_v", max), ("vctrl_release_low_v", min)):
        values = [result.figures[key] for result in results if key in result.figures]
        if not values:
            raise BenchError(f"no case printed {key}")
        lines.append(f"{key} = {pick(values):.4f}")
    lines.append(f"cases = {len(results)}")
    lines.append(f"failures = {failures}")
    lines.append(f"unknown_outputs = {unknown_outputs}")
    lines.append(f"known_misses = {len(known)}")
    for result in results:
        if not result.passed:
            first = (result.failures + result.errors)[0]
            lines.append(f"listed miss: {result.name}: {first}")
    for line in known:
        lines.append(f"known miss, outside the failure count: {line}")
    if reset_value_errors:
        lines.append(f"listed miss: reset test: {reset_value_errors} outputs away from their reset values")
    return lines


def run(command, log_path):
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(completed.stdout)
        log.write(completed.stderr)
    return completed


def compile_bench(work, top, sources, name):
    output = os.path.join(work, f"{name}.vvp")
    completed = run(["iverilog", "-g2012", "-o", output, "-s", top] + sources,
                    os.path.join(work, f"{name}_compile.log"))
    if completed.returncode != 0 or not os.path.exists(output):
        sys.stdout.write(completed.stdout + completed.stderr)
        raise BenchError(f"iverilog failed on {top}")
    return output


def run_case(work, image, name):
    completed = run(["vvp", "-n", image, f"+case={name}", f"+ranges={RANGES}"],
                    os.path.join(work, f"case_{name}.log"))
    result = parse_case(name, completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {completed.returncode}")
    return result


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "bench")
    os.makedirs(work, exist_ok=True)

    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    models = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    if not rtl or not models:
        raise BenchError("rtl/*.sv or model/*.sv missing")
    logic_image = compile_bench(work, "nqc_logic_tb", models + rtl
                                + [os.path.join(ROOT, "benches", "logic", "nqc_logic_tb.sv")], "logic")
    reset_image = compile_bench(work, "nqc_reset_tb", rtl
                                + [os.path.join(ROOT, "benches", "logic", "nqc_reset_tb.sv")], "reset")

    # reset test
    completed = run(["vvp", "-n", reset_image], os.path.join(work, "reset.log"))
    if completed.returncode != 0:
        raise BenchError(f"reset test: vvp exited with {completed.returncode}")
    unknown_outputs, reset_value_errors, unknown_names = parse_reset(completed.stdout + completed.stderr)
    for name in unknown_names:
        print(f"unknown after reset: {name}")

    # every case in its own process, two at a time
    completed = run(["vvp", "-n", logic_image, "+case=list"], os.path.join(work, "list.log"))
    if completed.returncode != 0:
        raise BenchError("the bench could not list its cases")
    names = parse_list(completed.stdout)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda name: run_case(work, logic_image, name), names))

    for line in summarize(results, unknown_outputs, reset_value_errors):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench error: {error}")
        sys.exit(1)
