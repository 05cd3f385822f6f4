import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from nqc import edges, loopdeck  # noqa: E402
from test_edges import clock  # noqa: E402


def test_feedback_frequency_known_answer():
    time, values = clock(8e-9, 0.5e-9, 60e-9, step=5e-12)
    assert loopdeck.feedback_frequency(time, values, 0.9, 5e-9) == pytest.approx(125e6, rel=1e-5)


def test_feedback_frequency_catches_half_rate():
    time, values = clock(16e-9, 0.5e-9, 120e-9, step=5e-12)
    assert loopdeck.feedback_frequency(time, values, 0.9, 5e-9) == pytest.approx(62.5e6, rel=1e-5)


def test_feedback_frequency_needs_edges():
    time, values = clock(8e-9, 0.5e-9, 20e-9)
    with pytest.raises(edges.MeasurementError):
        loopdeck.feedback_frequency(time, values, 0.9, 10e-9)


def test_lock_point_in_both_orders():
    low, high = (0.8, 124e6), (1.0, 126e6)
    assert loopdeck.lock_point(low, high, 125e6) == pytest.approx(0.9)
    assert loopdeck.lock_point(high, low, 125e6) == pytest.approx(0.9)
    assert loopdeck.lock_point((0.8, 124.5e6), (1.0, 126.5e6), 125e6) == pytest.approx(0.85)


def test_lock_point_flat_curve_fails():
    with pytest.raises(edges.MeasurementError):
        loopdeck.lock_point((0.8, 125e6), (1.0, 125e6), 125e6)


def test_code_bits_msb_first():
    assert loopdeck.code_bits(8, 4) == [1, 0, 0, 0]
    assert loopdeck.code_bits(1, 4) == [0, 0, 0, 1]


