import math
import os
import sys
import types

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from nqc import blocks, edges  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def case(name):
    return os.path.join(CASES, name)


def sampled(function, stop, step=5e-12):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [function(moment) for moment in time]


def square(period, delay, stop, high=1.8, step=5e-12):
    return sampled(lambda t: high if ((t - delay) % period) < period / 2 else 0.0, stop, step)


# decks

def test_fill_deck_sets_values():
    text = ".param band=8\n.param vc=0.9\nXvco a b nqc_vco\n"
    filled = blocks.fill_deck(text, {"band": 10, "vc": "1.0500"})
    assert ".param band=10\n" in filled
    assert ".param vc=1.0500\n" in filled


def test_fill_deck_missing_name_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.fill_deck(".param band=8\n", {"vctrl": 0.9})


def test_every_model_deck_takes_its_values():
    for deck, names in (
        ("model_vco.sp", ["band", "fine", "vc1", "vc2", "vc3", "first", "segment"]),
        ("model_vco_band.sp", ["band", "vc", "stop"]),
        ("model_divider.sp", ["coarse_i", "coarse_q", "fine_i_a", "fine_i_b", "fine_q_a", "fine_q_b",
                              "first", "segment"]),
        ("model_detector.sp", ["stop"]),
        ("model_pfd.sp", ["vlock", "cycles", "start", "period"]),
        ("model_tspc.sp", ["stop"]),
        ("model_retimer.sp", ["stop"]),
        ("model_pump.sp", ["vlock", "band"]),
    ):
        with open(os.path.join(blocks.BENCHES, deck)) as handle:
            blocks.fill_deck(handle.read(), {name: 1 for name in names})


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = blocks.Run(str(tmp_path), "pfd", "model_pfd.sp", {}, case("blocks_pump_good.log"),
                     case("blocks_pump_good.log"), ["up"], 1e-9)
    with pytest.raises(OSError):
        run.start()


USAGE = types.SimpleNamespace(ru_utime=1.0, ru_stime=0.5)


def reaped_run(tmp_path, log_name, stop=1e-9):
    run = blocks.Run(str(tmp_path), "pfd", "model_pfd.sp", {}, "header.spice", "cells.spice", ["up"], stop)
    os.makedirs(run.folder)
    run.log_path = os.path.join(run.folder, "ngspice.log")
    with open(case(log_name)) as source, open(run.log_path, "w") as copy:
        copy.write(source.read())
    run.log = open(run.log_path, "a")
    return run


def test_reaped_run_counts_points(tmp_path):
    run = reaped_run(tmp_path, "blocks_ngspice_good.log")
    run.reaped(0, USAGE)
    assert run.points == 3634
    assert run.cpu_seconds == pytest.approx(1.5)


def test_reaped_run_failures(tmp_path):
    for index, (name, status) in enumerate((("blocks_ngspice_timestep.log", 0), ("blocks_ngspice_no_points.log", 0),
                                            ("blocks_ngspice_good.log", 256))):
        run = reaped_run(tmp_path / str(index), name)
        with pytest.raises(edges.MeasurementError):
            run.reaped(status, USAGE)


def test_run_stopped_short_fails(tmp_path):
    run = blocks.Run(str(tmp_path), "pfd", "model_pfd.sp", {}, "header.spice", "cells.spice", ["up"], 1e-9)
    run.data_path = case("blocks_short_run.dat")
    with pytest.raises(edges.MeasurementError):
        run.waves()
    run.stop = 0.5e-9
    time, waves = run.waves()
    assert waves["up"][1] == pytest.approx(1.8)


# frequency and phase

def test_window_frequency_known_answer():
    time, values = sampled(lambda t: math.sin(2 * math.pi * 4e9 * t), 10e-9)
    found = edges.rising_edges(time, values, 0.0)
    assert blocks.window_frequency(found, 2e-9, 8e-9) == pytest.approx(4e9, rel=1e-5)


def test_window_frequency_catches_half_rate():
    time, values = sampled(lambda t: math.sin(2 * math.pi * 2e9 * t), 10e-9)
    found = edges.rising_edges(time, values, 0.0)
    assert blocks.window_frequency(found, 2e-9, 8e-9) == pytest.approx(2e9, rel=1e-5)


def test_window_frequency_needs_edges():
    with pytest.raises(edges.MeasurementError):
        blocks.window_frequency([1e-9, 2e-9], 0, 3e-9)


def test_edge_phase_known_delay():
    reference = [k * 250e-12 for k in range(40)]
    later = [k * 500e-12 + 60e-12 for k in range(20)]
    assert blocks.edge_phase(later, reference, 4e9, 1e-9, 9e-9) == pytest.approx(0.24, abs=1e-9)


def test_edge_phase_wraps_across_the_cycle():
    reference = [k * 250e-12 for k in range(40)]
    later = [k * 500e-12 + (249e-12 if k % 2 else 251e-12) for k in range(20)]
    assert blocks.wrap_half(blocks.edge_phase(later, reference, 4e9, 1e-9, 9e-9)) == pytest.approx(0.0, abs=1e-9)


def test_edge_phase_wandering_fails():
    reference = [k * 250e-12 for k in range(40)]
    later = [k * 500e-12 + (k % 4) * 62.5e-12 for k in range(20)]
    with pytest.raises(edges.MeasurementError):
        blocks.edge_phase(later, reference, 4e9, 0, 10e-9)


def test_edge_phase_no_edges_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.edge_phase([], [0.0], 4e9, 0, 1e-9)


