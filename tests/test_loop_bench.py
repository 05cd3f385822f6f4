import math
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import loop  # noqa: E402
from nqc import edges, loopdeck  # noqa: E402

CASES = os.path.join(HERE, "cases")


def sine(frequency, stop, step=5e-12, phase=0.0):
    time = [index * step for index in range(int(stop / step) + 1)]
    return time, [math.sin(2 * math.pi * frequency * moment + phase) for moment in time]


# value_at

def test_value_at_interpolates():
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 2.0, 2.0, 6.0]
    assert edges.value_at(time, values, 0.5) == pytest.approx(1.0)
    assert edges.value_at(time, values, 3.0) == pytest.approx(4.0)
    assert edges.value_at(time, values, 4.0) == pytest.approx(6.0)


def test_value_outside_fails():
    with pytest.raises(edges.MeasurementError):
        edges.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# cycle count from the tank's crossings

def test_cycle_count_known_answer():
    time, values = sine(4e9, 10e-9)
    crossings = edges.rising_edges(time, values, 0.0)
    assert edges.cycle_count(crossings, 1.1e-9, 9.1e-9) == pytest.approx(32.0, abs=1e-3)


def test_cycle_count_catches_half_rate():
    time, values = sine(2e9, 10e-9)
    crossings = edges.rising_edges(time, values, 0.0)
    assert edges.cycle_count(crossings, 1.1e-9, 9.1e-9) == pytest.approx(16.0, abs=1e-3)


def test_cycle_count_fractional_ends():
    crossings = [k * 1.0 for k in range(10)]
    assert edges.cycle_count(crossings, 1.25, 3.5) == pytest.approx(2.25)


def test_cycle_count_window_outside_fails():
    crossings = [k * 1.0 for k in range(10)]
    with pytest.raises(edges.MeasurementError):
        edges.cycle_count(crossings, 0.5, 12.0)
    with pytest.raises(edges.MeasurementError):
        edges.cycle_count(crossings, 3.0, 2.0)


def test_tank_crossings_use_the_difference():
    time, positive = sine(4e9, 4e-9, phase=-math.pi / 2)
    waves = {"tank_p": [0.9 + 0.3 * value for value in positive], "tank_n": [0.9 - 0.3 * value for value in positive]}
    crossings = loopdeck.tank_crossings(time, waves)
    assert len(crossings) == 16
    assert crossings[0] == pytest.approx(62.5e-12, abs=0.01e-12)
    assert crossings[1] - crossings[0] == pytest.approx(250e-12, abs=0.01e-12)
    swapped = loopdeck.tank_crossings(time, {"tank_p": waves["tank_n"], "tank_n": waves["tank_p"]})
    assert swapped[0] - crossings[0] == pytest.approx(125e-12, abs=0.01e-12)


def test_frequency_known_answer():
    time, values = sine(4.01e9, 20e-9)
    crossings = edges.rising_edges(time, values, 0.0)
    assert loop.frequency(crossings, 5e-9) == pytest.approx(4.01e9, rel=1e-6)
    with pytest.raises(edges.MeasurementError):
        loop.frequency(crossings, 19.8e-9)


# model gap through model/agreement.py

def test_model_gap_known_answer_and_bad_input():
    measured = [-60e-12, -50e-12, -40e-12, -30e-12, -20e-12, -10e-12, -5e-12, 0.0]
    model = [-60e-12, -45e-12, -40e-12, -30e-12, -20e-12, -10e-12, -5e-12, 0.0]
    assert loopdeck.model_gap(model, measured, -60e-12) == pytest.approx(100 * 5 / 60)
    with pytest.raises(edges.MeasurementError):
        loopdeck.model_gap(model, measured, 0.0)
    with pytest.raises(edges.MeasurementError):
        loopdeck.model_gap(model[:3], measured[:3], -60e-12)

