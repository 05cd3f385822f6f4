import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import nqc_noise  # noqa: E402
from nqc_noise import Budget, NoiseError, Sensitivity, Spectrum  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


class FirstOrderLoop:
    """G = fc / (j f), no filter, for the shaping tests."""

    divide = 32.0
    ref_period = 8e-9

    def __init__(self, corner):
        self.corner = corner

    def open_loop(self, frequency):
        return self.corner / (1j * np.asarray(frequency, dtype=float))


# integration

def test_white_floor_integrates_to_analytic_jitter():
    frequency = np.linspace(10e3, 62.5e6, 1001)
    level = 1e-13
    expected = math.sqrt(level * (62.5e6 - 10e3)) / (2 * math.pi * 2e9)
    found = nqc_noise.jitter_seconds(frequency, np.full_like(frequency, level))
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(2.5165e-13, rel=1e-3)


def test_doubling_a_density_raises_its_jitter_by_root_two():
    frequency = nqc_noise.offsets()
    density = 1e-12 / (frequency / 1e6) ** 2
    single = nqc_noise.jitter_seconds(frequency, density)
    double = nqc_noise.jitter_seconds(frequency, 2 * density)
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_doubling_the_pump_density_moves_only_its_part():
    frequency = nqc_noise.offsets()
    budget = Budget(FirstOrderLoopWithFilter(), 50e6)
    density = np.full_like(frequency, 1e-22)
    single = nqc_noise.jitter_seconds(frequency, budget.pump(frequency, density, 0.025))
    double = nqc_noise.jitter_seconds(frequency, budget.pump(frequency, 2 * density, 0.025))
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)
    reference = nqc_noise.jitter_seconds(frequency, budget.reference(frequency))
    assert reference == pytest.approx(nqc_noise.jitter_seconds(frequency, budget.reference(frequency)))


class FirstOrderLoopWithFilter(FirstOrderLoop):
    kvco = 80e6

    def __init__(self):
        super().__init__(2e6)

    def impedance(self, s):
        return np.full_like(s, 10e3)


def test_negative_or_mismatched_density_fails():
    frequency = np.array([1e4, 1e5, 1e6])
    with pytest.raises(NoiseError):
        nqc_noise.jitter_seconds(frequency, np.array([1e-12, -1e-12, 1e-12]))
    with pytest.raises(NoiseError):
        nqc_noise.jitter_seconds(frequency, np.array([1e-12, 1e-12]))


# loop shaping

def test_first_order_loop_shapes_vco_by_one_over_one_plus_g():
    corner = 2e6
    budget = Budget(FirstOrderLoop(corner), 1e15)
    frequency = np.array([corner, corner / 100, corner * 100])
    free = np.full(3, 1e-10)
    shaped = budget.vco(frequency, free)
    # halved to the 2 GHz output, then |1 / (1 + G)|^2
    assert shaped[0] == pytest.approx(1e-10 * 0.25 * 0.5, rel=1e-6)
    assert shaped[1] == pytest.approx(1e-10 * 0.25 * 1e-4, rel=1e-3)
    assert shaped[2] == pytest.approx(1e-10 * 0.25, rel=1e-3)


def test_divider_tracks_inside_and_adds_its_own_noise_outside_its_range():
    budget = Budget(FirstOrderLoop(1.0), 50e6)
    frequency = np.array([50e6, 50e3])
    own = budget.divider(frequency, np.full(2, 1.0))
    assert own[0] == pytest.approx(0.5, rel=1e-9)
    assert own[1] == pytest.approx(1e-6, rel=1e-3)
    assert abs(budget.divider_tracking(50e6)) ** 2 == pytest.approx(0.5)


def test_reference_floor_is_multiplied_by_sixteen_at_the_output_in_band():
    budget = Budget(FirstOrderLoop(1e9), 1e15)
    density = budget.reference(np.array([10e3]))
    assert nqc_noise.dbc_per_hz(density)[0] == pytest.approx(-150 + 20 * math.log10(16), abs=0.01)