def test_preset_pins_follow_band_and_fine_codes():
    pins = loopdeck.Preset(band=9, fine_i=33, fine_q=31).pins()
    assert [pins[f"band{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 0, 1]
    assert [pins[f"trim_i{bit}"] for bit in range(9, -1, -1)] == [1, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert [pins[f"trim_q{bit}"] for bit in range(9, -1, -1)] == [1, 0, 0, 1, 0, 1, 1, 1, 1, 1]


def test_behavioural_top_replaces_oscillator():
    path = os.path.join(os.path.dirname(__file__), "..", "spice", "nqc_top.spice")
    with open(path) as handle:
        text = loopdeck.behavioural_top(handle.read(), {"f0": "4e9"})
    assert ".subckt nqc_top_bhv" in text
    assert "nqc_oscillator_bhv f0=4e9" in text
    for name in loopdeck.OSCILLATOR_INSTANCES:
        assert not any(line.split()[:1] == [name] for line in text.splitlines())
    assert "nqc_divider_pair" not in text


def test_count_devices_through_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt inv a y vdd vss\n"
        "XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        ".ends inv\n"
        ".subckt nqc_top a y vdd vss\n"
        "X1 a m vdd vss inv\n"
        "X2 m\n+ y vdd vss inv\n"
        "XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
        ".ends nqc_top\n"
    )
    assert loopdeck.count_devices([str(path)]) == 4


def test_start_shift_sign_and_size():
    train = [2e-9 + k * 8e-9 for k in range(5)]
    late = [train[0] + 30e-12] + train[1:]
    early = [train[0] - 30e-12] + train[1:]
    assert loopdeck.start_shift(late) == pytest.approx(30e-12, abs=1e-18)
    assert loopdeck.start_shift(early) == pytest.approx(-30e-12, abs=1e-18)
    assert loopdeck.start_shift(train) == pytest.approx(0, abs=1e-18)
    assert loopdeck.start_shift(late[:4]) == pytest.approx(30e-12, abs=1e-18)


def test_start_shift_of_a_measured_train():
    # lock bench pre-run at tt, four feedback edges
    found = [6.908451228e-09, 1.4889721112e-08, 2.2887204971e-08, 3.0885410073e-08]
    assert loopdeck.start_shift(found) == pytest.approx(16.57e-12, abs=0.01e-12)


@pytest.mark.parametrize("found", [[1e-9, 9e-9], [1e-9, 9e-9, 17e-9], []])
def test_start_shift_needs_a_train_of_three(found):
    with pytest.raises(edges.MeasurementError, match="expected 4"):
        loopdeck.start_shift(found)


@pytest.mark.parametrize("change", [2e-12, -2e-12])
def test_start_shift_unsteady_train_fails(change):
    # the second interval of the train longer or shorter than the first
    found = [2.03e-9, 10e-9, 18e-9, 26e-9 + change]
    with pytest.raises(edges.MeasurementError, match="not steady"):
        loopdeck.start_shift(found)


def test_start_shift_steady_within_tolerance():
    found = [2.03e-9, 10e-9, 18e-9, 26e-9 + 0.5e-12]
    assert loopdeck.start_shift(found) == pytest.approx(30e-12 + 0.25e-12, abs=1e-18)


def test_start_shift_reads_only_the_last_two_intervals():
    # an early interval off the train does not fail a train steady at its end
    found = [2.03e-9, 10e-9, 18.005e-9, 26.005e-9, 34.005e-9]
    assert loopdeck.train_problem(found) is None


@pytest.mark.parametrize("found", [[2e-9, 10e-9, 18e-9, float("nan")], [2e-9, 10e-9, 9e-9, 8e-9]])
def test_start_shift_garbled_edges_fail(found):
    with pytest.raises(edges.MeasurementError):
        loopdeck.start_shift(found)


def test_count_devices_missing_top_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt inv a y\n.ends inv\n")
    with pytest.raises(edges.MeasurementError):
        loopdeck.count_devices([str(path)])


def kicked_deck(force_vctrl=None):
    preset = loopdeck.Preset(band=9, vctrl=0.92, initial=loopdeck.start_kick(1.89))
    return loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.89", preset, 2e-9, 20e-9, "x.dat", "t",
                         force_vctrl=force_vctrl)


def test_start_state_pinned_not_by_ic():
    text = kicked_deck()
    assert ".ic" not in text
    assert "Vstart start 0 pwl(0 1 1p 0)" in text
    lines = text.splitlines()
    pins = {}
    for line in lines:
        if line.startswith("Sstart"):
            node, source = line.split()[1:3]
            level = next(other.split()[3] for other in lines if other.startswith(f"V{source} "))
            pins[node] = float(level)
    assert pins["xtop.tank_p"] - pins["xtop.tank_n"] == pytest.approx(0.2)
    assert pins["xtop.i_p"] - pins["xtop.i_n"] == pytest.approx(0.01)
    assert pins["xtop.q_p"] - pins["xtop.q_n"] == pytest.approx(0.01)
    assert pins["vctrl"] == pytest.approx(0.92)
    assert pins["xtop.xfilter.nz"] == pytest.approx(0.92)
    assert pins["xtop.xpfd.arm_fb"] == 0 and pins["xtop.xpfd.arm_ref"] == 0
    assert pins["xtop.xpfd.dn_dyn"] == pytest.approx(1.89)
    # the retimer starts released: hold and fb_rst low, so each latch's inverse node high
    assert pins["xtop.xretimer.hs1"] == pytest.approx(1.89) and pins["xtop.xretimer.hs2"] == 0
    assert pins["xtop.xretimer.fs1"] == pytest.approx(1.89) and pins["xtop.xretimer.fs2"] == 0
    assert len(pins) == 16


def test_retimer_start_follows_the_preset():
    held = loopdeck.Preset(hold=1, fb_rst=1)
    assert held.pins()["hold"] == 1 and held.pins()["fb_rst"] == 1
    assert held.model_start() == {"hold_start": 1, "fb_rst_start": 1}
    start = loopdeck.retimer_start({"hold": 1, "fb_rst": 0}, 1.8)
    assert start == {"v(xtop.xretimer.hs1)": 0.0, "v(xtop.xretimer.hs2)": 1.8,
                     "v(xtop.xretimer.fs1)": 1.8, "v(xtop.xretimer.fs2)": 0.0}
    swapped = loopdeck.retimer_start({"hold": 0, "fb_rst": 1}, 1.8)
    assert swapped["v(xtop.xretimer.hs1)"] == 1.8 and swapped["v(xtop.xretimer.fs2)"] == 1.8
    text = loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.8", held, 2e-9, 20e-9, "x.dat", "t")
    assert "Vstart3 start3 0 1.8" in text and "Sstart3 xtop.xretimer.hs2 start3 start 0 start_pin" in text


@pytest.mark.parametrize("levels", [{"hold": 1}, {"hold": 1, "fb_rst": 0.5}, {"hold": 0, "fb_rst": 0, "en": 1}])
def test_retimer_start_bad_levels_fail(levels):
    with pytest.raises(edges.MeasurementError):
        loopdeck.retimer_start(levels, 1.8)


def test_start_state_checked_at_first_point():
    text = kicked_deck(force_vctrl=0.95)
    assert "let start_error[2] = abs(v(xtop.tank_p)[0] - 0.8)" in text
    assert "let start_error[0] = abs(v(vctrl)[0] - 0.95)" in text
    assert text.index('echo "start state held"') < text.index("wrdata")


def test_forced_and_free_decks_share_their_operating_point():
    forced = kicked_deck(force_vctrl=0.92).splitlines()
    free = kicked_deck().splitlines()
    assert len(forced) == len(free)
    differ = [(one, other) for one, other in zip(forced, free) if one != other]
    assert differ == [("Vforce_on force_on 0 1", "Vforce_on force_on 0 pwl(0 1 1p 0)")]
    assert "Bforce vctrl_force vctrl I = v(vctrl_force, vctrl) * v(force_on)" in free
    assert "Vforce vctrl_force 0 0.92" in free


def test_forced_deck_holds_its_own_level():
    text = kicked_deck(force_vctrl=0.95)
    assert "Vforce vctrl_force 0 0.95" in text
    assert "Vforce_on force_on 0 1" in text


def test_start_pins_reject_a_non_voltage():
    with pytest.raises(edges.MeasurementError):
        loopdeck.start_pins({"i(vdd)": 0.0})
    with pytest.raises(edges.MeasurementError):
        loopdeck.start_pins({"v(a,b)": 0.1})


TRANSIENT_OP = "Note: Transient op started\nNote: Transient op finished successfully\nInitial Transient Solution\n"


def test_transient_op_passes_with_the_start_state_held():
    assert loopdeck.log_problem(TRANSIENT_OP + "start state held\nTransient timepoints = 9\n") is None


def test_transient_op_fails_without_the_start_state():
    assert loopdeck.log_problem(TRANSIENT_OP + "Transient timepoints = 9\n") == "Transient op started"
    assert loopdeck.log_problem(TRANSIENT_OP + "start state lost\n") == "start state lost"
    assert loopdeck.log_problem("Initial Transient Solution\nstart state lost\n") == "start state lost"


# drift over the last cycles

def test_drift_known_slope_and_sign():
    falling = [60e-12 - 0.5e-12 * index + (0.1e-12 if index % 2 else -0.1e-12) for index in range(40)]
    assert loopdeck.drift(falling, 8) == pytest.approx(-0.5e-12 + 0.4e-12 / 42, abs=1e-18)
    rising = [-error for error in falling]
    assert loopdeck.drift(rising, 8) == pytest.approx(-loopdeck.drift(falling, 8), abs=1e-18)


def test_drift_uses_only_the_window():
    errors = [100e-12] * 10 + [5e-12 + 0.25e-12 * index for index in range(8)]
    assert loopdeck.drift(errors, 8) == pytest.approx(0.25e-12, abs=1e-18)
    assert loopdeck.drift([2e-12] * 20, 8) == 0


@pytest.mark.parametrize("errors", [[], [1e-12] * 7, [1e-12] * 7 + [float("nan")]])
def test_drift_short_or_bad_input_fails(errors):
    with pytest.raises(edges.MeasurementError):
        loopdeck.drift(errors, 8)


# the model's static error

PUMP = {"icp_up": 400e-6, "icp_dn": 400e-6, "pfd_reset": 200e-12, "pump_offset_charge": -5.6e-15}


def test_static_error_pays_the_offset_charge():
    assert loopdeck.static_error(PUMP) == pytest.approx(14e-12, abs=1e-18)
    assert loopdeck.static_error({**PUMP, "pump_offset_charge": 5.6e-15}) == pytest.approx(-14e-12, abs=1e-18)


def test_static_error_of_a_current_mismatch_in_both_orders():
    # more down current needs a lagging feedback edge, more up current a leading one,
    # and the wider pulse is the one whose current sets the width
    assert loopdeck.static_error({**PUMP, "icp_dn": 440e-6, "pump_offset_charge": 0}) == pytest.approx(20e-12, abs=1e-18)
    assert loopdeck.static_error({**PUMP, "icp_up": 440e-6, "pump_offset_charge": 0}) == pytest.approx(-20e-12, abs=1e-18)


@pytest.mark.parametrize("change", [{"icp_up": 0.0}, {"pfd_reset": float("nan")}])
def test_static_error_bad_input_fails(change):
    with pytest.raises(edges.MeasurementError):
        loopdeck.static_error({**PUMP, **change})


def test_static_error_missing_input_fails():
    with pytest.raises(edges.MeasurementError):
        loopdeck.static_error({key: value for key, value in PUMP.items() if key != "pump_offset_charge"})


# the model's reference file

def test_reference_file_follows_the_run(tmp_path):
    reference = [2.07e-9, 9.995e-9, 17.99e-9, 25.99e-9]
    path = loopdeck.write_reference(reference, 4, str(tmp_path))
    with open(path) as handle:
        offsets = [float(line) for line in handle]
    assert offsets == pytest.approx([0, 7.925e-9, 15.92e-9, 23.92e-9, 31.92e-9], abs=1e-18)


def test_reference_file_moves_later_edges_by_the_start_shift(tmp_path):
    # the run's first feedback edge came 16 ps late, so its second reference edge sits 16 ps early
    reference = [2.0e-9, 9.984e-9, 17.984e-9, 25.984e-9]
    path = loopdeck.write_reference(reference, 4, str(tmp_path), 16e-12)
    with open(path) as handle:
        offsets = [float(line) for line in handle]
    assert offsets == pytest.approx([0, 8e-9, 16e-9, 24e-9, 32e-9], abs=1e-18)
    path = loopdeck.write_reference(reference, 4, str(tmp_path), -16e-12)
    with open(path) as handle:
        assert float(handle.readlines()[1]) == pytest.approx(7.968e-9, abs=1e-18)


@pytest.mark.parametrize("shift", [float("nan"), 3e-9])
def test_reference_file_bad_start_shift_fails(tmp_path, shift):
    with pytest.raises(edges.MeasurementError):
        loopdeck.write_reference([2e-9, 10e-9, 18e-9, 26e-9], 4, str(tmp_path), shift)


@pytest.mark.parametrize("reference", [[2e-9, 10e-9, 18e-9], [2e-9, 10e-9, 12e-9, 20e-9], [2e-9, float("nan"), 18e-9, 26e-9]])
def test_reference_file_short_close_or_bad_fails(tmp_path, reference):
    with pytest.raises(edges.MeasurementError):
        loopdeck.write_reference(reference, 4, str(tmp_path))


# tank frequency in a window

def test_tank_frequency_in_a_window():
    step = 5e-12
    time = [index * step for index in range(int(20e-9 / step) + 1)]
    frequency = [4.01e9 if moment < 10e-9 else 4.02e9 for moment in time]
    phase, phases = 0.0, []
    for index, moment in enumerate(time):
        phases.append(phase)
        phase += 2 * math.pi * frequency[index] * step
    waves = {"tank_p": [0.9 + 0.3 * math.sin(value) for value in phases],
             "tank_n": [0.9 - 0.3 * math.sin(value) for value in phases]}
    assert loopdeck.tank_frequency(time, waves, 2e-9, 10e-9) == pytest.approx(4.01e9, rel=1e-6)
    assert loopdeck.tank_frequency(time, waves, 11e-9, 20e-9) == pytest.approx(4.02e9, rel=1e-6)
    with pytest.raises(edges.MeasurementError):
        loopdeck.tank_frequency(time, waves, 19.7e-9, 20e-9)


# pre-runs that run again where they find too few feedback edges

class FakeRun:
    def __init__(self, first_edge):
        self.first_edge = first_edge
        self.stops = []
        self.cpu_seconds = 0.0

    def waves(self, stop):
        # on whole samples of 0.05 ns, so that every edge lies exactly a period after the last
        count = round(stop / 0.05e-9)
        first = round(self.first_edge / 0.05e-9)
        time = [index * 0.05e-9 for index in range(count + 1)]
        level = [1.8 if index >= first and (index - first) % 160 < 80 else 0.0 for index in range(count + 1)]
        return time, {"fb": level}

    def finish(self):
        self.stops.append(25e-9)
        self.cpu_seconds = 10.0
        return self.waves(25e-9)

    def simulate(self, text, stop):
        assert text == f"deck {stop:.0e}"
        self.stops.append(stop)
        self.cpu_seconds = 14.0
        return self.waves(stop)


def test_pre_run_with_four_edges_runs_once():
    run = FakeRun(0.9e-9)
    _, _, found = loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9)
    assert run.stops == [25e-9]
    assert found == pytest.approx([0.875e-9, 8.875e-9, 16.875e-9, 24.875e-9], abs=1e-15)


