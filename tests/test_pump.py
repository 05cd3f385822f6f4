import math
import os
import sys
import types

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import pump  # noqa: E402
from nqc import blocks, edges, spur  # noqa: E402

CASES = os.path.join(HERE, "cases")
PERIOD = 8e-9
F_REF = 125e6
RIPPLE = 7.99e9
SMOOTHING = 1 / RIPPLE


def sampled(function, stop, step=2.5e-12):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return spur.Record(time, [function(moment) for moment in time])


def vctrl(first=1e-3, second=0.0, phase=0.0, fast=14e-3, drift=0.0, settling=0.0):
    """vctrl near 0.9 V with components at 125 and 250 MHz, the 8 GHz ripple
    of the varactor wells, a drift in V/s and a settling of 17 ns."""
    def value(moment):
        return (0.9 + first * math.cos(2 * math.pi * F_REF * moment + phase)
                + second * math.sin(4 * math.pi * F_REF * moment)
                + fast * math.cos(2 * math.pi * RIPPLE * moment) + drift * moment
                + settling * math.exp(-moment / 17e-9))
    return value


def harmonics(function, count=4, start=6e-9, harmonics=8):
    record = sampled(function, start + (count + 1) * PERIOD)
    return spur.ripple_harmonics(record, start, count, PERIOD, SMOOTHING, harmonics, 512)


# ripple harmonics

def test_known_amplitudes_at_125_and_250_mhz():
    amplitudes, change = harmonics(vctrl(first=1e-3, second=0.5e-3))
    assert abs(amplitudes[0]) == pytest.approx(1e-3, rel=2e-3)
    assert abs(amplitudes[1]) == pytest.approx(0.5e-3, rel=2e-3)
    assert max(abs(value) for value in amplitudes[2:]) < 2e-6
    assert change < 1e-6


def test_second_harmonic_is_not_read_as_the_first():
    amplitudes, _ = harmonics(vctrl(first=0.0, second=1e-3))
    assert abs(amplitudes[0]) < 2e-6
    assert abs(amplitudes[1]) == pytest.approx(1e-3, rel=2e-3)


def test_fast_ripple_and_drift_are_taken_out():
    quiet, _ = harmonics(vctrl(first=1e-3, fast=0.0))
    loud, change = harmonics(vctrl(first=1e-3, fast=20e-3, drift=2e3, settling=2e-3))
    assert abs(loud[0]) == pytest.approx(abs(quiet[0]), rel=0.02)
    assert change < 0.05 * abs(loud[0])


def test_sign_of_the_ripple_moves_its_phase_only():
    upright, _ = harmonics(vctrl(first=1e-3, fast=0.0))
    inverted, _ = harmonics(vctrl(first=-1e-3, fast=0.0))
    assert abs(inverted[0]) == pytest.approx(abs(upright[0]), rel=1e-6)
    assert inverted[0] == pytest.approx(-upright[0], rel=1e-6)


def test_a_growing_ripple_does_not_repeat():
    def growing(moment):
        return 0.9 + 1e-3 * (1 + moment / 20e-9) * math.cos(2 * math.pi * F_REF * moment)

    amplitudes, change = harmonics(growing)
    assert change > 0.3e-3
    assert not spur.repeats(amplitudes, change, 0.05, 2e-6)


def test_a_steady_ripple_repeats():
    amplitudes, change = harmonics(vctrl())
    assert spur.repeats(amplitudes, change, 0.05, 2e-6)


def test_repeat_floor_accepts_a_tiny_ripple():
    assert spur.repeats([1e-7], 1e-6, 0.05, 2e-6)
    assert not spur.repeats([1e-3], 1e-4, 0.05, 2e-6)


def test_bad_repeat_settings_fail():
    with pytest.raises(edges.MeasurementError):
        spur.repeats([1e-3], 1e-6, 1.5, 2e-6)
    with pytest.raises(edges.MeasurementError):
        spur.repeats([], 1e-6, 0.05, 2e-6)