def test_edge_jitter_integrates_to_its_share_of_the_band():
    sigma = 100e-15
    frequency = np.linspace(0.0, 1e9, 11)
    density = Budget.edge(frequency, sigma, 2e9)
    assert nqc_noise.jitter_seconds(frequency, density) == pytest.approx(sigma, rel=1e-9)


def test_feedback_edge_jitter_through_a_first_order_loop():
    sigma = 1e-12
    corner = 1e6
    budget = Budget(FirstOrderLoop(corner), 1e15)
    frequency = np.logspace(0, 12, 120001)
    density = budget.feedback_edge(frequency, sigma)
    expected = sigma * math.sqrt(math.pi * corner / 125e6)
    assert nqc_noise.jitter_seconds(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_feedback_edge_in_band_is_the_same_edge_at_the_output():
    sigma = 1e-12
    budget = Budget(FirstOrderLoop(1e9), 1e15)
    density = budget.feedback_edge(np.array([10e3]), sigma)
    assert density[0] == pytest.approx(Budget.edge(np.array([10e3]), sigma, 125e6)[0], rel=1e-6)


# spectra

def test_good_raw_splits_flicker_from_the_rest():
    spectrum = Spectrum.from_raw(case("noise_good.raw"))
    assert spectrum.flicker[0] == pytest.approx(9e-24, rel=1e-9)
    assert spectrum.white[0] == pytest.approx(4e-24, rel=1e-9)
    assert spectrum.flicker[2] == pytest.approx(9e-30, rel=1e-9)
    assert float(spectrum.at(1e6, "white")) == pytest.approx(4e-24, rel=1e-6)


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_truncated.raw", "noise_integrated.raw",
                                  "noise_missing.raw", "empty_wave.dat"])
def test_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(NoiseError):
        Spectrum.from_raw(case(name))


def test_frequency_outside_the_sweep_fails():
    spectrum = Spectrum.from_raw(case("noise_good.raw"))
    with pytest.raises(NoiseError):
        spectrum.at(10e9)


def test_edge_sigma_is_noise_over_slew():
    spectrum = Spectrum([1.0, 2.0], [1e-6, 1e-6], [0.0, 0.0])
    assert nqc_noise.edge_sigma(spectrum, 1e9) == pytest.approx(1e-12)
    with pytest.raises(NoiseError):
        nqc_noise.edge_sigma(spectrum, 0.0)


# impulse sensitivity

def crossings_with_delays(period, times, delays, count=400):
    crossings = []
    shift = 0.0
    pending = list(zip(times, delays))
    for index in range(count):
        moment = index * period + shift
        while pending and pending[0][0] + nqc_noise.KICK_RISE < moment:
            shift += pending.pop(0)[1]
            moment = index * period + shift
        crossings.append(moment)
    return crossings


def test_phase_steps_read_a_lag_as_a_negative_step():
    period = 250e-12
    times = [10e-9 + index * 1.5e-9 for index in range(3)]
    delays = [1e-12, -2e-12, 0.5e-12]
    steps, phases = nqc_noise.phase_steps(crossings_with_delays(period, times, delays), times, period)
    expected = [-2 * math.pi * delay / period for delay in delays]
    assert steps == pytest.approx(expected, rel=1e-6)
    assert all(0 <= phase < 1 for phase in phases)


def test_phase_steps_without_crossings_fail():
    with pytest.raises(NoiseError):
        nqc_noise.phase_steps([1e-9, 2e-9], [10e-9], 250e-12)


def test_sensitivity_terms_of_a_shifted_sine():
    phases = np.arange(20) / 20
    sensitivity = Sensitivity(phases, np.sin(2 * math.pi * phases) + 0.2)
    assert sensitivity.dc == pytest.approx(0.2, abs=2e-3)
    assert sensitivity.rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=2e-2)


