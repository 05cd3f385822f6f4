import glob
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "logic.py")

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def result(name, checks, failed, figures=None, errors=0):
    case = logic.CaseResult(name)
    case.checks = checks
    case.failed_checks = failed
    case.verdict = "pass" if failed == 0 else "fail"
    case.failures = [f"check {index}" for index in range(failed)]
    case.errors = [f"ERROR: model {index}" for index in range(errors)]
    case.figures = figures or {}
    return case


def test_passing_case():
    case = logic.parse_case("normal_tt", read("logic_case_pass.log"))
    assert case.passed
    assert case.checks == 11
    assert case.failure_count == 0
    assert case.figures["lock_time_us"] == pytest.approx(22.685)


def test_failing_case_counts_each_check():
    case = logic.parse_case("restart_q_leading", read("logic_case_fail.log"))
    assert not case.passed
    assert case.failure_count == 3
    assert case.failures[0].startswith("restart reloads the reset values")


def test_model_error_fails_a_passing_verdict():
    case = logic.parse_case("normal_tt", read("logic_case_model_error.log"))
    assert not case.passed
    assert case.failure_count == 1


@pytest.mark.parametrize("name", [
    "logic_case_miscounted.log",
    "logic_case_no_verdict.log",
    "logic_case_garbled.log",
    "logic_case_fatal.log",
])
def test_broken_case_output_raises(name):
    with pytest.raises(logic.BenchError):
        logic.parse_case("normal_tt" if "fatal" not in name else "fb_dead", read(name))


def test_empty_case_output_raises():
    with pytest.raises(logic.BenchError):
        logic.parse_case("normal_tt", "")


def test_case_output_under_another_name_raises():
    with pytest.raises(logic.BenchError):
        logic.parse_case("normal_ss", read("logic_case_pass.log"))


def test_reset_clean():
    assert logic.parse_reset(read("logic_reset_clean.log")) == (0, 0, [])


def test_reset_unknown_outputs_listed():
    unknown, value_errors, names = logic.parse_reset(read("logic_reset_unknown.log"))
    assert (unknown, value_errors) == (2, 2)
    assert names == ["iq_swap", "trim_i[3]"]


@pytest.mark.parametrize("name", ["logic_reset_miscounted.log", "logic_reset_truncated.log"])
def test_broken_reset_output_raises(name):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(read(name))


def test_case_list():
    assert logic.parse_list(read("logic_list.log")) == ["normal_tt", "fb_dead", "rail_high_step"]


@pytest.mark.parametrize("text", ["", "listed case a\nlisted case a\n", "listed case a\nsomething else\n"])
def test_bad_case_list_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_list(text)


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            key, value = line.split(" = ")
            found[key] = float(value)
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_in_both_orders(reverse):
    cases = [
        result("normal_tt", 11, 0, {"lock_time_us": 22.5, "vctrl_release_high_v": 1.2,
                                    "vctrl_release_low_v": 0.8}),
        result("rail_high_step", 12, 2, {"lock_time_retry_us": 25.5}),
        result("fb_dead", 5, 0, errors=1),
    ]
    if reverse:
        cases.reverse()
    lines = logic.summarize(cases, 0, 3)
    found = figures(lines)
    assert found["lock_time_normal_us"] == pytest.approx(22.5)
    assert found["lock_time_retry_us"] == pytest.approx(25.5)
    assert found["cases"] == 3
    assert found["failures"] == 2 + 1 + 3
    misses = sorted(line for line in lines if line.startswith("listed miss: "))
    assert [miss.split(":")[1].strip() for miss in misses] == ["fb_dead", "rail_high_step", "reset test"]


def test_summary_needs_both_lock_times():
    with pytest.raises(logic.BenchError):
        logic.summarize([result("normal_tt", 11, 0, {"lock_time_us": 22.5})], 0, 0)


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "missing tool" in completed.stdout


def test_summary_prints_the_widest_release_excursion():
    figures_by_case = [{"vctrl_release_high_v": 1.21, "vctrl_release_low_v": 0.71},
                       {"vctrl_release_high_v": 1.33, "vctrl_release_low_v": 0.62}]
    for order in (figures_by_case, figures_by_case[::-1]):
        cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7, **order[0]}),
                 result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3}),
                 result("normal_ss", 11, 0, order[1])]
        found = figures(logic.summarize(cases, 0, 0))
        assert found["vctrl_release_high_v"] == pytest.approx(1.33)
        assert found["vctrl_release_low_v"] == pytest.approx(0.62)


def test_summary_needs_a_release_excursion():
    cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7}),
             result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3})]
    with pytest.raises(logic.BenchError):
        logic.summarize(cases, 0, 0)


# the slip of the final trim move, planted in a copy

SLIP = os.path.join(HERE, "faults", "final_move_one_chop_state.patch")
OFFSET_CASES = ["offset_steps_plus", "offset_steps_minus", "offset_12mv_plus", "offset_12mv_minus"]