def test_short_record_fails():
    record = sampled(vctrl(), 20e-9)
    with pytest.raises(edges.MeasurementError):
        spur.ripple_harmonics(record, 6e-9, 4, PERIOD, SMOOTHING, 8, 512)


def test_too_few_points_for_the_harmonics_fail():
    record = sampled(vctrl(), 50e-9)
    with pytest.raises(edges.MeasurementError):
        spur.ripple_harmonics(record, 6e-9, 4, PERIOD, SMOOTHING, 16, 16)


def test_record_checks_its_samples():
    with pytest.raises(edges.MeasurementError):
        spur.Record([0.0], [0.9])
    with pytest.raises(edges.MeasurementError):
        spur.Record([0.0, 1e-12, 1e-12], [0.9, 0.9, 0.9])
    with pytest.raises(edges.MeasurementError):
        spur.Record([0.0, 1e-12], [0.9, float("nan")])


@pytest.mark.parametrize("name", ["pump_ripple_garbled.dat", "pump_ripple_truncated.dat"])
def test_garbled_ripple_files_fail(name):
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, name), ["ref", "fb", "vctrl", "ipump", "tank_p", "tank_n"])


def test_short_ripple_file_reads_but_fails_the_analysis():
    time, waves = edges.read_columns(os.path.join(CASES, "pump_ripple_short.dat"),
                                     ["ref", "fb", "vctrl", "ipump", "tank_p", "tank_n"])
    record = spur.Record(time, waves["vctrl"])
    with pytest.raises(edges.MeasurementError):
        spur.ripple_harmonics(record, time[0], 4, PERIOD, SMOOTHING, 16, 512)


# spur

def test_spur_known_answer():
    # 80 kHz of deviation at 125 MHz is an index of 6.4e-4, each sideband half of it
    assert spur.spur_dbc(80e6, 1e-3, 1, F_REF) == pytest.approx(20 * math.log10(0.32e-3), abs=1e-9)
    assert spur.spur_dbc(80e6, 1e-3, 1, F_REF) == pytest.approx(-69.897, abs=1e-3)


def test_spur_falls_6_db_a_harmonic_doubling():
    assert spur.spur_dbc(80e6, 1e-3, 2, F_REF) == pytest.approx(spur.spur_dbc(80e6, 1e-3, 1, F_REF) - 6.0206, abs=1e-3)


def test_spur_rises_6_db_with_twice_the_ripple():
    assert spur.spur_dbc(80e6, 2e-3, 1, F_REF) == pytest.approx(spur.spur_dbc(80e6, 1e-3, 1, F_REF) + 6.0206, abs=1e-3)


def test_no_ripple_or_gain_fails():
    with pytest.raises(edges.MeasurementError):
        spur.spur_dbc(80e6, 0.0, 1, F_REF)
    with pytest.raises(edges.MeasurementError):
        spur.spur_dbc(-80e6, 1e-3, 1, F_REF)
    with pytest.raises(edges.MeasurementError):
        spur.worst_spur(80e6, [0.0, 0.0], F_REF)


def test_worst_spur_in_both_orders():
    first_larger = spur.worst_spur(80e6, [1e-3, 0.4e-3], F_REF)
    second_larger = spur.worst_spur(80e6, [0.4e-3, 3e-3], F_REF)
    assert first_larger == (pytest.approx(spur.spur_dbc(80e6, 1e-3, 1, F_REF)), 1)
    assert second_larger == (pytest.approx(spur.spur_dbc(80e6, 3e-3, 2, F_REF)), 2)


def test_worst_spur_weighs_each_harmonic_by_its_number():
    # 1.5 mV at 250 MHz is a smaller spur than 1 mV at 125 MHz
    assert spur.worst_spur(80e6, [1e-3, 1.5e-3], F_REF)[1] == 1
    assert spur.worst_spur(80e6, [1e-3, 2.5e-3], F_REF)[1] == 2


