import importlib.util
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from nqc import acquire, edges, loopdeck  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 5e-12


def levels(stop, pieces, step=STEP):
    """A sampled logic signal that is 1.8 V inside each (start, stop) piece,
    with 20 ps edges."""
    time = [index * step for index in range(int(stop / step) + 1)]

    def level(moment):
        value = 0.0
        for begin, end in pieces:
            rise = min(max((moment - begin) / 20e-12 + 0.5, 0.0), 1.0)
            fall = min(max((moment - end) / 20e-12 + 0.5, 0.0), 1.0)
            value = max(value, rise - fall)
        return 1.8 * value

    return time, [level(moment) for moment in time]


def test_first_pulse_counts_a_pending_up_from_release():
    time, up = levels(14e-9, [(2e-9, 10.8e-9)])
    _, dn = levels(14e-9, [(10.6e-9, 10.8e-9)])
    up_width, dn_width, pending = acquire.first_pulse(time, up, dn, 0.9, 10.0e-9)
    assert up_width == pytest.approx(0.8e-9, abs=2e-12)
    assert dn_width == pytest.approx(0.2e-9, abs=2e-12)
    assert pending


def test_first_pulse_swapped_inputs_give_swapped_widths():
    time, up = levels(14e-9, [(2e-9, 10.8e-9)])
    _, dn = levels(14e-9, [(10.6e-9, 10.8e-9)])
    up_width, dn_width, pending = acquire.first_pulse(time, dn, up, 0.9, 10.0e-9)
    assert up_width == pytest.approx(0.2e-9, abs=2e-12)
    assert dn_width == pytest.approx(0.8e-9, abs=2e-12)
    assert not pending


def test_first_pulse_after_release_skips_earlier_pulses():
    time, up = levels(20e-9, [(3e-9, 3.2e-9), (10.5e-9, 11.0e-9)])
    _, dn = levels(20e-9, [(3e-9, 3.5e-9), (10.8e-9, 11.0e-9)])
    up_width, dn_width, pending = acquire.first_pulse(time, up, dn, 0.9, 10.0e-9)
    assert up_width == pytest.approx(0.5e-9, abs=2e-12)
    assert dn_width == pytest.approx(0.2e-9, abs=2e-12)
    assert not pending


def test_first_pulse_still_high_at_the_end_fails():
    time, up = levels(14e-9, [(2e-9, 20e-9)])
    _, dn = levels(14e-9, [(10.6e-9, 10.8e-9)])
    with pytest.raises(edges.MeasurementError):
        acquire.first_pulse(time, up, dn, 0.9, 10.0e-9)


def test_first_pulse_without_a_dn_pulse_fails():
    time, up = levels(14e-9, [(2e-9, 10.8e-9)])
    _, dn = levels(14e-9, [(3e-9, 3.2e-9)])
    with pytest.raises(edges.MeasurementError):
        acquire.first_pulse(time, up, dn, 0.9, 10.0e-9)


def test_release_moment_is_the_one_fall():
    time, values = levels(20e-9, [(-1e-9, 10.3e-9)])
    assert acquire.release_moment(time, values, 0.9) == pytest.approx(10.3e-9, abs=1e-12)


def test_release_moment_rejects_low_start_and_second_fall():
    time, values = levels(20e-9, [(1e-9, 10.3e-9)])
    with pytest.raises(edges.MeasurementError):
        acquire.release_moment(time, values, 0.9)
    time, values = levels(20e-9, [(-1e-9, 5e-9), (6e-9, 10.3e-9)])
    with pytest.raises(edges.MeasurementError):
        acquire.release_moment(time, values, 0.9)


def vctrl_wave(bumps, stop=40e-9, ripple=15e-3):
    """0.9 V with 8 GHz ripple, plus flat-topped bumps given as (centre,
    height), 1 ns wide at the top and 2 ns at the foot."""
    time = [index * 2e-12 for index in range(int(stop / 2e-12) + 1)]
    values = []
    for moment in time:
        value = 0.9 + ripple * math.sin(2 * math.pi * 8e9 * moment)
        for centre, height in bumps:
            value += height * min(1.0, max(0.0, (1e-9 - abs(moment - centre)) / 0.5e-9))
        values.append(value)
    return time, values


def test_excursion_known_answer_without_the_ripple():
    time, values = vctrl_wave([(15e-9, 0.2)])
    before, largest, lowest, highest = acquire.excursion(time, values, 10e-9, 39e-9, 125e-12, 10e-12)
    assert before == pytest.approx(0.9, abs=1e-3)
    assert largest == pytest.approx(0.2, abs=3e-3)
    assert highest == pytest.approx(1.1, abs=3e-3)
    assert lowest == pytest.approx(0.9, abs=1e-3)


def test_excursion_keeps_the_sign_of_a_dip():
    time, values = vctrl_wave([(15e-9, -0.15)])
    assert acquire.excursion(time, values, 10e-9, 39e-9, 125e-12, 10e-12)[1] == pytest.approx(-0.15, abs=3e-3)