# vco

def test_band_step_known_answer():
    assert blocks.band_step(4.03e9, 3.97e9, 7, 9) == pytest.approx(30e6)


def test_band_step_swapped_bands_fail():
    with pytest.raises(edges.MeasurementError):
        blocks.band_step(3.97e9, 4.03e9, 7, 9)
    with pytest.raises(edges.MeasurementError):
        blocks.band_step(4.03e9, 3.97e9, 9, 7)


def test_choose_band_follows_the_sign():
    # band 8 too fast: a higher code is a lower frequency
    assert blocks.choose_band(4.07e9, 30e6) == 10
    assert blocks.choose_band(3.93e9, 30e6) == 6
    assert blocks.choose_band(4.01e9, 30e6) == 8
    assert blocks.choose_band(5e9, 30e6) == 15
    assert blocks.choose_band(3e9, 30e6) == 0


def vco_points(kvco=80e6, curve=50e6, drift=0.0, centre=0.9, f_centre=3.99e9):
    levels = [centre, centre + 0.1, centre, centre - 0.1]
    moments = [14.5e-9, 21.5e-9, 28.5e-9, 35.5e-9]
    frequencies = [
        f_centre + kvco * (v - centre) + curve * (v - centre) ** 2 + drift * (t - moments[-1])
        for v, t in zip(levels, moments)
    ]
    return levels, frequencies, moments


def test_vco_lock_known_answer():
    gain, vctrl = blocks.vco_lock(*vco_points())
    # 4.0 GHz where 80e6 x + 50e6 x^2 = 10e6
    x = (-80e6 + math.sqrt(80e6 ** 2 + 4 * 50e6 * 10e6)) / (2 * 50e6)
    assert vctrl == pytest.approx(0.9 + x, abs=1e-6)
    assert gain == pytest.approx(80e6 + 2 * 50e6 * x, rel=1e-6)


def test_vco_curve_known_answer():
    value, slope = blocks.vco_curve(*vco_points(drift=-0.1e6 / 1e-9))
    assert value(0.9) == pytest.approx(3.99e9)
    assert value(1.0) == pytest.approx(3.99e9 + 8e6 + 0.5e6)
    assert slope(0.9) == pytest.approx(80e6, rel=1e-6)


def test_vco_lock_out_of_reach_fails():
    # 4.0 GHz lies 0.5 V above the runs
    with pytest.raises(edges.MeasurementError):
        blocks.vco_lock(*vco_points(f_centre=3.96e9, curve=0.0), reach=0.05)


def test_vco_lock_takes_the_drift_out():
    still = blocks.vco_lock(*vco_points())
    drifting = blocks.vco_lock(*vco_points(drift=-0.2e6 / 1e-9))
    assert drifting[0] == pytest.approx(still[0], rel=1e-6)
    assert drifting[1] == pytest.approx(still[1], abs=1e-6)


def test_vco_lock_catches_half_gain():
    gain, _ = blocks.vco_lock(*vco_points(kvco=40e6, curve=0.0, f_centre=3.996e9))
    assert gain == pytest.approx(40e6, rel=1e-6)


def test_vco_lock_negative_gain_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.vco_lock(*vco_points(kvco=-80e6, curve=0.0))


def test_vco_lock_needs_a_span():
    levels, frequencies, moments = vco_points()
    with pytest.raises(edges.MeasurementError):
        blocks.vco_lock([0.9, 0.91, 0.9, 0.89], frequencies, moments)
    with pytest.raises(edges.MeasurementError):
        blocks.vco_lock(levels[:3], frequencies[:3], moments[:3])


# divider

def test_divider_steps_known_answer():
    free, coarse, fine = blocks.divider_steps(2.0e9, 1.98e9, 2.0e9 + 32 * 0.4e6, 1.98e9 - 31 * 0.4e6, (8, 9, 0, 63))
    assert free == pytest.approx(2.0e9)
    assert coarse == pytest.approx(20e6)
    assert fine == pytest.approx(0.4e6)


def test_divider_steps_codes_around_the_centre():
    # 2.04 GHz at code 6 and 1.96 GHz at code 10: 20 MHz a code, 2.00 GHz at code 8
    free, coarse, fine = blocks.divider_steps(2.04e9, 1.96e9, 2.04e9 + 32 * 0.4e6, 1.96e9 - 31 * 0.4e6, (6, 10, 0, 63))
    assert free == pytest.approx(2.0e9)
    assert coarse == pytest.approx(20e6)
    assert fine == pytest.approx(0.4e6)
    # both codes above the centre: code 8 lies above both frequencies
    free, coarse, _ = blocks.divider_steps(1.96e9, 1.90e9, 1.96e9 + 12.8e6, 1.90e9 - 12.4e6, (10, 13, 0, 63))
    assert coarse == pytest.approx(20e6)
    assert free == pytest.approx(2.0e9)


def test_divider_steps_wrong_sign_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.divider_steps(1.98e9, 2.0e9, 1.98e9, 2.0e9, (8, 9, 0, 63))
    with pytest.raises(edges.MeasurementError):
        blocks.divider_steps(2.0e9, 1.98e9, 2.0e9 - 12e6, 1.98e9 + 12e6, (8, 9, 0, 63))


def adler(output, free, half_width):
    return math.asin((output - free) / half_width)


def test_lock_range_known_answer():
    free = 2.01e9
    outputs = [1.996e9, 2.0e9, 2.004e9]
    phases = [adler(f, free, 100e6) + 1.0 for f in outputs]
    assert blocks.lock_range(outputs, phases, free) == pytest.approx(100e6, rel=2e-3)