def test_linearity_error_of_an_exact_double_kick_is_zero():
    phases = np.arange(20) / 20
    values = np.cos(2 * math.pi * phases) * 1e10
    sensitivity = Sensitivity(phases, values)
    step = 2 * nqc_noise.KICK_CHARGE * values[3]
    assert nqc_noise.linearity_error(sensitivity, step, phases[3]) == pytest.approx(0.0, abs=1e-12)
    assert nqc_noise.linearity_error(sensitivity, 0.5 * step, phases[3]) > 0.1


def test_vco_noise_with_a_flat_sensitivity_and_independent_nodes():
    h = 1e10
    phases = np.arange(10) / 10
    sensitivity = Sensitivity(phases, np.full(10, h))
    frequency = np.array([1e3, 1e6, 1e10])
    white_p, white_n = 1e-22, 3e-22
    node_p = [Spectrum(frequency, np.full(3, white_p), np.zeros(3))]
    node_n = [Spectrum(frequency, np.full(3, white_n), np.zeros(3))]
    node_d = [Spectrum(frequency, np.full(3, white_p + white_n), np.zeros(3))]
    found = nqc_noise.vco_phase_noise(np.array([1e6]), sensitivity, node_p, node_n, node_d, 4e9)
    assert found[0] == pytest.approx(h ** 2 * (white_p + white_n) / (2 * math.pi * 1e6) ** 2, rel=1e-6)


def test_vco_noise_with_a_sine_sensitivity_takes_the_carrier_density():
    h = 1e10
    phases = np.arange(40) / 40
    sensitivity = Sensitivity(phases, h * np.sin(2 * math.pi * phases))
    frequency = np.array([1e3, 1e6, 4e9, 1e10])
    # flicker at the offset must not count without a dc term
    node_p = [Spectrum(frequency, np.array([1e-15, 1e-18, 1e-22, 1e-22]), np.array([1e-15, 1e-18, 0, 0]))]
    node_n = [Spectrum(frequency, np.full(4, 1e-30), np.zeros(4))]
    node_d = [Spectrum(frequency, node_p[0].total + 1e-30, np.zeros(4))]
    points = 10
    theta = np.arange(points) / points
    node_p = node_p * points
    node_n = node_n * points
    node_d = node_d * points
    found = nqc_noise.vco_phase_noise(np.array([1e6]), sensitivity, node_p, node_n, node_d, 4e9)
    weight = np.mean((h * np.interp(theta, phases, np.sin(2 * math.pi * phases), period=1.0)) ** 2)
    assert found[0] == pytest.approx(weight * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-3)
    assert weight == pytest.approx(0.5 * h ** 2, rel=2e-2)


def test_bias_points_differ_between_nodes_fail():
    sensitivity = Sensitivity(np.arange(10) / 10, np.ones(10))
    spectrum = Spectrum([1.0, 1e10], [1.0, 1.0], [0.0, 0.0])
    with pytest.raises(NoiseError):
        nqc_noise.vco_phase_noise(np.array([1e6]), sensitivity, [spectrum], [], [spectrum], 4e9)


def test_table_round_trip_and_garbled_table(tmp_path):
    frequency = np.array([1e4, 1e6])
    parts = {"vco": np.array([2e-10, 2e-12]), "buffer": np.array([2e-16, 2e-16])}
    path = tmp_path / "phase_noise.csv"
    nqc_noise.write_table(str(path), frequency, parts)
    table = nqc_noise.read_table(str(path))
    assert table["vco_dbc_hz"][0] == pytest.approx(-100.0, abs=1e-3)
    assert table["total_dbc_hz"][1] == pytest.approx(10 * math.log10(1e-12 + 1e-16), abs=1e-3)
    path.write_text(path.read_text().replace("-100.000", "x"))
    with pytest.raises(NoiseError):
        nqc_noise.read_table(str(path))
    with pytest.raises(NoiseError):
        nqc_noise.read_table(str(tmp_path / "none.csv"))