def test_excursion_picks_the_larger_side_in_both_orders():
    for bumps, expected in (([(15e-9, 0.1), (25e-9, -0.15)], -0.15), ([(15e-9, -0.15), (25e-9, 0.1)], -0.15),
                            ([(15e-9, 0.15), (25e-9, -0.1)], 0.15), ([(15e-9, -0.1), (25e-9, 0.15)], 0.15)):
        time, values = vctrl_wave(bumps)
        assert acquire.excursion(time, values, 10e-9, 39e-9, 125e-12, 10e-12)[1] == pytest.approx(expected, abs=3e-3)


def test_excursion_ignores_what_came_before_release():
    time, values = vctrl_wave([(5e-9, 0.5), (15e-9, 0.1)])
    assert acquire.excursion(time, values, 10e-9, 39e-9, 125e-12, 10e-12)[1] == pytest.approx(0.1, abs=3e-3)


def test_excursion_outside_the_waveform_fails():
    time, values = vctrl_wave([(15e-9, 0.1)])
    with pytest.raises(edges.MeasurementError):
        acquire.excursion(time, values, 10e-9, 45e-9, 125e-12, 10e-12)
    with pytest.raises(edges.MeasurementError):
        acquire.excursion(time, values, 0.1e-9, 20e-9, 125e-12, 10e-12)


def test_running_mean_removes_a_whole_ripple_period():
    time, values = vctrl_wave([], stop=10e-9, ripple=0.05)
    means = acquire.running_mean(time, values, 125e-12, [2e-9, 3.03e-9, 7.77e-9])
    assert means == pytest.approx([0.9, 0.9, 0.9], abs=2e-4)


def test_first_edge_after_release():
    assert acquire.first_edge_after([1e-9, 9e-9, 17e-9], 8e-9, "fb") == 9e-9
    with pytest.raises(edges.MeasurementError):
        acquire.first_edge_after([1e-9, 9e-9], 10e-9, "fb")


def test_garbled_run_data_fails():
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, "acquire_garbled.dat"), [name for name, _ in loopdeck.PROBES])
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, "acquire_missing.dat"), [name for name, _ in loopdeck.PROBES])


