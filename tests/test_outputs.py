import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from nqc import edges, quadrature  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = ["ck_i", "ck_ib", "ck_q", "ck_qb"]


# outputs_clocks.dat: 2 GHz, rising edges of ck_i, ck_q, ck_ib and ck_qb at 0, 91, 180
# and 271.5 degrees, duties 50, 51, 49.5 and 50%

@pytest.fixture(scope="module")
def clocks():
    return edges.read_columns(os.path.join(CASES, "outputs_clocks.dat"), COLUMNS)


def rising(time, waves):
    return {name: edges.rising_edges(time, waves[name], 0.9) for name in quadrature.OUTPUTS}


def test_duty_known(clocks):
    time, waves = clocks
    expected = {"ck_i": 50.0, "ck_q": 51.0, "ck_ib": 49.5, "ck_qb": 50.0}
    for name, want in expected.items():
        assert quadrature.duty(time, waves[name], 0.9, 0.5e-9, 3.9e-9) == pytest.approx(want, abs=0.02)


def test_spacings_known(clocks):
    time, waves = clocks
    found = quadrature.spacings(rising(time, waves), 0.2e-9, 3.9e-9)
    assert found == pytest.approx([91.0, 89.0, 91.5, 88.5], abs=0.02)
    assert quadrature.quadrature_error(found) == pytest.approx(1.5, abs=0.02)
    assert quadrature.largest_error(found) == pytest.approx(1.5, abs=0.02)
    assert quadrature.order(found) == 0


def test_spacings_swapped_order(clocks):
    time, waves = clocks
    found = rising(time, waves)
    swapped = dict(found, ck_q=found["ck_qb"], ck_qb=found["ck_q"])
    values = quadrature.spacings(swapped, 0.2e-9, 3.9e-9)
    assert values[0] == pytest.approx(271.5, abs=0.02)
    assert quadrature.order(values) == 1


def test_spacing_missing_output(clocks):
    time, waves = clocks
    found = rising(time, waves)
    del found["ck_qb"]
    with pytest.raises(edges.MeasurementError):
        quadrature.spacings(found, 0.2e-9, 3.9e-9)


def test_duty_flat_signal_fails():
    time = [k * 1e-12 for k in range(2000)]
    with pytest.raises(edges.MeasurementError):
        quadrature.duty(time, [1.8] * len(time), 0.9, 0, time[-1])


def test_garbled_wave_fails():
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, "outputs_clocks_garbled.dat"), COLUMNS)


def test_missing_wave_fails():
    with pytest.raises(edges.MeasurementError):
        edges.read_columns(os.path.join(CASES, "outputs_no_such_file.dat"), COLUMNS)


def test_mean_over_whole_periods(clocks):
    time, waves = clocks
    found = edges.rising_edges(time, waves["ck_q"], 0.9)
    mean = quadrature.mean_over_periods(time, waves["ck_q"], found, 0.3e-9, 3.9e-9)
    # 51% high, with symmetric edges about the crossings
    assert mean == pytest.approx(0.51 * 1.8, abs=2e-3)


# worst-case picks, unequal values in both orders

def test_largest_error_both_orders():
    assert quadrature.largest_error([91.0, 88.0]) == pytest.approx(2.0)
    assert quadrature.largest_error([88.0, 91.0]) == pytest.approx(2.0)
    assert quadrature.largest_error([90.5, 92.5, 89.0, 90.0]) == pytest.approx(2.5)
    assert quadrature.largest_error([90.0, 89.0, 92.5, 90.5]) == pytest.approx(2.5)


def test_quadrature_error_uses_both_pairs_in_either_order():
    assert quadrature.quadrature_error([91.0, 80.0, 88.0, 100.0]) == pytest.approx(2.0)
    assert quadrature.quadrature_error([88.0, 100.0, 91.0, 80.0]) == pytest.approx(2.0)


def test_quadrature_error_needs_four():
    with pytest.raises(edges.MeasurementError):
        quadrature.quadrature_error([90.0, 90.0])
    with pytest.raises(edges.MeasurementError):
        quadrature.largest_error([])
    with pytest.raises(edges.MeasurementError):
        quadrature.largest_error([90.0, float("nan")])


# null interpolation

def test_null_code_known():
    # 5 mV a code falling through zero at 37.6
    codes = [24, 32, 40]
    readings = [(37.6 - code) * 5e-3 for code in codes]
    assert quadrature.null_code(codes, readings) == pytest.approx(37.6)
    assert quadrature.null_code(list(reversed(codes)), list(reversed(readings))) == pytest.approx(37.6)
    # a comparator threshold of +10 mV moves the null two codes down
    assert quadrature.null_code(codes, readings, 10e-3) == pytest.approx(35.6)