def test_lock_range_catches_half_width():
    free = 2.0e9
    outputs = [1.996e9, 2.0e9, 2.004e9]
    phases = [adler(f, free, 50e6) for f in outputs]
    assert blocks.lock_range(outputs, phases, free) == pytest.approx(50e6, rel=2e-3)


def test_lock_range_wrong_sign_fails():
    outputs = [1.996e9, 2.0e9, 2.004e9]
    phases = [-adler(f, 2.0e9, 100e6) for f in outputs]
    with pytest.raises(edges.MeasurementError):
        blocks.lock_range(outputs, phases, 2.0e9)


def test_iq_spacing_and_order():
    i_edges = [k * 500e-12 for k in range(20)]
    lagging = [edge + 125e-12 for edge in i_edges]
    leading = [edge - 125e-12 for edge in i_edges]
    assert blocks.iq_spacing(i_edges, lagging, 2e9, 1e-9, 9e-9) == pytest.approx(90, abs=1e-6)
    assert blocks.iq_spacing(i_edges, leading, 2e9, 1e-9, 9e-9) == pytest.approx(270, abs=1e-6)
    assert blocks.q_leads(90.2) == 0
    assert blocks.q_leads(269.5) == 1
    with pytest.raises(edges.MeasurementError):
        blocks.q_leads(180)


class FakeRun:
    def __init__(self, time, waves):
        self.time = time
        self.waves_by_name = waves

    def waves(self):
        return self.time, self.waves_by_name


def oscillator_run(q_shift=0.25, last_locked=True):
    """VCO at 4.000, 4.008, 4.000 and 3.992 GHz over the four segments, divider
    I lagging more as the VCO rises, divider Q a quarter cycle after I."""
    segments = [(0, 16e-9, 4.000e9), (16e-9, 23e-9, 4.008e9), (23e-9, 30e-9, 4.000e9), (30e-9, 37e-9, 3.992e9)]
    step = 2e-12
    time = [index * step for index in range(int(round(37e-9 / step)) + 1)]
    vco_phase, tank, i_out, q_out, vctrl = [], [], [], [], []
    phase = 0.0
    for moment in time:
        for start, stop, frequency in segments:
            if start <= moment <= stop:
                break
        vco_phase.append(phase)
        lag = 0.02 * (frequency - 4e9) / 8e6
        if not last_locked and moment > 30e-9:
            lag += (moment - 30e-9) * 2e6
        tank.append(math.sin(2 * math.pi * phase))
        i_out.append(math.sin(math.pi * phase - 2 * math.pi * lag))
        q_out.append(math.sin(math.pi * phase - 2 * math.pi * (lag + q_shift)))
        vctrl.append(0.9 + (frequency - 4e9) / 80e6)
        phase += frequency * step
    zero = [0.0] * len(time)
    waves = {"tank_p": tank, "tank_n": zero, "i_p": i_out, "i_n": zero, "q_p": q_out, "q_n": zero,
             "vctrl": vctrl}
    return FakeRun(time, waves)


def test_oscillator_points_known_answer():
    points = blocks.oscillator_points(oscillator_run())
    assert points["vco"] == pytest.approx([4.000e9, 4.008e9, 4.000e9, 3.992e9], rel=1e-6)
    assert points["vctrl"] == pytest.approx([0.9, 1.0, 0.9, 0.8], abs=1e-6)
    assert points["q_leads"] == 0
    assert points["spacing"] == pytest.approx(90, abs=0.01)
    # 0.02 output cycles per 8 MHz of VCO, from the second segment on, is 0.04 of the
    # injection's cycle
    assert points["locked_output"] == pytest.approx([2.004e9, 2.000e9, 1.996e9], rel=1e-6)
    steps = [b - a for a, b in zip(points["locked_phase"], points["locked_phase"][1:])]
    assert steps == pytest.approx([-2 * math.pi * 0.04] * 2, rel=1e-3)


def test_oscillator_points_q_leading():
    assert blocks.oscillator_points(oscillator_run(q_shift=-0.25))["q_leads"] == 1


def test_oscillator_points_unlocked_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.oscillator_points(oscillator_run(last_locked=False))


def test_oscillator_points_vco_alone_where_dividers_unlocked():
    points = blocks.oscillator_points(oscillator_run(last_locked=False), need_dividers=False)
    assert points["locked"] is False
    assert points["vco"] == pytest.approx([4.000e9, 4.008e9, 4.000e9, 3.992e9], rel=1e-6)
    assert points["vctrl"] == pytest.approx([0.9, 1.0, 0.9, 0.8], abs=1e-6)
    assert "spacing" not in points


def test_oscillator_points_locked_run_unchanged_without_divider_need():
    points = blocks.oscillator_points(oscillator_run(), need_dividers=False)
    assert points["locked"] is True
    assert points["spacing"] == pytest.approx(90, abs=0.01)


def test_oscillator_points_silent_divider():
    run = oscillator_run()
    run.waves_by_name["i_p"] = [0.0] * len(run.time)
    assert blocks.oscillator_points(run, need_dividers=False)["locked"] is False
    with pytest.raises(edges.MeasurementError):
        blocks.oscillator_points(run)