def test_falling_points_cross_mid_swing_at_the_release():
    points = [float(word) for word in loopdeck.falling_points(10e-9, 1.8).split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == (0.0, 1.8)
    (t1, v1), (t2, v2) = pairs[1], pairs[2]
    assert v1 == 1.8 and v2 == 0.0
    assert (t1 + t2) / 2 == pytest.approx(10e-9)
    assert t2 - t1 == pytest.approx(loopdeck.LOGIC_EDGE)
    with pytest.raises(edges.MeasurementError):
        loopdeck.falling_points(10e-12, 1.8)


def test_deck_drives_release_pins_through_the_logic_resistance():
    preset = loopdeck.Preset()
    text = loopdeck.deck("header.spice", ["top.spice"], "nqc_top", "1.8", preset, 2e-9, 40e-9, "run.dat", "title",
                         drives={"hold": loopdeck.falling_points(10e-9, 1.8),
                                 "fb_rst": loopdeck.falling_points(10e-9, 1.8)})
    lines = text.splitlines()
    assert "Vhold hold_source 0 pwl(0 1.8 9.950000e-09 1.8 1.005000e-08 0)" in lines
    assert f"Rfb_rst fb_rst_source fb_rst {loopdeck.LOGIC_RESISTANCE}" in lines
    assert not any(line.startswith("Vhold hold 0") or line.startswith("Vfb_rst fb_rst 0") for line in lines)
    with pytest.raises(edges.MeasurementError):
        loopdeck.deck("header.spice", ["top.spice"], "nqc_top", "1.8", preset, 2e-9, 40e-9, "run.dat", "title",
                      drives={"holdd": "0 0"})


def test_loop_decks_hold_fb_rst_low():
    preset = loopdeck.Preset()
    assert preset.pins()["fb_rst"] == 0
    text = loopdeck.deck("header.spice", ["top.spice"], "nqc_top", "1.8", preset, 2e-9, 40e-9, "run.dat", "title")
    assert "Vfb_rst fb_rst 0 0.0" in text.splitlines()
    ports = loopdeck.TOP_PORTS.split()
    assert ports[ports.index("hold") + 1] == "fb_rst"


def test_top_and_divider_ports_carry_the_reset():
    spice = os.path.join(os.path.dirname(__file__), "..", "spice")
    with open(os.path.join(spice, "nqc_top.spice")) as handle:
        joined = handle.read().replace("\n+", " ")
    header = next(line for line in joined.splitlines() if line.startswith(".subckt nqc_top"))
    assert header.split()[2:] == loopdeck.TOP_PORTS.replace("vdd 0", "vdd vss", 1).split()
    lines = joined.splitlines()
    retimer = next(line for line in lines if line.startswith("Xretimer"))
    assert retimer.split() == ["Xretimer", "vdd", "vss", "en", "ref", "hold", "fb_rst", "hold_retimed",
                               "fb_rst_retimed", "nqc_release_retimer"]
    instance = next(line for line in lines if line.startswith("Xfeedback"))
    assert instance.split() == ["Xfeedback", "vdd", "vss", "fb_rst_retimed", "ck_i", "fb", "nqc_feedback_divider"]
    pump = next(line for line in lines if line.startswith("Xpump"))
    assert pump.split()[5] == "hold_retimed"
    with open(os.path.join(spice, "nqc_release_retimer.spice")) as handle:
        assert ".subckt nqc_release_retimer vdd vss en ref hold_in fb_rst_in hold fb_rst" in handle.read()
    with open(os.path.join(spice, "nqc_feedback_divider.spice")) as handle:
        assert ".subckt nqc_feedback_divider vdd vss rst in out" in handle.read()


# the acquire bench's release phases

def acquire_bench():
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "acquire.py")
    spec = importlib.util.spec_from_file_location("acquire_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sawtooth(shifts, jump, start=-100e-12):
    """The count's first edge against ref: earlier by each ps that ref moves
    later, one ck_i period later again past the jump."""
    period = 500e-12
    return [{"shift": shift, "count_error": start - shift + period * (math.floor((shift - jump) / period) + 1)}
            for shift in shifts]


def test_refine_splits_the_bracket_below_the_latest_edge():
    bench = acquire_bench()
    shifts = [0, 125e-12, 250e-12, 375e-12]
    results = sawtooth(shifts, 300e-12)
    assert max(results, key=lambda result: result["count_error"])["shift"] == 375e-12
    assert bench.refine_points(results, 3) == pytest.approx([281.25e-12, 312.5e-12, 343.75e-12])
    assert bench.refine_points(results[::-1], 3) == pytest.approx([281.25e-12, 312.5e-12, 343.75e-12])


def test_refine_wraps_below_the_first_phase():
    bench = acquire_bench()
    results = sawtooth([0, 125e-12, 250e-12, 375e-12], -50e-12)
    assert bench.refine_points(results, 3) == pytest.approx([-93.75e-12, -62.5e-12, -31.25e-12])


def test_refine_again_inside_the_new_bracket():
    bench = acquire_bench()
    results = sawtooth([0, 125e-12, 250e-12, 375e-12], 300e-12)
    results += sawtooth(bench.refine_points(results, 3), 300e-12)
    assert bench.refine_points(results, 3) == pytest.approx([289.0625e-12, 296.875e-12, 304.6875e-12])


def test_refine_without_results_fails():
    with pytest.raises(edges.MeasurementError):
        acquire_bench().refine_points([], 3)


def test_edge_before():
    bench = acquire_bench()
    assert bench.edge_before([1e-9, 9e-9, 17e-9], 10e-9, "ref") == 9e-9
    with pytest.raises(edges.MeasurementError):
        bench.edge_before([11e-9], 10e-9, "ref")


def test_registers_need_the_kit_cells(monkeypatch, tmp_path):
    bench = acquire_bench()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(edges.MeasurementError):
        bench.registers(1.8, 3e-9)


def test_acquire_deck_releases_through_the_registers(monkeypatch, tmp_path):
    bench = acquire_bench()
    cells = tmp_path.joinpath(*bench.REGISTER_CELLS)
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    preset = loopdeck.Preset(band=7, vctrl=0.855, initial=bench.start_state(1.71), hold=1, fb_rst=1, wide=0)
    text = loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.71", preset, 2e-9, 44e-9, "x.dat", "t",
                         driven=("hold", "fb_rst"), circuit=bench.registers(1.71, 3e-9))
    lines = text.splitlines()
    assert f"Xhold_register clk data set_b 0 0 vdd vdd hold {bench.REGISTER}" in lines
    assert f"Xfb_rst_register clk data set_b 0 0 vdd vdd fb_rst {bench.REGISTER}" in lines
    assert not any(line.startswith(("Vhold ", "Vfb_rst ")) for line in lines)
    assert "Vwide wide 0 0.0" in lines
    # the ref prescaler and the retimer start pinned, the retimer with hold and fb_rst set
    pinned = {line.split()[1]: line for line in lines if line.startswith("Sstart")}
    assert "xtop.xprescaler_ref.q2" in pinned and "xtop.xretimer.hs2" in pinned
    with pytest.raises(edges.MeasurementError):
        loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.71", preset, 2e-9, 44e-9, "x.dat", "t",
                      driven=("hold",))
    with pytest.raises(edges.MeasurementError):
        loopdeck.deck("h.spice", ["c.spice"], "nqc_top", "1.71", preset, 2e-9, 44e-9, "x.dat", "t",
                      drives={"hold": "0 0"}, driven=("hold",), circuit=["X"])
