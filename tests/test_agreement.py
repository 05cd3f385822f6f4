import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import agreement  # noqa: E402
import nqc_loop  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


# reading the step bench's output

def test_reads_the_sequence_and_skips_the_finish_line():
    errors = agreement.read_error_file(case("agreement_model.txt"))
    assert len(errors) == 10
    assert errors[0] == pytest.approx(70e-12)
    assert errors[9] == pytest.approx(26.414e-12)


@pytest.mark.parametrize("name", [
    "agreement_no_done.txt", "agreement_garbled.txt", "agreement_gap.txt",
    "agreement_assertion.txt", "agreement_infinite.txt", "agreement_after_done.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(agreement.AgreementError):
        agreement.read_error_file(case(name))


def test_missing_or_empty_output_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.read_error_file(case("agreement_absent.txt"))
    with pytest.raises(agreement.AgreementError):
        agreement.read_errors("")
    with pytest.raises(agreement.AgreementError):
        agreement.read_errors("done\n")


# the gap

def test_gap_known_answer_both_orders():
    circuit = [70e-12, 60e-12, 45e-12, 30e-12, 20e-12, 10e-12, 5e-12, 0.0]
    model = [70e-12, 63e-12, 45e-12, 23e-12, 20e-12, 10e-12, 5e-12, 0.0]
    assert agreement.gap_pct(model, circuit, 70e-12) == pytest.approx(10.0)
    assert agreement.gap_pct(circuit, model, 70e-12) == pytest.approx(10.0)


def test_gap_worst_edge_in_either_position():
    circuit = [70e-12] * 8
    early = [70e-12, 77e-12] + [70e-12] * 6
    late = [70e-12] * 7 + [56e-12]
    assert agreement.gap_pct(early, circuit, 70e-12) == pytest.approx(10.0)
    assert agreement.gap_pct(late, circuit, 70e-12) == pytest.approx(20.0)


def test_gap_scales_by_the_magnitude_of_the_initial_error():
    circuit = [-60e-12, -50e-12, -40e-12, -30e-12, -20e-12, -10e-12, 0.0, 0.0]
    model = [-60e-12, -44e-12, -40e-12, -30e-12, -20e-12, -10e-12, 0.0, 0.0]
    assert agreement.gap_pct(model, circuit, -60e-12) == pytest.approx(10.0)
    assert agreement.gap_pct(model, circuit, 60e-12) == pytest.approx(10.0)
    assert agreement.gap_pct(model, circuit, 30e-12) == pytest.approx(20.0)


def test_gap_sees_a_swapped_sign():
    circuit = [60e-12, 50e-12, 40e-12, 30e-12, 20e-12, 10e-12, 5e-12, 0.0]
    flipped = [-value for value in circuit]
    assert agreement.gap_pct(flipped, circuit, 60e-12) == pytest.approx(200.0)


def test_gap_counts_the_first_pair():
    circuit = [60e-12] + [0.0] * 7
    model = [30e-12] + [0.0] * 7
    assert agreement.gap_pct(model, circuit, 60e-12) == pytest.approx(50.0)


def test_gap_uses_the_common_length():
    circuit = [60e-12] * 8
    model = [60e-12] * 8 + [0.0] * 4
    assert agreement.gap_pct(model, circuit, 60e-12) == pytest.approx(0.0)


def test_gap_bad_inputs_fail():
    good = [60e-12] * 8
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct(good, good, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct(good, good, float("nan"))
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct(good[:7], good, 60e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct(good, good[:3], 60e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct(good[:7] + [float("inf")], good, 60e-12)


def test_command_line_prints_the_gap_and_fails_on_bad_input():
    script = os.path.join(ROOT, "model", "agreement.py")
    good = subprocess.run([sys.executable, script, case("agreement_model.txt"), case("agreement_model.txt"),
                           "--initial-error", "70e-12"], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.strip() == "model_error_pct = 0.00"
    bad = subprocess.run([sys.executable, script, case("agreement_model.txt"), case("agreement_no_done.txt"),
                          "--initial-error", "70e-12"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "model_error_pct" not in bad.stdout


# the step bench and the models in Icarus

MODEL_SOURCES = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                       if name.endswith(".sv"))
NOMINAL = dict(icp=400e-6, r_filter=13.2e3, c1=27.6e-12, c2=1.38e-12, kvco=80e6)


def compile_bench(folder, top, bench):
    image = str(folder / f"{top}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", top, bench] + MODEL_SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("step"), "nqc_model_step_tb",
                         os.path.join(ROOT, "benches", "model_step.sv"))


# the retimer starts released, as the loop decks pin it
RELEASED = ["+hold_start=0", "+fb_rst_start=0"]


def run_step(image, *arguments, released=True):
    return subprocess.run(["vvp", "-n", image] + list(arguments) + (RELEASED if released else []),
                          capture_output=True, text=True)


def linear_errors(initial, count, **changes):
    loop = nqc_loop.Loop(**{**NOMINAL, **changes})
    return [initial * value for value in loop.phase_step([k * 8e-9 for k in range(count)])]


@pytest.mark.parametrize("initial", [70e-12, -70e-12, 150e-12])
def test_step_bench_follows_the_linear_loop(step_bench, initial):
    result = run_step(step_bench, f"+init_error={initial}", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=60")
    assert result.returncode == 0
    model = agreement.read_errors(result.stdout)
    assert len(model) == 60
    assert model[0] == pytest.approx(initial, abs=1e-15)
    # the sampled loop leads the continuous one by about 2.6% of the step
    assert agreement.gap_pct(model, linear_errors(initial, 60), initial) < 5.0


def test_step_bench_sees_a_doubled_pump_current(step_bench):
    result = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=60",
                      "+icp_up=800e-6", "+icp_dn=800e-6")
    model = agreement.read_errors(result.stdout)
    assert agreement.gap_pct(model, linear_errors(70e-12, 60), 70e-12) > 20.0
    assert agreement.gap_pct(model, linear_errors(70e-12, 60, icp=800e-6), 70e-12) < 5.0


@pytest.mark.parametrize("charge", [-5.6e-15, 5.6e-15])
def test_step_bench_pump_offset_charge_sets_the_static_error(step_bench, charge):
    # a net charge q per comparison settles where the pump's own charge, icp
    # times the error, cancels it, so the error goes to -q / icp
    result = run_step(step_bench, "+init_error=0", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=400",
                      f"+pump_offset_charge={charge}")
    assert result.returncode == 0
    model = agreement.read_errors(result.stdout)
    assert model[-1] == pytest.approx(-charge / 400e-6, abs=1e-12)


def test_step_bench_without_its_start_fails(step_bench):
    result = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.9", "+cycles=10")
    assert result.returncode != 0
    with pytest.raises(agreement.AgreementError):
        agreement.read_errors(result.stdout)


def test_step_bench_without_the_retimer_start_fails(step_bench):
    result = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=10",
                      released=False)
    assert result.returncode != 0
    assert "hold_start and fb_rst_start are required" in result.stdout + result.stderr


def test_step_bench_with_hold_set_at_the_start_loses_the_step(step_bench):
    # hold set until the first ref edge presets vctrl to mid-supply and stops the pump,
    # so the first pairs no longer follow the linear loop
    held = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.95", "+init_vc1=0.95", "+cycles=20",
                    "+hold_start=1", "+fb_rst_start=0", released=False)
    released = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.95", "+init_vc1=0.95", "+cycles=20")
    assert agreement.gap_pct(agreement.read_errors(held.stdout), agreement.read_errors(released.stdout),
                             70e-12) > 20.0


def test_model_conventions(tmp_path):
    image = compile_bench(tmp_path, "nqc_model_conventions_tb", os.path.join(CASES, "model_conventions_tb.sv"))
    result = run_step(image)
    assert result.returncode == 0
    figures = {}
    lines = [line for line in result.stdout.splitlines() if agreement.FINISH_MARK not in line]
    assert lines[-1] == "done"
    for line in lines[:-1]:
        name, value = line.split(" = ")
        figures[name] = float(value)

    # band curve: a higher code is lower, one step of 32 MHz
    assert figures["vco_band8_hz"] == pytest.approx(4.0e9, rel=1e-9)
    assert figures["vco_band8_hz"] - figures["vco_band9_hz"] == pytest.approx(32e6, rel=1e-6)

    # a higher trim_i fine code makes ck_i later and the spacing smaller
    assert figures["locked_vctrl"] == pytest.approx(0.9, abs=1e-3)
    assert figures["spacing_fine32"] == pytest.approx(90.0, abs=1e-3)
    assert figures["spacing_fine40"] == pytest.approx(90.0 - 1.697, abs=0.01)
    assert figures["spacing_fine24"] == pytest.approx(90.0 + 1.697, abs=0.01)

    # qerr with chop 0 is 1 above 90 degrees, chop 1 the opposite
    assert (figures["qerr_below_chop0"], figures["qerr_above_chop0"]) == (0, 1)
    assert (figures["qerr_below_chop1"], figures["qerr_above_chop1"]) == (1, 0)

    # order is high while Q leads I at the pins
    assert figures["order_q_lagging"] == 0
    assert figures["order_q_leading"] == 1
    assert figures["spacing_q_leading"] == pytest.approx(270.0, abs=1e-3)
    assert figures["order_q_leading_swapped"] == 0

    # window with hysteresis
    assert figures["vc_high_below_set"] == 0
    assert figures["vc_high_above_set"] == 1
    assert figures["vc_high_held"] == 1
    assert figures["vc_high_cleared"] == 0
    assert figures["vc_low_below_set"] == 1
    assert figures["vc_low_held"] == 1
    assert figures["vc_low_cleared"] == 0

    # a dead VCO: no feedback edge, vctrl on the top rail and flagged
    assert figures["dead_fb_edges"] == 0
    assert figures["dead_vctrl"] == pytest.approx(1.8, abs=1e-6)
    assert figures["dead_vc_high"] == 1


def test_step_bench_on_a_steady_edge_file_matches_its_own_reference(step_bench, tmp_path):
    path = tmp_path / "steady.txt"
    path.write_text("".join(f"{index * 8e-9:.9e}\n" for index in range(13)))
    arguments = ["+init_error=70e-12", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=12"]
    own = agreement.read_errors(run_step(step_bench, *arguments).stdout)
    fed = agreement.read_errors(run_step(step_bench, *arguments, f"+ref_edges={path}").stdout)
    assert fed == own


@pytest.mark.parametrize("content", [None, "0\n8e-9\n16e-9\n", "0\n8e-9\nlate\n", "1e-9\n" + "8e-9\n" * 12])
def test_step_bench_edge_file_missing_short_or_garbled_fails(step_bench, tmp_path, content):
    path = tmp_path / "edges.txt"
    if content is not None:
        path.write_text(content)
    result = run_step(step_bench, "+init_error=70e-12", "+init_vctrl=0.9", "+init_vc1=0.9", "+cycles=12",
                      f"+ref_edges={path}")
    assert "FATAL" in result.stdout + result.stderr
    with pytest.raises(agreement.AgreementError):
        agreement.read_errors(result.stdout)