def test_settled_value_extrapolates():
    moments = [k * 0.5e-9 for k in range(1, 12)]
    values = [0.3 + 0.05 * math.exp(-t / 2e-9) for t in moments]
    assert blocks.settled_value(moments, values, 0.0) == pytest.approx(0.3, abs=1e-4)
    falling = [0.3 - 0.05 * math.exp(-t / 2e-9) for t in moments]
    assert blocks.settled_value(moments, falling, 0.0) == pytest.approx(0.3, abs=1e-4)


def test_settled_value_drift_fails():
    moments = [k * 0.5e-9 for k in range(1, 12)]
    with pytest.raises(edges.MeasurementError):
        blocks.settled_value(moments, [0.3 + 0.01 * t / 1e-9 for t in moments], 0.0)


def test_settled_value_needs_points():
    with pytest.raises(edges.MeasurementError):
        blocks.settled_value([1e-9, 2e-9], [0.1, 0.2], 0.0)


# filter

def test_fit_filter_known_answer():
    resistance, c1, c2, shunt = blocks.fit_filter(*blocks.read_admittance(case("blocks_admittance_good.dat")))
    assert resistance == pytest.approx(13.2e3, rel=1e-4)
    assert c1 == pytest.approx(27.4e-12, rel=1e-4)
    assert c2 == pytest.approx(1.40e-12, rel=1e-4)
    assert shunt == pytest.approx(0.0, abs=1e-10)


FREQUENCIES = [1e5, 3.16e5, 1e6, 3.16e6, 1e7]


def test_fit_filter_catches_half_resistor():
    admittances = [blocks.filter_admittance(f, 6.6e3, 27.4e-12, 1.4e-12) for f in FREQUENCIES]
    resistance, c1, c2, _ = blocks.fit_filter(FREQUENCIES, admittances)
    assert resistance == pytest.approx(6.6e3, rel=1e-4)
    assert c1 == pytest.approx(27.4e-12, rel=1e-4)


def test_fit_filter_separates_a_shunt_conductance():
    admittances = [blocks.filter_admittance(f, 15.2e3, 32.5e-12, 1.97e-12, 0.8e-6) for f in FREQUENCIES]
    resistance, c1, c2, shunt = blocks.fit_filter(FREQUENCIES, admittances)
    assert resistance == pytest.approx(15.2e3, rel=1e-4)
    assert c1 == pytest.approx(32.5e-12, rel=1e-4)
    assert c2 == pytest.approx(1.97e-12, rel=1e-4)
    assert shunt == pytest.approx(0.8e-6, rel=1e-3)


def test_fit_filter_rejects_another_network():
    admittances = [complex(1 / 13.2e3, 2 * math.pi * f * 28e-12) for f in FREQUENCIES]
    with pytest.raises(edges.MeasurementError):
        blocks.fit_filter(FREQUENCIES, admittances)


def test_fit_filter_needs_four_points():
    with pytest.raises(edges.MeasurementError):
        blocks.fit_filter([1e5, 1e6, 1e7], [1e-6 + 2e-5j, 6e-5 + 4e-5j, 7e-5 + 9e-5j])


def test_admittance_garbled_or_short_fails():
    for name in ("blocks_admittance_garbled.dat", "blocks_admittance_short_row.dat", "no_such_file.dat"):
        with pytest.raises(edges.MeasurementError):
            blocks.read_admittance(case(name))


# pump

def read(name):
    with open(case(name)) as handle:
        return handle.read()


def test_pump_currents_known_answer():
    up, down = blocks.pump_currents(read("blocks_pump_good.log"))
    assert up == pytest.approx(400.999e-6, rel=1e-6)
    assert down == pytest.approx(399.001e-6, rel=1e-6)


def test_pump_currents_missing_or_garbled_fails():
    for name in ("blocks_pump_missing.log", "blocks_pump_garbled.log"):
        with pytest.raises(edges.MeasurementError):
            blocks.pump_currents(read(name))


def test_pump_currents_swapped_sign_fails():
    text = "current idle 0\ncurrent up -0.0004\ncurrent down 0.0004\n"
    with pytest.raises(edges.MeasurementError):
        blocks.pump_currents(text)


# pfd

def pulses(up_rise, up_fall, down_rise, down_fall, stop=12e-9):
    def level(rise, fall):
        return lambda t: 1.8 if rise <= t < fall else 0.0
    time, up = sampled(level(up_rise, up_fall), stop, 1e-12)
    _, down = sampled(level(down_rise, down_fall), stop, 1e-12)
    return time, up, down


def test_reset_pulse_known_answer_both_orders():
    time, up, down = pulses(10e-9, 10.25e-9, 10.05e-9, 10.25e-9)
    assert blocks.reset_pulse(time, up, down, 0.9, 9e-9) == pytest.approx(200e-12, abs=2e-12)
    time, up, down = pulses(10.05e-9, 10.25e-9, 10e-9, 10.25e-9)
    assert blocks.reset_pulse(time, up, down, 0.9, 9e-9) == pytest.approx(200e-12, abs=2e-12)


def test_reset_pulse_unequal_falls_both_orders():
    time, up, down = pulses(10e-9, 10.30e-9, 10.05e-9, 10.25e-9)
    assert blocks.reset_pulse(time, up, down, 0.9, 9e-9) == pytest.approx(200e-12, abs=2e-12)
    time, up, down = pulses(10.05e-9, 10.25e-9, 10e-9, 10.30e-9)
    assert blocks.reset_pulse(time, up, down, 0.9, 9e-9) == pytest.approx(200e-12, abs=2e-12)