def test_pre_run_with_three_edges_runs_again_longer():
    run = FakeRun(6.9e-9)
    _, _, found = loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9)
    assert run.stops == [25e-9, 34e-9]
    assert len(found) == 4
    assert run.cpu_seconds == 24.0


def test_pre_run_unsteady_at_both_lengths_fails():
    run = FakeRun(0.9e-9)
    original = run.waves

    def drifting(stop):
        time, waves = original(stop)
        # every interval 0.1 ns longer than the one before
        level = [0.0] * len(time)
        edge, interval = 0.9e-9, 8e-9
        while edge < stop:
            for index, moment in enumerate(time):
                if edge <= moment < edge + 3e-9:
                    level[index] = 1.8
            edge += interval
            interval += 0.1e-9
        return time, {"fb": level}

    run.waves = drifting
    with pytest.raises(edges.MeasurementError, match="not steady"):
        loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9)
    assert run.stops == [25e-9, 34e-9]


def test_pre_run_without_edges_fails():
    run = FakeRun(40e-9)
    with pytest.raises(edges.MeasurementError):
        loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9)


# phase-domain top of the settling run

SPICE = os.path.join(os.path.dirname(__file__), "..", "spice")


def read_spice(name):
    with open(os.path.join(SPICE, name)) as handle:
        return handle.read()