def test_worst_spur_takes_magnitudes():
    assert spur.worst_spur(80e6, [-1e-3 + 0j, 0.4e-3j], F_REF)[1] == 1


# the 8 GHz ripple

def test_tone_amplitude_known_answer():
    record = sampled(vctrl(first=1e-3, fast=14e-3), 12e-9)
    assert spur.tone_amplitude(record, RIPPLE, 2e-9, 7e-9) == pytest.approx(14e-3, rel=3e-3)


def test_tone_at_twice_the_frequency_is_not_read():
    record = sampled(vctrl(first=0.0, fast=14e-3), 12e-9)
    assert spur.tone_amplitude(record, 2 * RIPPLE, 2e-9, 7e-9) < 0.2e-3


def test_quiet_tone_takes_the_largest_window():
    def bursts(moment):
        amplitude = 10e-3 if moment < 8e-9 else 20e-3
        return 0.9 + amplitude * math.cos(2 * math.pi * RIPPLE * moment)

    record = sampled(bursts, 18e-9)
    for reference in ([0.0, 8e-9], [8e-9, 0.0]):
        assert spur.quiet_tone(record, RIPPLE, reference, PERIOD, 1.5e-9, 1e-9) == pytest.approx(20e-3, rel=3e-3)


def test_tone_outside_the_record_fails():
    record = sampled(vctrl(), 5e-9)
    with pytest.raises(edges.MeasurementError):
        spur.tone_amplitude(record, RIPPLE, 2e-9, 7e-9)
    with pytest.raises(edges.MeasurementError):
        spur.tone_amplitude(record, RIPPLE, 2e-9, 2.05e-9)
    with pytest.raises(edges.MeasurementError):
        spur.quiet_tone(record, RIPPLE, [], PERIOD, 1.5e-9, 1e-9)


# charge a comparison

def pulse_current(charge, moment, width=200e-12):
    def value(time):
        return charge / width if moment <= time % PERIOD < moment + width else 0.0
    return value


def test_period_charge_known_answer_and_sign():
    up = sampled(pulse_current(5e-15, 4e-9), 3 * PERIOD)
    down = sampled(pulse_current(-5e-15, 4e-9), 3 * PERIOD)
    assert spur.period_charges(up, [1e-9, 9e-9], PERIOD) == [pytest.approx(5e-15, rel=0.01)] * 2
    assert spur.period_charges(down, [1e-9], PERIOD)[0] == pytest.approx(-5e-15, rel=0.01)


def test_period_charge_smoothing_takes_out_a_ripple_current():
    def value(moment):
        return pulse_current(5e-15, 4e-9)(moment) + 1e-3 * math.sin(2 * math.pi * RIPPLE * moment + 0.4)

    record = sampled(value, 3 * PERIOD)
    raw = spur.period_charges(record, [1e-9], PERIOD)[0]
    smoothed = spur.period_charges(record, [1e-9], PERIOD, SMOOTHING)[0]
    assert abs(raw - 5e-15) > 1e-17
    assert smoothed == pytest.approx(5e-15, rel=0.01)


def test_period_charge_outside_the_record_fails():
    record = sampled(pulse_current(5e-15, 4e-9), PERIOD)
    with pytest.raises(edges.MeasurementError):
        spur.period_charges(record, [1e-9], PERIOD)
    with pytest.raises(edges.MeasurementError):
        spur.period_charges(record, [0.0], PERIOD - 1e-12, SMOOTHING)


def test_zero_crossing_between_points_in_any_order():
    points = [(0.0, -1.2e-15), (20e-12, 6.9e-15), (2.5e-12, 0.03e-15)]
    for order in (points, list(reversed(points))):
        assert spur.zero_crossing(order) == pytest.approx(2.5e-12 - 0.03e-15 * 2.5e-12 / 1.23e-15, rel=1e-6)


def test_zero_crossing_extrapolates_from_the_smallest_charges():
    assert spur.zero_crossing([(0.0, 135e-15), (20e-12, 143e-15)]) == pytest.approx(-337.5e-12, rel=1e-6)