def test_reset_pulse_without_overlap_fails():
    time, up, down = pulses(10e-9, 10.1e-9, 10.2e-9, 10.3e-9)
    with pytest.raises(edges.MeasurementError):
        blocks.reset_pulse(time, up, down, 0.9, 9e-9)


def filter_charge(per_cycle, c1=28e-12, c2=1.8e-12, stop=34e-9):
    """C1 and C2 nodes that gain per_cycle of charge in each 8 ns comparison
    at 2 ns plus k periods, shared out after a jump on C2."""
    steps = lambda t: max(0, math.floor((t - 2.05e-9) / 8e-9) + 1)  # noqa: E731
    time, node = sampled(lambda t: 0.9 + steps(t) * per_cycle / (c1 + c2), stop)
    _, vctrl = sampled(lambda t: 0.9 + steps(t) * per_cycle / (c1 + c2) + 1e-5 * math.sin(7e8 * t), stop)
    return time, vctrl, node


MOMENTS = [2e-9 + cycle * 8e-9 - 0.1e-9 for cycle in range(1, 5)]


@pytest.mark.parametrize("per_cycle", [-5.6e-15, 2.0e-15])
def test_offset_charge_known_answer(per_cycle):
    time, vctrl, node = filter_charge(per_cycle)
    found = blocks.offset_charge(time, vctrl, node, 28e-12, 1.8e-12, MOMENTS)
    assert found == pytest.approx(per_cycle, abs=0.02e-15)


def test_offset_charge_catches_a_missing_c1():
    time, vctrl, node = filter_charge(-5.6e-15)
    assert abs(blocks.offset_charge(time, vctrl, node, 0.0, 1.8e-12, MOMENTS)) < 1e-15


def test_offset_charge_bad_moments_fail():
    time, vctrl, node = filter_charge(-5.6e-15)
    with pytest.raises(edges.MeasurementError):
        blocks.offset_charge(time, vctrl, node, 28e-12, 1.8e-12, MOMENTS[:1])
    with pytest.raises(edges.MeasurementError):
        blocks.offset_charge(time, vctrl, node, 28e-12, 1.8e-12, list(reversed(MOMENTS)))
    with pytest.raises(edges.MeasurementError):
        blocks.offset_charge(time, vctrl, node, 28e-12, 1.8e-12, MOMENTS + [40e-9])


# feedback divider

def ripple(stage_delay, output_delay, stop=20e-9):
    """Ideal ripple of toggles from a 2 GHz clock, each stage rising
    stage_delay after the rising edge of the one before it."""
    period = 500e-12
    clock_rises = [k * period for k in range(int(stop / period))]
    stages = []
    previous = clock_rises
    for _ in range(3):
        rises = [edge + stage_delay for edge in previous[::2]]
        stages.append(rises)
        previous = rises
    fb_rises = [edge + output_delay for edge in previous[::2]]
    step = 2e-12
    time = [index * step for index in range(int(stop / step))]

    def wave(rises, high):
        return [1.8 if any(0 <= t - edge < high for edge in rises) else 0.0 for t in time]

    clock = wave(clock_rises, period / 2)
    waves = [wave(rises, period * 2 ** index) for index, rises in enumerate(stages)]
    return time, clock, waves, wave(fb_rises, 8 * period)


def test_feedback_delay_known_answer():
    time, clock, stages, fb = ripple(60e-12, 100e-12)
    delay = blocks.feedback_delay(time, clock, stages[::-1], fb, 0.9)
    assert delay == pytest.approx(280e-12, abs=3e-12)


def test_feedback_delay_longer_than_a_clock_period():
    time, clock, stages, fb = ripple(150e-12, 200e-12)
    delay = blocks.feedback_delay(time, clock, stages[::-1], fb, 0.9)
    assert delay == pytest.approx(650e-12, abs=3e-12)


def test_feedback_delay_no_output_fails():
    time, clock, stages, _ = ripple(60e-12, 100e-12, stop=4e-9)
    with pytest.raises(edges.MeasurementError):
        blocks.feedback_delay(time, clock, stages[::-1], [0.0] * len(time), 0.9)


# retimer release

def release_waves(hold_fall, fb_rst_fall, stop=16e-9):
    """ref rising at 2 and 10 ns; hold and fb_rst high from the start and
    falling at the given moments, 20 ps edges."""
    def ramp(t, moment):
        return min(1.0, max(0.0, (t - moment) / 20e-12 + 0.5))

    def falling(moment):
        return lambda t: 1.8 * (1.0 - ramp(t, moment))

    time, ref = sampled(lambda t: 1.8 * (ramp(t, 2e-9) - ramp(t, 6e-9) + ramp(t, 10e-9) - ramp(t, 14e-9)), stop)

    _, hold = sampled(falling(hold_fall), stop)
    _, fb_rst = sampled(falling(fb_rst_fall), stop)
    return time, ref, {"hold": hold, "fb_rst": fb_rst}


def test_release_delay_is_the_later_output_in_both_orders():
    time, ref, outputs = release_waves(10.15e-9, 10.17e-9)
    assert blocks.release_delay(time, ref, outputs, 0.9) == pytest.approx(170e-12, abs=2e-12)
    time, ref, outputs = release_waves(10.17e-9, 10.15e-9)
    assert blocks.release_delay(time, ref, outputs, 0.9) == pytest.approx(170e-12, abs=2e-12)


def test_release_delay_counts_from_the_last_clock_edge():
    time, ref, outputs = release_waves(10.35e-9, 10.35e-9)
    assert blocks.release_delay(time, ref, outputs, 0.9) == pytest.approx(350e-12, abs=2e-12)