def phase_top():
    return loopdeck.phase_domain_top(read_spice("nqc_top.spice"), read_spice("nqc_feedback_divider.spice"),
                                     {"f0": "4e9", "kv": "76e6"})


def instances(text, subcircuit):
    body = text.split(f".subckt {subcircuit}")[1].split(f".ends {subcircuit}")[0]
    return {line.split()[0]: line for line in body.splitlines()[1:] if line.split() and line[0] in "XRCBMV"}


def test_phase_domain_top_keeps_the_last_stage_on_transistors():
    text = phase_top()
    stage = instances(text, "nqc_feedback_last_stage")
    assert sorted(stage) == sorted(loopdeck.LAST_STAGE_DEVICES)
    assert all("sky130_fd_pr__" in line for line in stage.values())
    top = instances(text, "nqc_top_phase")
    assert top["Xclock"].split()[:9] == ["Xclock", "vdd", "vss", "vctrl", "band3", "band2", "band1", "band0", "q3"]
    assert "nqc_feedback_clock_bhv f0=4e9 kv=76e6" in top["Xclock"]
    assert top["Xfeedback"].split() == ["Xfeedback", "vdd", "vss", "fb_rst_retimed", "q3", "fb", "nqc_feedback_last_stage"]


def test_phase_domain_top_drops_everything_above_250_mhz():
    top = instances(phase_top(), "nqc_top_phase")
    for name in loopdeck.PHASE_DOMAIN_DROPPED:
        if name != "Xfeedback":
            assert name not in top
    for kept in ("Xpfd", "Xpump", "Xfilter", "Xretimer", "Xbias", "Xwindow", "Xprescaler_fb", "Xprescaler_ref"):
        assert kept in top
    for pin in loopdeck.PHASE_DOMAIN_HELD:
        assert f"Rheld_{pin}" in top
    assert "nqc_divider_pair" not in phase_top() and "nqc_output_buffer" not in phase_top()