MODEL_PUMP = {"icp_up": 400e-6, "icp_dn": 400e-6, "r_filter": 13.2e3, "c1": 27.6e-12, "c2": 1.38e-12,
              "pfd_reset": 200e-12, "fb_delay": 465e-12, "retime_delay": 170e-12}
MODEL_START = {"error": 70e-12, "vctrl": 0.9, "vc1": 0.9}
RELEASED = loopdeck.Preset().model_start()


def test_model_gap_with_unequal_first_edges(tmp_path):
    # a run whose second and third reference edges come 30 ps early, as where the
    # reference sits on a starting oscillator's edges
    steady = [2e-9 + index * 8e-9 for index in range(16)]
    early = steady[:1] + [edge - 30e-12 for edge in steady[1:]]
    circuit = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "run"), early)
    assert circuit[1] - circuit[0] == pytest.approx(30e-12 - 2.04e-12, abs=0.1e-12)

    fed = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "fed"), early)
    assert loopdeck.model_gap(fed, circuit, 70e-12) == pytest.approx(0, abs=1e-9)
    blind = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "blind"))
    assert loopdeck.model_gap(blind, circuit, 70e-12) == pytest.approx(100 * 30 / 70, abs=0.2)
    assert loopdeck.model_gap(circuit, blind, 70e-12) == pytest.approx(100 * 30 / 70, abs=0.2)


def test_model_sees_the_run_after_its_start_shift(tmp_path):
    # a run whose first feedback edge came 16 ps late and whose reference followed
    # that edge: the pfd saw the same error at the second pair, and so must the model
    steady = [2e-9 + index * 8e-9 for index in range(16)]
    placed = steady[:1] + [edge - 16e-12 for edge in steady[1:]]
    own = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "own"))
    shifted = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "shifted"), placed, 16e-12)
    assert loopdeck.model_gap(shifted, own, 70e-12) == pytest.approx(0, abs=1e-9)
    unshifted = loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path / "unshifted"), placed)
    assert loopdeck.model_gap(unshifted, own, 70e-12) == pytest.approx(100 * 16 / 70, abs=0.2)


def test_model_with_too_few_reference_edges_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path), [2e-9 + k * 8e-9 for k in range(15)])


def test_model_with_a_garbled_reference_file_fails(tmp_path, monkeypatch):
    def garbled(reference, cycles, folder, start_shift):
        path = os.path.join(folder, "ref_edges.txt")
        with open(path, "w") as handle:
            handle.write("0\n8e-9\nabc\n")
        return path
    monkeypatch.setattr(loopdeck, "write_reference", garbled)
    with pytest.raises(edges.MeasurementError):
        loopdeck.model_errors(MODEL_PUMP, RELEASED, MODEL_START, 16, str(tmp_path), [2e-9 + k * 8e-9 for k in range(16)])


# reference placement

def test_reference_edges_follow_the_pre_run():
    feedback = [2.0e-9, 9.9245e-9, 17.9188e-9, 25.9e-9]
    found = loopdeck.reference_edges(feedback, 8e-12, 11)
    assert len(found) == 11
    assert found[:3] == pytest.approx([edge + 8e-12 for edge in feedback[:3]], abs=1e-18)
    assert found[3] == pytest.approx(feedback[2] + 8e-12 + 8e-9, abs=1e-18)
    assert found[10] == pytest.approx(feedback[2] + 8e-12 + 8 * 8e-9, abs=1e-18)


def test_reference_edges_need_three_feedback_edges():
    with pytest.raises(edges.MeasurementError):
        loopdeck.reference_edges([2e-9, 10e-9], 8e-12, 11)


