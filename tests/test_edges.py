import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from nqc import edges  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def clock(period, delay, stop, rise=50e-12, step=10e-12, high=1.8):
    """Sampled trapezoidal clock, rising edges at delay + k * period."""
    time, values = [], []
    moment = 0.0
    while moment <= stop:
        phase = (moment - delay) % period
        if moment < delay:
            level = 0.0
        elif phase < rise:
            level = high * phase / rise
        elif phase < period / 2:
            level = high
        elif phase < period / 2 + rise:
            level = high * (1 - (phase - period / 2) / rise)
        else:
            level = 0.0
        time.append(moment)
        values.append(level)
        moment += step
    return time, values


def test_rising_edges_known_times():
    time, values = clock(8e-9, 1e-9, 40e-9)
    found = edges.rising_edges(time, values, 0.9)
    expected = [1e-9 + 25e-12 + k * 8e-9 for k in range(5)]
    assert len(found) == 5
    for got, want in zip(found, expected):
        assert got == pytest.approx(want, abs=0.2e-12)


def test_feedback_lagging_is_positive():
    reference = [k * 8e-9 for k in range(10)]
    feedback = [edge + 80e-12 for edge in reference]
    errors = edges.edge_errors(reference, feedback)
    assert all(error == pytest.approx(80e-12) for error in errors)


def test_swapped_edges_change_sign():
    reference = [k * 8e-9 for k in range(10)]
    feedback = [edge + 80e-12 for edge in reference]
    errors = edges.edge_errors(feedback, reference)
    assert all(error == pytest.approx(-80e-12) for error in errors)


def test_pairs_nearest_edge_across_a_period():
    reference = [k * 8e-9 for k in range(1, 6)]
    feedback = [edge - 3e-9 for edge in reference] + [50e-9]
    errors = edges.edge_errors(reference, feedback)
    assert errors == pytest.approx([-3e-9] * 5)


def test_settled_figures_in_both_orders():
    rising = [0, 0, 0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12]
    falling = list(reversed(rising))
    wander, offset = edges.settled_figures(rising, 8)
    assert wander == pytest.approx(7e-12)
    assert offset == pytest.approx(4.5e-12)
    wander, offset = edges.settled_figures(falling, 8)
    assert wander == pytest.approx(5e-12)
    assert offset == pytest.approx(1.875e-12)


def test_offset_is_magnitude_of_mean():
    wander, offset = edges.settled_figures([-10e-12] * 8, 8)
    assert wander == pytest.approx(0)
    assert offset == pytest.approx(10e-12)


def test_too_few_cycles_fail():
    with pytest.raises(edges.MeasurementError):
        edges.settled_figures([1e-12] * 7, 8)


def test_no_edges_fail():
    with pytest.raises(edges.MeasurementError):
        edges.edge_errors([1e-9], [])


def test_mean_between_known_answers():
    time = [0.0, 1.0, 2.0]
    assert edges.mean_between(time, [2.0, 2.0, 2.0], 0.0, 2.0) == pytest.approx(2.0)
    assert edges.mean_between(time, [0.0, 1.0, 2.0], 0.0, 1.0) == pytest.approx(0.5)
    assert edges.mean_between(time, [0.0, 1.0, 2.0], 0.5, 2.0) == pytest.approx(1.25)


def test_mean_outside_waveform_fails():
    with pytest.raises(edges.MeasurementError):
        edges.mean_between([0.0, 1.0], [1.0, 1.0], 0.0, 3.0)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.0 0.0 1.8\n 1e-12 0.5 1.8\n 2e-12 1.0 1.7\n")
    time, columns = edges.read_columns(str(path), ["ref", "fb"])
    assert time == [0.0, 1e-12, 2e-12]
    assert columns["fb"] == [1.8, 1.8, 1.7]


@pytest.mark.parametrize("name", ["garbled_wave.dat", "short_row_wave.dat", "empty_wave.dat", "nan_wave.dat"])
def test_garbled_logs_fail(name):
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, name), ["ref", "fb"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(str(tmp_path / "absent.dat"), ["ref", "fb"])