def test_null_code_outside_the_codes():
    codes = [24, 32, 40]
    readings = [(44.0 - code) * 5e-3 for code in codes]
    assert quadrature.null_code(codes, readings) == pytest.approx(44.0)
    readings = [(20.0 - code) * 5e-3 for code in codes]
    assert quadrature.null_code(codes, readings) == pytest.approx(20.0)


def test_null_code_rising_reading_fails():
    with pytest.raises(edges.MeasurementError):
        quadrature.null_code([24, 32, 40], [-0.01, 0.0, 0.01])
    with pytest.raises(edges.MeasurementError):
        quadrature.null_code([24, 32], [0.01])
    with pytest.raises(edges.MeasurementError):
        quadrature.null_code([24, 32, 40], [0.01, float("nan"), -0.01])


def test_local_slope_picks_the_segment():
    codes, values = [24, 32, 40], [0.0, 8.0, 24.0]
    assert quadrature.local_slope(codes, values, 28) == pytest.approx(1.0)
    assert quadrature.local_slope(codes, values, 36) == pytest.approx(2.0)
    assert quadrature.local_slope(codes, values, 50) == pytest.approx(2.0)


# the logic's rounding, as doc/control.rst gives it

def trim(null_chop0, null_chop1):
    return quadrature.trim_with(lambda code: code < null_chop0, lambda code: code < null_chop1)


def test_trim_without_offset_ends_above_the_null():
    assert trim(37.6, 37.6) == (37, 37, 38)
    assert trim(20.1, 20.1) == (20, 20, 21)


def test_trim_with_offset_matches_the_logic_bench():
    # nulls of 39.x and 35.x in the two chop states, as in offset_12mv: 39 and 35, loaded 37
    assert trim(39.4, 35.8) == (39, 35, 37)
    assert trim(35.8, 39.4) == (35, 39, 37)


def test_trim_stays_where_the_chop_states_disagree():
    # loaded 30, lower with chop 0 and raise with chop 1
    assert trim(30.0, 30.2) == (29, 30, 30)
    assert trim(30.2, 30.0) == (30, 29, 30)


def test_trim_saturates():
    assert trim(80.0, 80.0) == (63, 63, 63)
    assert trim(-5.0, -5.0) == (0, 0, 0)


def test_sar_bitwise():
    assert quadrature.sar(lambda code: code < 0.5) == 0
    assert quadrature.sar(lambda code: code < 63.5) == 63
    assert quadrature.sar(lambda code: code < 17.0) == 16


