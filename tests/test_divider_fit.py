import math
import os
import re
import sys

import numpy
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from nqc import divider_fit, edges  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


# cubic fit

def test_cubic_fit_known_coefficients():
    x = numpy.linspace(-0.4, 0.4, 41)
    y = 0.8e-3 + 5.5e-3 * x + 6.1e-3 * x ** 2 - 8.9e-3 * x ** 3
    a0, a1, a2, a3 = divider_fit.fit_cubic(x, y)
    assert a0 == pytest.approx(0.8e-3, rel=1e-9)
    assert a1 == pytest.approx(5.5e-3, rel=1e-9)
    assert a2 == pytest.approx(6.1e-3, rel=1e-9)
    assert a3 == pytest.approx(-8.9e-3, rel=1e-9)


def test_cubic_fit_sign_of_a2():
    x = numpy.linspace(-0.3, 0.3, 31)
    _, _, a2, _ = divider_fit.fit_cubic(x, 1e-3 - 4e-3 * x ** 2)
    assert a2 == pytest.approx(-4e-3, rel=1e-9)


def test_cubic_fit_too_few_points_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.fit_cubic([0.0, 0.1, 0.2], [1.0, 2.0, 3.0])


# equations 17 and 18

def test_equation_17_known_answer():
    # H_o a2 V_i / 2Q = 1000 * 6e-3 * 0.3 / 20
    detuning = divider_fit.predicted_detuning(1000, 10, 5e-3, 6e-3, -9e-3, 0.3)
    assert detuning == pytest.approx(0.09, rel=1e-12)


def test_equation_17_scales_with_amplitude_and_q():
    base = divider_fit.predicted_detuning(1000, 10, 5e-3, 6e-3, -9e-3, 0.1)
    assert divider_fit.predicted_detuning(1000, 10, 5e-3, 6e-3, -9e-3, 0.2) == pytest.approx(2 * base)
    assert divider_fit.predicted_detuning(1000, 20, 5e-3, 6e-3, -9e-3, 0.1) == pytest.approx(base / 2)
    assert divider_fit.predicted_detuning(1000, 10, 5e-3, -6e-3, -9e-3, 0.1) == pytest.approx(base)


def test_equation_18_negative_gives_no_range():
    # loop gain H_o a1 of 0.5 and a tiny a2 leave the term under the root negative at every phase
    assert divider_fit.predicted_detuning(1000, 10, 0.5e-3, 0.1e-3, -9e-3, 0.3) == 0.0


def test_equation_18_shrinks_the_range():
    h_o, q, a1, a2, a3, v_i = 1000, 10, 0.5e-3, 6e-3, -9e-3, 0.3
    scale = 4 / (3 * a3 * h_o)
    constant = scale * (1 - h_o * (a1 + 1.5 * a3 * v_i ** 2))
    slope = abs(scale * h_o * a2 * v_i)
    expected = (h_o * a2 * v_i / (2 * q)) * math.sqrt(1 - (constant / slope) ** 2)
    detuning = divider_fit.predicted_detuning(h_o, q, a1, a2, a3, v_i)
    assert detuning == pytest.approx(expected, rel=1e-12)
    assert 0 < detuning < 0.09


def test_equation_18_bad_inputs_fail():
    with pytest.raises(edges.MeasurementError):
        divider_fit.predicted_detuning(1000, 10, 5e-3, 6e-3, 0.0, 0.3)
    with pytest.raises(edges.MeasurementError):
        divider_fit.predicted_detuning(-1000, 10, 5e-3, 6e-3, -9e-3, 0.3)


# tank

def parallel_tank(resistance, f_0, q, frequencies):
    ratio = frequencies / f_0
    return resistance / numpy.abs(1 + 1j * q * (ratio - 1 / ratio))


def test_tank_peak_known_answer():
    frequencies = numpy.linspace(1.2e9, 2.8e9, 801)
    f_r, z_peak, q = divider_fit.tank_peak(frequencies, parallel_tank(2600, 2.01e9, 13, frequencies))
    assert f_r == pytest.approx(2.01e9, rel=1e-3)
    assert z_peak == pytest.approx(2600, rel=5e-3)
    assert q == pytest.approx(13, rel=1e-2)


def test_tank_peak_at_sweep_end_fails():
    frequency, impedance = divider_fit.read_tank(os.path.join(CASES, "divider_fit_tank_edge.dat"))
    with pytest.raises(edges.MeasurementError):
        divider_fit.tank_peak(frequency, impedance)


# gap

def test_gap_known_answer_both_sides():
    assert divider_fit.gap_pct(12e6, 10e6) == pytest.approx(20)
    assert divider_fit.gap_pct(8e6, 10e6) == pytest.approx(20)
    assert divider_fit.gap_pct(40e6, 10e6) == pytest.approx(300)