def test_reference_points_cross_mid_swing():
    rising = [2.0e-9, 9.9e-9, 17.9e-9]
    fields = [float(field) for field in loopdeck.reference_points(rising, 1.8).split()]
    time, level = fields[0::2], fields[1::2]
    assert all(later > earlier for earlier, later in zip(time, time[1:]))
    found = edges.rising_edges(time, level, 0.9)
    assert found == pytest.approx(rising, abs=1e-18)
    falling = edges.rising_edges(time, [1.8 - value for value in level], 0.9)
    assert falling == pytest.approx([edge + 4e-9 for edge in rising], abs=1e-18)


def test_reference_points_reject_close_edges():
    with pytest.raises(edges.MeasurementError):
        loopdeck.reference_points([2e-9, 4e-9], 1.8)
    with pytest.raises(edges.MeasurementError):
        loopdeck.reference_points([0.0, 8e-9], 1.8)


def test_pwl_reference_in_deck():
    preset = loopdeck.Preset()
    text = loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.8", preset, [2e-9, 10e-9], 20e-9, "x.dat", "t")
    assert "Vref ref_source 0 pwl(" in text
    text = loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.8", preset, 2e-9, 20e-9, "x.dat", "t")
    assert "Vref ref_source 0 pulse(" in text


# correction sign

def pump_wave(errors, gain, balance, ripple=0.025, drift=0.0):
    """vctrl with a step of gain x (error - balance) at each reference edge,
    8 GHz ripple and a linear drift."""
    reference = [2e-9 + k * 8e-9 for k in range(len(errors) + 1)]
    time = [index * 5e-12 for index in range(int((reference[-1] + 0.5e-9) / 5e-12))]
    values = []
    for moment in time:
        level = 0.97 + drift * moment + ripple * math.sin(2 * math.pi * 8e9 * moment)
        level += sum(gain * (error - balance) for edge, error in zip(reference, errors) if moment > edge + 0.2e-9)
        values.append(level)
    return time, values, reference


def test_line_at_removes_ripple_and_drift():
    time, values, _ = pump_wave([], 0.0, 0.0, drift=1e6)
    assert edges.line_at(time, values, 0.5e-9, 2e-9, 3e-9, 125e-12) == pytest.approx(0.97 + 1e6 * 3e-9, abs=0.3e-3)


def test_line_at_needs_samples():
    with pytest.raises(edges.MeasurementError):
        edges.line_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0, 6.0, 5.5, 0.1)
    time, values, _ = pump_wave([], 0.0, 0.0)
    with pytest.raises(edges.MeasurementError):
        edges.line_at(time, values, 1e-9, 1.2e-9, 2e-9, 125e-12)


def test_step_response_known_answer_both_orders():
    errors = [-8e-12, -6e-12, -4e-12, -2e-12]
    steps = [0.3e9 * (error - 1e-12) for error in errors]
    slope, balance = edges.step_response(errors, steps, 2e-12)
    assert slope == pytest.approx(0.3e9)
    assert balance == pytest.approx(1e-12)
    slope, balance = edges.step_response(list(reversed(errors)), list(reversed(steps)), 2e-12)
    assert slope == pytest.approx(0.3e9)
    assert balance == pytest.approx(1e-12)


def test_step_response_needs_spread_and_pairs():
    with pytest.raises(edges.MeasurementError):
        edges.step_response([-8e-12, -7.5e-12, -7e-12], [1e-3, 1e-3, 1e-3], 2e-12)
    with pytest.raises(edges.MeasurementError):
        edges.step_response([-8e-12, -2e-12], [1e-3, 2e-3], 2e-12)
    with pytest.raises(edges.MeasurementError):
        edges.step_response([-8e-12, -6e-12, -2e-12], [1e-3, 2e-3], 2e-12)


ERRORS = [-8.5e-12, -7.4e-12, -6.2e-12, -5.1e-12, -4.2e-12, -3.5e-12, -2.9e-12, -2.5e-12, -2.2e-12, -2.0e-12]

# 0.29 V/ns of step per ns of error on 1.4 pF is about 406 uA of pump gain
PUMP = {"c2": 1.4e-12, "icp_up": 400e-6, "icp_dn": 404e-6, "kvco": 80e6}