def test_release_delay_of_a_transparent_latch_fails():
    # the inputs fell at 7 ns and the outputs followed, 5 ns after the 2 ns edge
    time, ref, outputs = release_waves(7.1e-9, 7.1e-9)
    with pytest.raises(edges.MeasurementError, match="within 2 ns"):
        blocks.release_delay(time, ref, outputs, 0.9)


def test_release_delay_needs_one_fall_of_each_output():
    time, ref, outputs = release_waves(10.15e-9, 10.15e-9)
    outputs["fb_rst"] = [1.8] * len(time)
    with pytest.raises(edges.MeasurementError, match="fb_rst falls 0 times"):
        blocks.release_delay(time, ref, outputs, 0.9)
    with pytest.raises(edges.MeasurementError):
        blocks.release_delay(time, ref, {}, 0.9)


# window

def window_waves(levels):
    """Triangle vctrl with ideal hysteresis comparators; levels maps the
    eight threshold names to volts."""
    step = 1e-9
    time = [index * step for index in range(8001)]
    vctrl, low, high, wide = [], [], [], []
    state_low, state_high = 1, 0
    for moment in time:
        phase = (moment % 4e-6) / 2e-6
        value = 0.3 + 1.2 * (phase if phase <= 1 else 2 - phase)
        widened = moment >= 4e-6
        suffix = "_wide" if widened else ""
        if value < levels["vc_low_set" + suffix]:
            state_low = 1
        elif value > levels["vc_low_clear" + suffix]:
            state_low = 0
        if value > levels["vc_high_set" + suffix]:
            state_high = 1
        elif value < levels["vc_high_clear" + suffix]:
            state_high = 0
        vctrl.append(value)
        low.append(1.8 * state_low)
        high.append(1.8 * state_high)
        wide.append(1.8 if widened else 0.0)
    return time, vctrl, low, high, wide


LEVELS = {
    "vc_low_set": 0.50, "vc_low_clear": 0.54, "vc_high_set": 1.31, "vc_high_clear": 1.27,
    "vc_low_set_wide": 0.41, "vc_low_clear_wide": 0.44, "vc_high_set_wide": 1.40, "vc_high_clear_wide": 1.36,
}


def test_window_thresholds_known_answer():
    found = blocks.window_thresholds(*window_waves(LEVELS), 0.9)
    for name, value in LEVELS.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name


def test_window_missing_edge_fails():
    time, vctrl, low, high, wide = window_waves(LEVELS)
    with pytest.raises(edges.MeasurementError):
        blocks.window_thresholds(time, vctrl, low, [0.0] * len(time), wide, 0.9)


# detector

def test_averager_delay_one_pole():
    tau = 10e-9
    time = [index * 10e-12 for index in range(3001)]
    driven = [0.05] * len(time)
    averaged = [0.05 * (1 - math.exp(-t / tau)) for t in time]
    assert blocks.averager_delay(time, driven, averaged, 20e-9) == pytest.approx(tau, rel=0.02)


def test_averager_delay_two_poles_add():
    first, second = 4e-9, 12e-9
    time = [index * 10e-12 for index in range(4001)]
    driven = [-0.05] * len(time)

    def step(t):
        return 1 - (second * math.exp(-t / second) - first * math.exp(-t / first)) / (second - first)

    averaged = [-0.05 * step(t) for t in time]
    assert blocks.averager_delay(time, driven, averaged, 25e-9) == pytest.approx(first + second, rel=0.02)


def test_averager_delay_small_step_fails():
    time = [index * 10e-12 for index in range(3001)]
    with pytest.raises(edges.MeasurementError):
        blocks.averager_delay(time, [1e-3] * len(time), [0.0] * len(time), 20e-9)


def test_detector_gain_known_answer():
    gain, null = blocks.detector_gain(-0.050, 0.054, 88, 92)
    assert gain == pytest.approx(0.026)
    assert null == pytest.approx(-2e-3 / 0.026)


def test_detector_gain_swapped_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.detector_gain(0.054, -0.050, 88, 92)
    with pytest.raises(edges.MeasurementError):
        blocks.detector_gain(-0.050, 0.054, 92, 88)


# lock time and plusargs

def test_lock_time_known_answer():
    assert blocks.parse_lock_time(read("blocks_lock_time_good.log")) == pytest.approx(22.685)


def test_lock_time_bad_logs_fail():
    for name in ("blocks_lock_time_fatal.log", "blocks_lock_time_twice.log", "blocks_lock_time_garbled.log"):
        with pytest.raises(edges.MeasurementError):
            blocks.parse_lock_time(read(name))
    with pytest.raises(edges.MeasurementError):
        blocks.parse_lock_time("")


def test_plusargs_round_trip(tmp_path):
    values = {name: index + 0.5 for index, name in enumerate(blocks.PARAMETERS)}
    path = tmp_path / "params.txt"
    path.write_text(blocks.format_plusargs(values))
    assert blocks.read_plusargs(str(path)) == pytest.approx(values)


def test_plusargs_missing_or_nan_fails():
    values = {name: 1.0 for name in blocks.PARAMETERS}
    del values["kvco"]
    with pytest.raises(edges.MeasurementError):
        blocks.format_plusargs(values)
    values["kvco"] = float("nan")
    with pytest.raises(edges.MeasurementError):
        blocks.format_plusargs(values)