def test_last_stage_missing_device_fails():
    text = read_spice("nqc_feedback_divider.spice").replace("XMO2 ", "XMOX ")
    with pytest.raises(edges.MeasurementError, match="XMO2"):
        loopdeck.last_stage(text)


def test_last_stage_other_ports_fail():
    text = read_spice("nqc_feedback_divider.spice").replace("vdd vss rst in out", "vdd vss in rst out")
    with pytest.raises(edges.MeasurementError, match="ports"):
        loopdeck.last_stage(text)


def test_last_stage_reaching_an_earlier_stage_fails():
    text = read_spice("nqc_feedback_divider.spice").replace("XM42 a4 q3 s4", "XM42 a4 q2 s4")
    with pytest.raises(edges.MeasurementError, match="earlier stages"):
        loopdeck.last_stage(text)


def test_phase_domain_top_without_nqc_top_fails():
    with pytest.raises(edges.MeasurementError):
        loopdeck.phase_domain_top("* empty\n", read_spice("nqc_feedback_divider.spice"), {})


def test_phase_domain_kick_pins_only_nodes_it_keeps():
    initial = loopdeck.phase_domain_kick(1.8)
    assert initial["v(xtop.xclock.dev)"] == 0
    assert initial["v(xtop.xpfd.up_dyn)"] == 1.8 and initial["v(xtop.xpfd.arm_ref)"] == 0
    assert not any("tank" in key or "i_p" in key or "q_p" in key for key in initial)