def test_zero_crossing_with_the_pump_sign_swapped_fails():
    with pytest.raises(edges.MeasurementError):
        spur.zero_crossing([(0.0, 1.2e-15), (20e-12, -6.9e-15)])
    with pytest.raises(edges.MeasurementError):
        spur.zero_crossing([(0.0, 1e-15)])


def test_interpolate_at_aligned_edges():
    points = [(-0.51e-12, -1.214e-15), (19.49e-12, 6.905e-15), (2.46e-12, 0.03e-15)]
    expected = -1.214e-15 + 1.244e-15 * 0.51 / 2.97
    assert spur.interpolate(points, 0.0) == pytest.approx(expected, rel=1e-6)
    assert spur.interpolate(list(reversed(points)), 0.0) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(edges.MeasurementError):
        spur.interpolate([(1e-12, 1e-15), (1e-12, 2e-15)], 0.0)


# the bench's edge placement

def test_edge_train_from_the_second_edge():
    found = [0.9727e-9, 8.998e-9, 16.998e-9, 24.998e-9]
    assert pump.edge_train(found) == pytest.approx(0.998e-9)


def test_edge_train_needs_a_steady_train():
    with pytest.raises(edges.MeasurementError):
        pump.edge_train([0.97e-9, 8.998e-9])
    with pytest.raises(edges.MeasurementError):
        pump.edge_train([0.97e-9, 8.998e-9, 17.01e-9])


def test_reference_leads_a_lagging_feedback_edge():
    assert pump.first_reference(1e-9, 20e-12) == pytest.approx(0.98e-9)
    assert pump.first_reference(1e-9, -700e-12) == pytest.approx(1.7e-9)
    assert pump.first_reference(0.3e-9, 200e-12) == pytest.approx(8.1e-9)


def test_repeat_change_finds_a_step_early_or_late():
    for step_at in (14e-9, 30e-9):
        def stepped(moment, step_at=step_at):
            amplitude = 1e-3 if moment < step_at else 1.2e-3
            return 0.9 + amplitude * math.cos(2 * math.pi * F_REF * moment)

        amplitudes, change = harmonics(stepped)
        assert 0.1e-3 < change < 0.3e-3
        assert not spur.repeats(amplitudes, change, 0.05, 20e-6)


# the bench's reading of an ngspice log

USAGE = types.SimpleNamespace(ru_utime=1.0, ru_stime=0.5)


def reaped(tmp_path, log_name):
    run = pump.Run(str(tmp_path), "ripple", "pump_ripple.sp", {}, "header.spice", "cells.spice", ["vctrl"], 1e-9)
    os.makedirs(run.folder)
    run.log_path = os.path.join(run.folder, "ngspice.log")
    with open(os.path.join(CASES, log_name)) as source, open(run.log_path, "w") as copy:
        copy.write(source.read())
    run.log = open(run.log_path, "a")
    run.reaped(0, USAGE)
    return run


def test_singular_matrix_in_source_stepping_passes(tmp_path):
    run = reaped(tmp_path, "ngspice_op_source_stepping.log")
    assert run.points == 120
    assert run.cpu_seconds == pytest.approx(1.5)


@pytest.mark.parametrize("name", ["ngspice_singular_transient.log", "ngspice_timestep.log",
                                  "blocks_ngspice_no_points.log", "pump_deck_error.log"])
def test_failed_runs_fail(tmp_path, name):
    with pytest.raises(edges.MeasurementError):
        reaped(tmp_path, name)


def test_every_pump_deck_takes_its_values():
    for deck, names in (
        ("pump_vco.sp", ["band", "vc", "stop"]),
        ("pump_edges.sp", ["stop"]),
        ("pump_charge.sp", ["vlock", "first", "stop"]),
        ("pump_ripple.sp", ["vlock", "band", "first", "release", "stop"]),
    ):
        with open(os.path.join(blocks.BENCHES, deck)) as handle:
            blocks.fill_deck(handle.read(), {name: 1 for name in names})
