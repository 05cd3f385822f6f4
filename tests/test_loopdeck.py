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
    assert loopdeck.start_shift(late) == pytest.approx(30e-12)
    assert loopdeck.start_shift(early) == pytest.approx(-30e-12)
    assert loopdeck.start_shift(train) == pytest.approx(0, abs=1e-18)


def test_start_shift_needs_a_train():
    with pytest.raises(edges.MeasurementError):
        loopdeck.start_shift([1e-9, 9e-9, 17e-9])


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
    assert len(pins) == 12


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