def test_plusargs_garbled_fails():
    with pytest.raises(edges.MeasurementError):
        blocks.read_plusargs(case("blocks_params_garbled.txt"))


# the logic bench's ranges

def fitted():
    """A corner's fit: band 8 at 4.0 GHz at 0.95 V with 60 MHz/V, so 3.997 GHz at 0.9 V."""
    return {
        "vdd": 1.8, "icp_up": 400e-6, "icp_dn": 404e-6, "r_filter": 13e3, "c1": 28e-12, "c2": 1.8e-12,
        "pfd_reset": 200e-12, "pump_offset_charge": -5e-15,
        "kvco": 60e6, "vco_v0": 0.95, "vco_f_band8": 4.0e9, "vco_band_step": 26e6,
        "vco_tune_low": -50e6, "vco_tune_high": 60e6,
        "div_f_free": 1.9785e9, "div_coarse_step": 20.8e6, "div_fine_step": 0.4e6, "div_lock_low": 50e6,
        "div_lock_high": 60e6,
        "fb_delay": 450e-12, "retime_delay": 170e-12,
        "vc_low_set": 0.5, "vc_low_clear": 0.535, "vc_high_set": 1.3, "vc_high_clear": 1.265,
        "vc_low_set_wide": 0.4, "vc_low_clear_wide": 0.435, "vc_high_set_wide": 1.4, "vc_high_clear_wide": 1.365,
        "det_gain": 25e-3, "det_tau": 20e-9,
    }


def test_coverage_known_answer():
    values = blocks.coverage(fitted())
    assert values["icp_r"] == pytest.approx(5.2, rel=1e-9)
    assert values["icp_mismatch"] == pytest.approx(0.01, rel=1e-9)
    assert values["vco_f_band8"] == pytest.approx(3.997e9, rel=1e-12)
    # the tuning ends keep their frequencies, so seen from 0.9 V they lie 3 MHz further up
    assert values["vco_tune_low"] == pytest.approx(-47e6, rel=1e-9)
    assert values["vco_tune_high"] == pytest.approx(63e6, rel=1e-9)
    assert values["div_tracking"] == pytest.approx(1.9785 / 1.9985 - 1, rel=1e-9)
    assert values["div_coarse_ratio"] == pytest.approx(1.6, rel=1e-9)
    assert values["det_tau"] == 20e-9


def test_the_ranges_cover_a_fit():
    assert blocks.ranges_outside(blocks.coverage(fitted()), blocks.read_ranges()) == []


@pytest.mark.parametrize("name, value", [("det_tau", 41e-9), ("det_tau", 4e-9), ("div_lock_low", 7e6),
                                         ("div_lock_low", 56e6), ("div_lock_high", 24e6),
                                         ("div_lock_high", 96e6)])
def test_a_fit_outside_a_range_is_named(name, value):
    values = blocks.coverage(fitted())
    values[name] = value
    outside = blocks.ranges_outside(values, blocks.read_ranges())
    assert len(outside) == 1 and outside[0].startswith(f"{name} = ")


def test_tracking_outside_each_way_is_named():
    ranges = blocks.read_ranges()
    for free, sign in ((1.9985e9 * 0.965, "-"), (1.9985e9 * 1.035, "")):
        parameters = fitted()
        parameters["div_f_free"] = free
        outside = blocks.ranges_outside(blocks.coverage(parameters), ranges)
        assert [line for line in outside if line.startswith(f"div_tracking = {sign}0.035")]


@pytest.mark.parametrize("first, second", [("kvco", "c2"), ("c2", "kvco")])
def test_every_range_outside_is_listed(first, second):
    values = blocks.coverage(fitted())
    ranges = blocks.read_ranges()
    values[first] = ranges[first][1] * 2
    values[second] = ranges[second][0] / 2
    outside = blocks.ranges_outside(values, ranges)
    assert len(outside) == 2
    assert {line.split(" = ")[0] for line in outside} == {"kvco", "c2"}


def test_a_missing_fit_fails():
    values = blocks.coverage(fitted())
    del values["fb_delay"]
    with pytest.raises(edges.MeasurementError, match="fb_delay"):
        blocks.ranges_outside(values, blocks.read_ranges())


def test_the_range_table_reads():
    ranges = blocks.read_ranges()
    assert set(ranges) == set(blocks.RANGE_NAMES)
    assert ranges["det_tau"] == (5e-9, 40e-9)


@pytest.mark.parametrize("name, message", [
    ("ranges_missing.txt", "no range for"),
    ("ranges_garbled.txt", "2 fields"),
    ("ranges_reversed.txt", "det_tau has no range"),
    ("no_such_ranges.txt", "cannot read"),
])
def test_a_bad_range_table_fails(name, message):
    with pytest.raises(edges.MeasurementError, match=message):
        blocks.read_ranges(case(name))


def test_tuning_ends_known_answer():
    # 3.95, 4.00 and 4.06 GHz at 0, 0.9 and 1.8 V; the line through 0.95 V at 60 MHz/V
    low, high = blocks.tuning_ends(3.95e9, 4.00e9, 4.06e9, 60e6, 0.95, 0.9)
    assert (low, high) == (pytest.approx(-53e6), pytest.approx(57e6))


def test_tuning_ends_need_a_rising_curve():
    with pytest.raises(edges.MeasurementError):
        blocks.tuning_ends(4.06e9, 4.00e9, 3.95e9, 60e6, 0.95, 0.9)


# the one Kvco of the loop benches