def test_train_period_from_the_second_edge_on():
    found = [2.03e-9, 10e-9, 17.998e-9, 25.996e-9]
    assert loopdeck.train_period(found) == pytest.approx(7.998e-9, abs=1e-18)
    assert loopdeck.train_period([found[0] - 1e-9] + found[1:]) == pytest.approx(7.998e-9, abs=1e-18)


def test_train_period_unsteady_or_short_fails():
    with pytest.raises(edges.MeasurementError):
        loopdeck.train_period([2e-9, 10e-9, 18e-9])
    with pytest.raises(edges.MeasurementError):
        loopdeck.train_period([2e-9, 10e-9, 18e-9, 26.01e-9])


def test_pre_run_for_placement_alone_needs_no_steady_train():
    run = FakeRun(0.9e-9)
    original = run.waves

    def drifting(stop):
        time, _ = original(stop)
        level = [0.0] * len(time)
        edge, interval = 0.9e-9, 8e-9
        while edge < stop:
            for index, moment in enumerate(time):
                if edge <= moment < edge + 3e-9:
                    level[index] = 1.8
            edge += interval
            interval += 0.1e-9
        return time, {"fb": level}

    run.waves = drifting
    _, _, found = loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9, steady=False)
    assert run.stops == [25e-9, 34e-9]
    assert len(found) == 5
    assert loopdeck.train_problem(found) is not None


def test_pre_run_for_placement_alone_still_needs_four_edges():
    run = FakeRun(20e-9)
    with pytest.raises(edges.MeasurementError, match="expected 4"):
        loopdeck.pre_run_edges(run, lambda stop: f"deck {stop:.0e}", 0.9, 34e-9, steady=False)