def run_offset_cases(root, work):
    spec = importlib.util.spec_from_file_location("logic_copy", os.path.join(root, "benches", "logic.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    sources = sorted(glob.glob(os.path.join(root, "model", "*.sv"))) + sorted(
        glob.glob(os.path.join(root, "rtl", "*.sv"))) + [os.path.join(root, "benches", "logic", "nqc_logic_tb.sv")]
    image = bench.compile_bench(str(work), "nqc_logic_tb", sources, "logic")
    return {name: bench.run_case(str(work), image, name) for name in OFFSET_CASES}


def copy_tree(destination):
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(os.path.join(HERE, "..", folder), os.path.join(destination, folder))


def test_offset_cases_pass_without_the_slip(tmp_path):
    copy_tree(tmp_path / "tree")
    results = run_offset_cases(str(tmp_path / "tree"), tmp_path)
    assert all(result.passed for result in results.values())


def test_offset_cases_catch_the_final_move_slip(tmp_path):
    tree = tmp_path / "tree"
    copy_tree(tree)
    with open(SLIP) as handle:
        first = handle.readline()
    assert first.startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", SLIP], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    results = run_offset_cases(str(tree), tmp_path)
    failed = {name for name, result in results.items() if not result.passed}
    # the chop 1 decision carries the offset's sign, so one sign of each offset is caught
    assert failed & {"offset_steps_plus", "offset_steps_minus"}
    assert failed & {"offset_12mv_plus", "offset_12mv_minus"}
    # the slip shows as the loaded code off the null or as the error at the pins
    for name in failed:
        assert any("within one step of the null" in failure or "quadrature error" in failure
                   for failure in results[name].failures)


# a known miss stays listed but leaves the failure count; any other failure still counts

def known_miss_cases(extra_line, order):
    excursion = result("fb4_phase_28ns", 9, 1)
    excursion.failures = [extra_line]
    cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7, "vctrl_release_high_v": 1.41,
                                         "vctrl_release_low_v": 0.82}),
             result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3}), excursion]
    return cases if order else cases[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_known_miss_is_listed_outside_the_count(order):
    line = "vctrl 0.820 to 1.411 V after release, inside the wide window 0.409 to 1.400 V (at 25.420 us)"
    lines = logic.summarize(known_miss_cases(line, order), 0, 0)
    found = figures(lines)
    assert found["failures"] == 0
    assert found["known_misses"] == 1
    assert any(entry.startswith("known miss, outside the failure count: fb4_phase_28ns") for entry in lines)


@pytest.mark.parametrize("order", [True, False])
def test_other_failure_of_the_known_case_still_counts(order):
    lines = logic.summarize(known_miss_cases("loaded code 40, null at 32", order), 0, 0)
    found = figures(lines)
    assert found["failures"] == 1
    assert found["known_misses"] == 0


def test_known_miss_in_another_case_still_counts():
    excursion = result("normal_ss", 9, 1, {"vctrl_release_high_v": 1.71, "vctrl_release_low_v": 0.4})
    excursion.failures = ["vctrl 0.400 to 1.710 V after release, inside the wide window"]
    cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7}),
             result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3}), excursion]
    assert figures(logic.summarize(cases, 0, 0))["failures"] == 1


# a known case leaves every one of its failures outside the count, assertions included

def known_case_cases(order):
    slipped = result("normal_ff", 11, 2, errors=88)
    cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7, "vctrl_release_high_v": 1.01,
                                         "vctrl_release_low_v": 0.82}),
             result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3}), slipped,
             result("divider_off_centre_ff", 9, 1, errors=3)]
    return cases if order else cases[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_known_case_is_listed_outside_the_count(order):
    lines = logic.summarize(known_case_cases(order), 0, 0)
    found = figures(lines)
    assert found["failures"] == 0
    assert found["known_misses"] == 2
    assert any(entry.startswith("known miss, outside the failure count: normal_ff: 90 failures") for entry in lines)
    assert any(entry.startswith("listed miss: divider_off_centre_ff") for entry in lines)


@pytest.mark.parametrize("order", [True, False])
def test_a_failure_beside_a_known_case_still_counts(order):
    cases = known_case_cases(order)
    cases.append(result("offset_12mv_plus", 10, 1))
    assert figures(logic.summarize(cases, 0, 0))["failures"] == 1


def test_the_same_failure_in_a_case_not_known_still_counts():
    cases = [result("normal_tt", 11, 0, {"lock_time_us": 22.7, "vctrl_release_high_v": 1.01,
                                         "vctrl_release_low_v": 0.82}),
             result("rail_high_step", 12, 0, {"lock_time_retry_us": 25.3}), result("normal_ss", 11, 2, errors=88)]
    assert figures(logic.summarize(cases, 0, 0))["failures"] == 90