def test_correction_right_sign():
    time, values, reference = pump_wave(ERRORS, 0.29e9, 0.5e-12, drift=-0.3e6)
    result, gain, balance, steps = loop.correction(ERRORS, time, values, reference, PUMP)
    assert result == 1
    assert gain == pytest.approx(0.29e9 * 1.4e-12, rel=0.05)
    assert balance == pytest.approx(0.5e-12, abs=0.3e-12)
    assert steps[0] == pytest.approx(0.29e9 * -9e-12, rel=0.05)


def test_correction_positive_offset():
    errors = [-error for error in ERRORS]
    time, values, reference = pump_wave(errors, 0.29e9, -0.5e-12)
    result, _, balance, _ = loop.correction(errors, time, values, reference, PUMP)
    assert result == 1
    assert balance == pytest.approx(-0.5e-12, abs=0.3e-12)


def test_correction_wrong_sign_fails():
    time, values, reference = pump_wave(ERRORS, -0.29e9, 0.0)
    result, gain, _, _ = loop.correction(ERRORS, time, values, reference, PUMP)
    assert gain < 0
    assert result == 0


def test_correction_gain_off_by_more_than_two_fails():
    time, values, reference = pump_wave(ERRORS, 0.29e9, 0.0)
    assert loop.correction(ERRORS, time, values, reference, {**PUMP, "icp_up": 1e-3, "icp_dn": 1e-3})[0] == 0
    assert loop.correction(ERRORS, time, values, reference, {**PUMP, "icp_up": 150e-6, "icp_dn": 150e-6})[0] == 0
    assert loop.correction(ERRORS, time, values, reference, {**PUMP, "kvco": -80e6})[0] == 0


def test_correction_needs_the_pump_parameters():
    time, values, reference = pump_wave(ERRORS, 0.29e9, 0.0)
    with pytest.raises(KeyError):
        loop.correction(ERRORS, time, values, reference, {"c2": 1.4e-12})


def test_first_pair_state():
    time = [index * 0.01e-9 for index in range(1000)]
    waves = {"vctrl": [0.97 + 0.01 * (moment > 2.5e-9) for moment in time],
             "nz": [0.96 + 0.01 * (moment > 2.5e-9) for moment in time]}
    start = loopdeck.first_pair_state(time, waves, [2.06e-9, 10.06e-9], [2.0e-9, 10.0e-9])
    assert start["error"] == pytest.approx(-60e-12)
    assert start["vctrl"] == pytest.approx(0.97)
    assert start["vc1"] == pytest.approx(0.96)


def test_model_needs_measured_pump_and_filter(tmp_path):
    start = {"error": -60e-12, "vctrl": 0.98, "vc1": 0.98}
    with pytest.raises(edges.MeasurementError):
        loopdeck.model_errors({"kvco": 80e6, "icp_up": 400e-6}, RELEASED, start, 8, str(tmp_path))


def test_model_needs_the_retimer_start(tmp_path):
    with pytest.raises(edges.MeasurementError, match="retimer"):
        loopdeck.model_errors(MODEL_PUMP, {}, MODEL_START, 8, str(tmp_path))


# ngspice logs

def test_log_accepts_a_homotopy_warning_that_the_homotopy_solves():
    with open(os.path.join(CASES, "ngspice_op_source_stepping.log")) as handle:
        assert loopdeck.log_problem(handle.read()) is None


@pytest.mark.parametrize("name, problem", [
    ("ngspice_op_homotopy.log", "Transient op started"),
    ("ngspice_op_failed.log", "aborted"),
    ("ngspice_singular_transient.log", "singular matrix"),
    ("ngspice_timestep.log", "Timestep too small"),
])
def test_log_problems_fail(name, problem):
    with open(os.path.join(CASES, name)) as handle:
        assert loopdeck.log_problem(handle.read()) == problem