def test_gap_without_measured_range_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.gap_pct(10e6, 0.0)


@pytest.mark.parametrize("rows", [
    [(0.05, 12.0), (0.5, 31.0)],
    [(0.5, 31.0), (0.05, 12.0)],
])
def test_worst_gap_either_order(rows):
    assert divider_fit.worst_gap(rows) == (0.5, 31.0)


def test_worst_gap_empty_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.worst_gap([])


# search

def run_search(start, edge, runs=3, factor=1.5):
    search = divider_fit.Search(start, runs, factor)
    while not search.done():
        search.record(search.trial < edge)
    return search


def test_search_prediction_short():
    search = run_search(0.02, 0.027)
    assert [trial for trial, _ in search.history] == pytest.approx([0.02, 0.03, 0.025])
    estimate, low, high = search.end()
    assert (low, high) == pytest.approx((0.025, 0.03))
    assert estimate == pytest.approx(0.0275)


def test_search_prediction_long():
    search = run_search(0.02, 0.012)
    assert [trial for trial, _ in search.history] == pytest.approx([0.02, 0.02 / 1.5, 0.02 / 1.5 ** 2])
    _, low, high = search.end()
    assert low == pytest.approx(0.02 / 1.5 ** 2)
    assert high == pytest.approx(0.02 / 1.5)


def test_search_every_run_locked_is_open():
    search = run_search(0.01, 1.0)
    estimate, low, high = search.end()
    assert high is None
    assert estimate == low == pytest.approx(0.01 * 1.5 ** 2)


# files and logs

def test_sweep_known_file(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [(0.6 + 0.01 * k, 1e-3 * k) for k in range(20)])
    gate, current = divider_fit.read_sweep(path)
    assert len(gate) == 20
    assert current[-1] == pytest.approx(19e-3)


@pytest.mark.parametrize("name", ["divider_fit_sweep_garbled.dat", "divider_fit_sweep_short_row.dat",
                                  "divider_fit_missing.dat"])
def test_sweep_bad_file_fails(name):
    with pytest.raises(edges.MeasurementError):
        divider_fit.read_sweep(os.path.join(CASES, name))


def test_sweep_too_short_fails(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [(0.6 + 0.01 * k, 1e-3 * k) for k in range(5)])
    with pytest.raises(edges.MeasurementError):
        divider_fit.read_sweep(path)


def test_sweep_falling_abscissa_fails(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [(0.6 - 0.01 * k, 1e-3 * k) for k in range(20)])
    with pytest.raises(edges.MeasurementError):
        divider_fit.read_sweep(path)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_lock_log_known_answer():
    assert divider_fit.parse_lock(read_case("divider_fit_lock_good.log")) is True
    assert divider_fit.parse_lock("fit_lock = 0\n") is False


@pytest.mark.parametrize("name", ["divider_fit_lock_garbled.log", "divider_fit_lock_missing.log"])
def test_lock_log_bad_fails(name):
    with pytest.raises(edges.MeasurementError):
        divider_fit.parse_lock(read_case(name))


def test_lock_log_twice_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.parse_lock("fit_lock = 1\nfit_lock = 1\n")


def test_lock_log_other_value_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.parse_lock("fit_lock = 0.5\n")


def test_tank_log_missing_value_fails():
    with pytest.raises(edges.MeasurementError):
        divider_fit.parse_values(read_case("divider_fit_tank_missing.log"), ("bias_gate", "gate_coupling"))


def test_tank_log_known_values():
    values = divider_fit.parse_values(read_case("divider_fit_tank_missing.log"), ("bias_gate", "bias_tail"))
    assert values == {"bias_gate": pytest.approx(1.00197), "bias_tail": pytest.approx(0.166451)}


def test_pair_buffer_input_matches_the_cell():
    root = os.path.join(HERE, "..")

    def devices(text, name):
        body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)[1]
        return [line.strip() for line in body.splitlines() if line.strip() and not line.startswith("*")]

    with open(os.path.join(root, "spice", "nqc_output_buffer.spice")) as handle:
        cell = devices(handle.read(), "nqc_output_buffer")
    with open(os.path.join(root, "benches", "divider_fit_pair.cir")) as handle:
        stand_in = devices(handle.read(), "divider_buffer_input")
    chain = re.compile(r"^(XRf|XM[1-4][np]|Cwout) ")
    assert [line for line in cell if not chain.match(line)] == stand_in[:-2]
    assert [line.split()[0] for line in stand_in[-2:]] == ["Cgate", "Rgate"]