LOCK = {"lock_band": 7, "lock_vctrl": 0.95, "kvco": 75e6, "vco_f_band8": 4.02e9, "vco_band_step": 20e6,
        "div_f_free": 2.03e9, "div_coarse_step": 15e6}


def test_lock_figures_known_answer():
    assert blocks.lock_figures(LOCK) == (7, 0.95, 75e6)


@pytest.mark.parametrize("change", [{"lock_band": 16}, {"lock_vctrl": 1.5}, {"lock_vctrl": 0.3}, {"kvco": 0.0},
                                    {"kvco": -76e6}, {"kvco": float("nan")}, {"kvco": "garbled"}])
def test_lock_figures_bad_input_fails(change):
    with pytest.raises(edges.MeasurementError):
        blocks.lock_figures({**LOCK, **change})


def test_lock_figures_missing_input_fails():
    with pytest.raises(edges.MeasurementError, match="kvco"):
        blocks.lock_figures({key: value for key, value in LOCK.items() if key != "kvco"})


@pytest.mark.parametrize("band, vco, divider", [(7, 4.04e9, 2.045e9), (9, 4.00e9, 2.015e9), (8, 4.02e9, 2.03e9)])
def test_model_band_overrides_move_to_the_lock_band(band, vco, divider):
    overrides = blocks.model_band_overrides({**LOCK, "lock_band": band})
    assert overrides["kvco"] == 75e6 and overrides["vco_v0"] == 0.95
    assert overrides["vco_f_band8"] == pytest.approx(vco, abs=1)
    assert overrides["div_f_free"] == pytest.approx(divider, abs=1)


def test_locked_vco_values_centre_and_limits():
    values = blocks.locked_vco_values(7, 0.9)
    assert (values["vc1"], values["vc2"], values["vc3"]) == ("0.9000", "1.0000", "0.8000")
    assert values["band"] == 7
    assert blocks.locked_vco_values(7, 1.4)["vc1"] == "1.2000"
    assert blocks.locked_vco_values(7, 0.2)["vc1"] == "0.6000"


# the divider's sustained range from the staircase run

def test_sustained_range_known_answer():
    assert blocks.sustained_range(read_case("blocks_sustain_good.log")) == pytest.approx((0.025, 0.035), rel=1e-12)


def test_sustained_range_keeps_its_sides_in_either_order():
    text = read_case("blocks_sustain_good.log")
    lines = text.splitlines()
    low = next(line for line in lines if line.startswith("sustained_low_pct"))
    high = next(line for line in lines if line.startswith("sustained_high_pct"))
    swapped = "\n".join(high if line == low else low if line == high else line for line in lines) + "\n"
    assert blocks.sustained_range(swapped) == pytest.approx((0.025, 0.035), rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("blocks_sustain_missing.log", "0 lines of sustained_high_pct"),
    ("blocks_sustain_garbled.log", "sustained_low_pct"),
    ("blocks_sustain_zero.log", "no range on that side"),
    ("blocks_sustain_unheld.log", "did not hold"),
])
def test_a_bad_staircase_run_fails(name, message):
    with pytest.raises(edges.MeasurementError, match=message):
        blocks.sustained_range(read_case(name))


@pytest.mark.parametrize("name, problem", [
    ("blocks_stepped_good.log", None),
    ("blocks_stepped_failed.log", "singular matrix"),
    ("blocks_stepped_singular_after.log", "singular matrix"),
])
def test_a_stepped_run_forgives_only_a_completed_stepping(name, problem):
    run = blocks.SteppedRun(CASES, "stepped", "model_divider_sustain.sp", {}, "h", "n", [], 0)
    assert run.log_problem(read_case(name)) == problem


class Usage:
    ru_utime = 120.0
    ru_stime = 1.5


def reap_stepped(tmp_path, text):
    run = blocks.SteppedRun(str(tmp_path), "stepped", "model_divider_sustain.sp", {}, "h", "n", [], 0)
    run.log_path = str(tmp_path / "ngspice.log")
    with open(run.log_path, "w") as handle:
        handle.write(text)
    run.log = open(run.log_path, "a")
    run.reaped(0, Usage())
    return run


def test_a_stepped_run_records_its_points_and_simulated_time(tmp_path):
    run = reap_stepped(tmp_path, read_case("blocks_sustain_good.log"))
    assert run.points == 273901
    assert run.stop == pytest.approx(1368e-9, rel=1e-12)
    assert run.cpu_seconds == pytest.approx(121.5)


@pytest.mark.parametrize("dropped", ["Transient timepoints", "simulated_ns"])
def test_a_stepped_run_without_its_counts_fails(tmp_path, dropped):
    text = "".join(line for line in read_case("blocks_sustain_good.log").splitlines(True)
                   if not line.startswith(dropped))
    with pytest.raises(edges.MeasurementError, match="no time-point count"):
        reap_stepped(tmp_path, text)


def test_lock_time_miss_reads_the_benchs_own_report():
    text = read_case("blocks_lock_time_not_locked.log")
    assert blocks.lock_time_miss(text) == "not locked within 1500 cycles (cal_fail 1, no_fb 0, band 11)"
    with pytest.raises(edges.MeasurementError):
        blocks.parse_lock_time(text)


@pytest.mark.parametrize("name", ["blocks_lock_time_twice.log", "blocks_lock_time_good.log",
                                  "blocks_lock_time_garbled.log"])
def test_lock_time_miss_is_none_for_other_outcomes(name):
    assert blocks.lock_time_miss(read_case(name)) is None