def test_detuning_sign_and_size():
    assert quadrature.detuning_pct(2.04e9, 4.0e9) == pytest.approx(2.0)
    assert quadrature.detuning_pct(1.96e9, 4.0e9) == pytest.approx(-2.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.detuning_pct(0.0, 4.0e9)


def test_operating_currents_from_log():
    import outputs
    text = "vib_buf0#branch                    -1.9656e-05\nx\nvib_buf0#branch   -1.9657e-05\n"
    assert outputs.operating_currents(text) == pytest.approx([-1.9656e-05, -1.9657e-05])
    assert outputs.operating_currents("nothing here") == []


# settling fits

def test_exponential_fit_known():
    moments = [k * 0.5e-9 for k in range(1, 20)]
    values = [90.0 + 3.0 * pow(2.718281828459045, -moment / 2e-9) for moment in moments]
    final, amplitude, residual = quadrature.exponential_fit(moments, values, 0.0, 2e-9)
    assert final == pytest.approx(90.0, abs=1e-6)
    assert amplitude == pytest.approx(3.0, abs=1e-6)
    assert residual < 1e-12


def test_settled_together_shares_the_time_constant():
    import math
    moments = [k * 0.5e-9 for k in range(1, 16)]
    rising_record = [92.0 - 4.0 * math.exp(-moment / 1.5e-9) for moment in moments]
    falling_record = [88.0 + 1.0 * math.exp(-moment / 1.5e-9) for moment in moments]
    # a flat record with alternating noise of 0.1 must not pull the time constant
    noisy = [90.0 + (0.1 if k % 2 else -0.1) for k in range(len(moments))]
    finals, tau, remaining = quadrature.settled_together(
        [(moments, rising_record), (moments, falling_record), (moments, noisy)], 0.0)
    assert tau == pytest.approx(1.5e-9, rel=0.03)
    assert finals[0] == pytest.approx(92.0, abs=0.01)
    assert finals[1] == pytest.approx(88.0, abs=0.01)
    assert finals[2] == pytest.approx(90.0, abs=0.02)
    assert remaining[0] == pytest.approx(4.0 * math.exp(-7.5 / 1.5), rel=0.1)


def test_settled_together_rejects_short_or_bad_records():
    with pytest.raises(edges.MeasurementError):
        quadrature.settled_together([([0.0, 1e-9], [1.0, 2.0])], 0.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.settled_together([([0.0, 1e-9, 2e-9], [1.0, float("inf"), 2.0])], 0.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.settled_together([], 0.0)


def test_cycle_spacings_known(clocks):
    time, waves = clocks
    found = rising(time, waves)
    moments, values = quadrature.cycle_spacings(found["ck_ib"], found["ck_qb"], 0.2e-9, 3.9e-9)
    assert len(values) >= 6
    assert values == pytest.approx([91.5] * len(values), abs=0.05)
    moments, values = quadrature.cycle_spacings(found["ck_q"], found["ck_i"], 0.2e-9, 3.9e-9)
    assert values == pytest.approx([269.0] * len(values), abs=0.05)


def test_period_means_known(clocks):
    time, waves = clocks
    found = edges.rising_edges(time, waves["ck_i"], 0.9)
    moments, means = quadrature.period_means(time, waves["ck_ib"], found, 0.3e-9, 3.9e-9)
    assert means == pytest.approx([0.495 * 1.8] * len(means), abs=2e-3)
    with pytest.raises(edges.MeasurementError):
        quadrature.period_means(time, waves["ck_ib"], found, 0.3e-9, 0.6e-9)


# trim from the comparator's measured decisions

def test_reading_at_known():
    codes, readings = [24, 32, 40], [0.09, 0.03, -0.04]
    assert quadrature.reading_at(codes, readings, 28) == pytest.approx(0.06)
    assert quadrature.reading_at(codes, readings, 36) == pytest.approx(-0.005)
    assert quadrature.reading_at(codes, readings, 48) == pytest.approx(-0.11)
    assert quadrature.reading_at(codes, readings, 16) == pytest.approx(0.15)
    with pytest.raises(edges.MeasurementError):
        quadrature.reading_at([24, 24], [0.1, 0.0], 30)


def sound_comparator(offset):
    """Records of a comparator with an input offset, chop swapping its inputs."""
    records = []
    for level in (0.0, 2.5e-3, -2.5e-3, 5e-3, -5e-3, 10e-3, -10e-3, 20e-3, -20e-3):
        records.append((level, 0, int(level > offset)))
        records.append((level, 1, int(-level > offset)))
    return records


def test_comparator_decision_and_crossings():
    records = sound_comparator(3e-3)
    assert quadrature.comparator_crossings(records, 0) == [pytest.approx(3.75e-3)]
    assert quadrature.comparator_crossings(records, 1) == [pytest.approx(-3.75e-3)]
    assert quadrature.comparator_decision(records, 0, 6e-3) is True
    assert quadrature.comparator_decision(records, 0, 1e-3) is False
    assert quadrature.comparator_decision(records, 1, -1e-3) is True
    assert quadrature.comparator_decision(records, 1, -6e-3) is False
    with pytest.raises(edges.MeasurementError):
        quadrature.comparator_decision([], 0, 0.0)


def test_comparator_crossings_counts_a_misorder():
    records = [(-20e-3, 0, 0), (-10e-3, 0, 1), (0.0, 0, 0), (10e-3, 0, 0), (20e-3, 0, 1)]
    assert len(quadrature.comparator_crossings(records, 0)) == 3


def test_trim_with_measured_decisions_cancels_the_offset():
    # 9 mV a code, null at 33.4; a 3 mV offset alone would move each pass a third of a code
    codes, readings = [24, 32, 40], [(33.4 - code) * 9e-3 for code in (24, 32, 40)]
    records = sound_comparator(3e-3)

    def deciding(chop):
        return lambda code: quadrature.comparator_decision(
            records, chop, quadrature.reading_at(codes, readings, code))

    end0, end1, code = quadrature.trim_with(deciding(0), deciding(1))
    assert abs(code - 34) <= 1
    assert quadrature.trim_with(lambda code: code < 33.4, lambda code: code < 33.4) == (33, 33, 34)


def test_second_code_follows_the_reading():
    assert quadrature.second_code(32, 0.02) == 48
    assert quadrature.second_code(32, -0.02) == 16
    with pytest.raises(edges.MeasurementError):
        quadrature.second_code(32, float("nan"))


def test_third_code_at_the_estimated_null():
    # 9 mV a code, null at 44.3
    assert quadrature.third_code([32, 48], [(44.3 - 32) * 9e-3, (44.3 - 48) * 9e-3]) == 44
    assert quadrature.third_code([32, 16], [(20.6 - 32) * 9e-3, (20.6 - 16) * 9e-3]) == 21
    # a null beyond the range is held at its end
    assert quadrature.third_code([32, 48], [(70 - 32) * 9e-3, (70 - 48) * 9e-3]) == 63
    # too near a code already taken: the midpoint
    assert quadrature.third_code([32, 48], [(33 - 32) * 9e-3, (33 - 48) * 9e-3]) == 40
    with pytest.raises(edges.MeasurementError):
        quadrature.third_code([32, 48], [0.01, 0.02])
