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

def test_deck_without_its_run():
    import outputs
    with open(outputs.DECK) as handle:
        text = handle.read()
    cut = outputs.without_run(text)
    assert "Xdetector vdd 0 ib_det clk chop" in cut
    assert ".tran 1p {stop} 0 {max_step}" in cut
    assert "\nrun\n" not in cut and "wrdata" not in cut
    assert cut.count(".control") == 1 and cut.rstrip().endswith(".end")
    assert f"save {outputs.VECTORS}" in cut
    with pytest.raises(edges.MeasurementError):
        outputs.without_run(text.replace(".control", "* control"))
    with pytest.raises(edges.MeasurementError):
        outputs.without_run(text + "\n.control\nrun\n.endc\n")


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


def test_settled_together_takes_the_time_constant_from_the_timing_records():
    import math
    # two edge records of eleven cycles with 0.1 deg of cycle noise, settling with 1.5 ns
    moments = [k * 0.5e-9 for k in range(1, 12)]
    edge_a = [92.0 - 4.0 * math.exp(-m / 1.5e-9) + (0.1 if k % 2 else -0.1) for k, m in enumerate(moments)]
    edge_b = [88.0 + 2.0 * math.exp(-m / 1.5e-9) + (0.1 if k % 3 else -0.1) for k, m in enumerate(moments)]
    # a reading of three chop periods that settles with them towards 50, with 3 units of noise that
    # make it nearly straight, so that alone it fits a long time constant almost exactly
    reading_moments = [1.0e-9, 2.5e-9, 4.0e-9]
    reading = [50.0 - 40.0 * math.exp(-m / 1.5e-9) + noise for m, noise in zip(reading_moments, (0.0, -3.0, 3.0))]
    records = [(reading_moments, reading), (moments, edge_a), (moments, edge_b)]
    finals, tau, _ = quadrature.settled_together(records, 0.0, timing=[1, 2])
    assert tau == pytest.approx(1.5e-9, rel=0.1)
    assert finals[0] == pytest.approx(50.0, abs=2.0)
    assert finals[1] == pytest.approx(92.0, abs=0.1)
    assert finals[2] == pytest.approx(88.0, abs=0.1)
    # with every record setting it, the short reading takes the choice and lands far off
    finals_all, tau_all, _ = quadrature.settled_together(records, 0.0)
    assert tau_all > 3e-9
    assert abs(finals_all[0] - 50.0) > 10.0


def test_settled_together_rejects_timing_records_not_given():
    moments = [0.0, 1e-9, 2e-9, 3e-9]
    records = [(moments, [1.0, 2.0, 2.5, 2.7])]
    for timing in ([1], [], [0, 0], [-1]):
        with pytest.raises(edges.MeasurementError):
            quadrature.settled_together(records, 0.0, timing=timing)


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
    # too near a code already taken: past it on the null's side, so the three bracket the null
    assert quadrature.third_code([32, 48], [(33 - 32) * 9e-3, (33 - 48) * 9e-3]) == 35
    assert quadrature.third_code([32, 48], [(49.2 - 32) * 9e-3, (49.2 - 48) * 9e-3]) == 51
    assert quadrature.third_code([32, 48], [(46.6 - 32) * 9e-3, (46.6 - 48) * 9e-3]) == 45
    assert quadrature.third_code([32, 16], [(31.5 - 32) * 9e-3, (31.5 - 16) * 9e-3]) == 29
    assert quadrature.third_code([32, 62], [(61.5 - 32) * 9e-3, (61.5 - 62) * 9e-3]) == 59
    # no room past the nearer code: the midpoint
    assert quadrature.third_code([32, 62], [(62.8 - 32) * 9e-3, (62.8 - 62) * 9e-3]) == 47
    with pytest.raises(edges.MeasurementError):
        quadrature.third_code([32, 48], [0.01, 0.02])


# band steps where vctrl would rail

def test_rail_step_direction():
    assert quadrature.rail_step(1.44, 0.5, 1.3) == -1
    assert quadrature.rail_step(0.17, 0.5, 1.3) == 1
    assert quadrature.rail_step(0.9, 0.5, 1.3) == 0
    with pytest.raises(edges.MeasurementError):
        quadrature.rail_step(float("nan"), 0.5, 1.3)


def test_next_band_steps_towards_the_window():
    # ff sample 3 of the earlier run: 3.9692 GHz at band 9 needs 1.44 V, so a faster band
    assert quadrature.next_band(9, 1.44, 0.5, 1.3) == 8
    # ff sample 1: 4.0469 GHz needs 0.17 V, so a slower band
    assert quadrature.next_band(9, 0.17, 0.5, 1.3) == 10
    assert quadrature.next_band(9, 1.0, 0.5, 1.3) == 9


def test_next_band_clamped_fails():
    with pytest.raises(edges.MeasurementError):
        quadrature.next_band(0, 1.5, 0.5, 1.3)
    with pytest.raises(edges.MeasurementError):
        quadrature.next_band(15, 0.3, 0.5, 1.3)
    assert quadrature.next_band(0, 0.3, 0.5, 1.3) == 1
    assert quadrature.next_band(15, 1.5, 0.5, 1.3) == 14


# r1 push on the secant

def test_next_pull_on_the_secant():
    # duty rises 10 points a mA from 49.6%
    def duty(pull):
        return 49.6 + 10e3 * pull
    pulls = [0.0, 0.3e-3]
    duties = [duty(value) for value in pulls]
    assert quadrature.next_pull(pulls, duties, 51.0) == pytest.approx(0.14e-3)
    assert quadrature.next_pull(list(reversed(pulls)), list(reversed(duties)), 51.0) == pytest.approx(0.14e-3)
    # a duty that falls with the pull gives a negative step from 51.5%
    assert quadrature.next_pull([0.0, 0.1e-3], [51.5, 51.0], 51.0) == pytest.approx(0.1e-3)
    assert quadrature.next_pull([0.0, 0.1e-3], [50.0, 51.5], 51.0) == pytest.approx(0.1e-3 * 2 / 3)


# (corner, duty without a push, last push in A, its duty) of samples 1 to 3 in build/runs/o6_tt,
# o6_ss and o6_ff, each pushed twice with the single gain of 0.14 mA a point
PUSHES = [("tt", 49.948, 0.1318e-3, 51.012), ("tt", 49.509, 0.1890e-3, 51.007), ("tt", 49.534, 0.1825e-3, 51.013),
          ("ss", 49.632, 0.1038e-3, 51.011), ("ss", 49.170, 0.1389e-3, 51.020), ("ss", 49.081, 0.1436e-3, 51.034),
          ("ff", 49.775, 0.2760e-3, 50.988), ("ff", 49.344, 0.3779e-3, 50.990)]


def test_first_pull_lands_near_the_target_at_each_corner():
    import outputs
    for corner, start, pull, reached in PUSHES:
        gain = pull / (reached - start)
        first = quadrature.first_pull(start, 51.0, outputs.PULL_PER_POINT[corner])
        assert abs(start + first / gain - 51.0) < outputs.PULL_AIM
    assert quadrature.first_pull(49.5, 51.0, 0.125e-3) == pytest.approx(0.1875e-3)
    assert quadrature.first_pull(51.5, 51.0, 0.125e-3) == pytest.approx(-0.0625e-3)


def test_first_pull_needs_a_gain_and_a_duty():
    with pytest.raises(edges.MeasurementError):
        quadrature.first_pull(49.5, 51.0, 0.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.first_pull(float("nan"), 51.0, 0.125e-3)


def test_next_pull_needs_a_moving_duty():
    with pytest.raises(edges.MeasurementError):
        quadrature.next_pull([0.0, 0.1e-3], [50.0, 50.0], 51.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.next_pull([0.1e-3], [50.0], 51.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.next_pull([0.0, 0.1e-3], [50.0, float("nan")], 51.0)


# chop states and each pass's null

def rotated_comparator(offset):
    """Records of a comparator with an input offset whose inputs chop does not swap."""
    records = []
    for level in (0.0, 2.5e-3, -2.5e-3, 5e-3, -5e-3, 10e-3, -10e-3, 20e-3, -20e-3):
        records.append((level, 0, int(level > offset)))
        records.append((level, 1, int(level > offset)))
    return records


def test_comparator_sense_in_both_detectors():
    assert quadrature.comparator_sense(sound_comparator(3e-3), 0) == 1
    assert quadrature.comparator_sense(sound_comparator(3e-3), 1) == 1
    assert quadrature.comparator_sense(rotated_comparator(3e-3), 0) == 1
    assert quadrature.comparator_sense(rotated_comparator(3e-3), 1) == -1
    stuck = [(level, chop, 1) for level in (-0.01, 0.0, 0.01) for chop in (0, 1)]
    with pytest.raises(edges.MeasurementError):
        quadrature.comparator_sense(stuck, 0)
    with pytest.raises(edges.MeasurementError):
        quadrature.comparator_sense([], 1)


def test_pass_nulls_of_the_rotated_detector():
    # 9 mV a code, true null 33.4, a 4 mV offset after the rotation and a 3 mV comparator offset:
    # chop 0 reads (null - code) slope + 4 mV and chop 1 the negative plus the same 4 mV
    codes = [24, 32, 40]
    chop0 = [(33.4 - code) * 9e-3 + 4e-3 for code in codes]
    chop1 = [-(33.4 - code) * 9e-3 + 4e-3 for code in codes]
    records = rotated_comparator(3e-3)
    thresholds = [min(quadrature.comparator_crossings(records, chop), key=abs) for chop in (0, 1)]
    senses = [quadrature.comparator_sense(records, chop) for chop in (0, 1)]
    null0 = quadrature.pass_null(codes, chop0, thresholds[0], senses[0])
    null1 = quadrature.pass_null(codes, chop1, thresholds[1], senses[1])
    assert null0 == pytest.approx(33.4 + (4e-3 - 3.75e-3) / 9e-3)
    assert null1 == pytest.approx(33.4 - (4e-3 - 3.75e-3) / 9e-3)
    assert 0.5 * (null0 + null1) == pytest.approx(33.4)
    # a larger offset moves the two passes apart by twice its own share and the mean stays
    chop0 = [value + 27e-3 for value in chop0]
    chop1 = [value + 27e-3 for value in chop1]
    null0 = quadrature.pass_null(codes, chop0, thresholds[0], senses[0])
    null1 = quadrature.pass_null(codes, chop1, thresholds[1], senses[1])
    assert null0 - null1 == pytest.approx(2 * (31e-3 - 3.75e-3) / 9e-3)
    assert 0.5 * (null0 + null1) == pytest.approx(33.4)


def test_pass_null_wrong_sense_fails():
    codes = [24, 32, 40]
    chop1 = [-(33.4 - code) * 9e-3 for code in codes]
    with pytest.raises(edges.MeasurementError):
        quadrature.pass_null(codes, chop1, 0.0, 1)
    with pytest.raises(edges.MeasurementError):
        quadrature.pass_null(codes, chop1, 0.0, 0)


def test_trim_with_rotated_readings_cancels_the_offset():
    # each pass alone ends about 3 codes off, the loaded mean within one code of the null
    codes = [24, 32, 40]
    chop0 = [(33.4 - code) * 9e-3 + 30e-3 for code in codes]
    chop1 = [-(33.4 - code) * 9e-3 + 30e-3 for code in codes]
    records = rotated_comparator(3e-3)
    readings = [chop0, chop1]

    def deciding(chop):
        return lambda code: quadrature.comparator_decision(
            records, chop, quadrature.reading_at(codes, readings[chop], code))

    end0, end1, code = quadrature.trim_with(deciding(0), deciding(1))
    assert end0 == 36 and end1 == 30
    assert abs(code - 33.4) <= 1


def test_edge_errors_signed():
    assert quadrature.edge_errors_deg([91.0, 89.0, 88.5, 91.5]) == pytest.approx((1.0, -1.5))
    assert quadrature.edge_errors_deg([88.5, 91.5, 91.0, 89.0]) == pytest.approx((-1.5, 1.0))
    with pytest.raises(edges.MeasurementError):
        quadrature.edge_errors_deg([90.0, 90.0])


def chopped_case(reading0, reading1, half=2e-9, stop=12e-9, step=5e-12):
    """A 2 GHz clock, a chop that toggles every `half` from `half` on, and a
    signal equal to reading0 or reading1 with its chop state and a spike of
    1 V in the 0.2 ns after each toggle."""
    time = [k * step for k in range(int(stop / step) + 1)]
    clock = [1.8 if (moment % 0.5e-9) < 0.25e-9 else 0.0 for moment in time]
    chop = [1.8 if moment >= half and int(moment / half) % 2 == 1 else 0.0 for moment in time]
    signal = []
    for moment, level in zip(time, chop):
        since = moment % half if moment >= half else 1.0
        spike = 1.0 if since < 0.2e-9 else 0.0
        signal.append((reading1 if level > 0.9 else reading0) + spike)
    return time, clock, chop, signal


def test_chopped_period_means_sorts_and_guards():
    time, clock, chop, signal = chopped_case(0.02, -0.03)
    clock_edges = edges.rising_edges(time, clock, 0.9)
    records = quadrature.chopped_period_means(time, signal, clock_edges, chop, 0.9, 0.2e-9, 11.9e-9, 0.4e-9)
    assert len(records[0][1]) == 9 and len(records[1][1]) == 9
    assert records[0][1] == pytest.approx([0.02] * len(records[0][1]), abs=1e-3)
    assert records[1][1] == pytest.approx([-0.03] * len(records[1][1]), abs=1e-3)
    assert all(int(moment / 2e-9) % 2 == 1 for moment in records[1][0])


def test_chopped_period_means_without_a_state_fails():
    time, clock, chop, signal = chopped_case(0.02, -0.03, half=20e-9)
    clock_edges = edges.rising_edges(time, clock, 0.9)
    with pytest.raises(edges.MeasurementError):
        quadrature.chopped_period_means(time, signal, clock_edges, chop, 0.9, 0.2e-9, 11.9e-9, 0.4e-9)


def square(high_times, period=0.5e-9, step=5e-12):
    """A clock of one period whose cycles stay high for the given times, with 20 ps ramps."""
    time, values = [], []
    ramp = 20e-12
    for cycle, high in enumerate(high_times):
        for k in range(int(round(period / step))):
            moment = cycle * period + k * step
            local = k * step
            if local < ramp:
                level = 1.8 * local / ramp
            elif local < high:
                level = 1.8
            elif local < high + ramp:
                level = 1.8 * (1 - (local - high) / ramp)
            else:
                level = 0.0
            time.append(moment)
            values.append(level)
    return time, values


def test_duty_leaves_out_the_kept_out_cycle():
    # 50% except the fourth cycle at 60%; its falling edge near 1.8 ns is kept out
    highs = [0.25e-9] * 3 + [0.3e-9] + [0.25e-9] * 4
    time, values = square(highs)
    whole = quadrature.duty(time, values, 0.9, 0.0, time[-1])
    kept = quadrature.duty(time, values, 0.9, 0.0, time[-1], [(1.75e-9, 1.85e-9)])
    assert whole > 50.5
    assert kept == pytest.approx(50.0, abs=0.05)
    # keeping out every cycle leaves nothing to measure
    with pytest.raises(edges.MeasurementError):
        quadrature.duty(time, values, 0.9, 0.0, time[-1], [(0.0, time[-1])])


def test_outside_drops_edges_in_the_intervals():
    assert quadrature.outside([1.0, 2.0, 3.0, 4.0], [(1.5, 2.5), (3.9, 4.1)]) == [1.0, 3.0]
    assert quadrature.outside([1.0, 2.0], []) == [1.0, 2.0]


def test_spacings_leave_out_kicked_edges(clocks):
    time, waves = clocks
    found = rising(time, waves)
    # one ck_q edge moved 10 ps late, as a kick would
    moved = sorted(found["ck_q"])
    index = len(moved) // 2
    moved[index] += 10e-12
    kicked = dict(found, ck_q=moved)
    interval = [(moved[index] - 20e-12, moved[index] + 20e-12)]
    assert quadrature.spacings(kicked, 0.2e-9, 3.9e-9)[0] > 91.2
    assert quadrature.spacings(kicked, 0.2e-9, 3.9e-9, interval) == pytest.approx([91.0, 89.0, 91.5, 88.5], abs=0.02)
    moments, values = quadrature.cycle_spacings(kicked["ck_i"], kicked["ck_q"], 0.2e-9, 3.9e-9, interval)
    assert values == pytest.approx([91.0] * len(values), abs=0.05)


def test_rebuilt_signals_keep_the_mean_null():
    # chop 0 and chop 1 drift apart by 12 mV between the windows; the mean crosses zero at 33.4
    codes = [16, 26, 32]
    means = [(33.4 - code) * 5e-3 for code in codes]
    drift = [20e-3, 8e-3, 2e-3]
    chop0 = [value + offset for value, offset in zip(means, drift)]
    chop1 = [value - offset for value, offset in zip(means, drift)]
    rebuilt = quadrature.rebuilt_signals([0.5 * (a + b) for a, b in zip(chop0, chop1)], 0.5 * (chop0[-1] - chop1[-1]))
    null0 = quadrature.null_code(codes, rebuilt[0])
    null1 = quadrature.null_code(codes, rebuilt[1])
    assert null0 == pytest.approx(33.4 + 2e-3 / 5e-3)
    assert null1 == pytest.approx(33.4 - 2e-3 / 5e-3)
    assert rebuilt[0][0] - rebuilt[1][0] == pytest.approx(4e-3)
    with pytest.raises(edges.MeasurementError):
        quadrature.rebuilt_signals([], 0.0)
    with pytest.raises(edges.MeasurementError):
        quadrature.rebuilt_signals([0.01, float("nan")], 0.0)


def test_differential_swing_known():
    import math
    time = [k * 5e-12 for k in range(400)]
    positive = [1.8 + 0.3 * math.sin(2 * math.pi * 2e9 * moment) for moment in time]
    negative = [1.8 - 0.3 * math.sin(2 * math.pi * 2e9 * moment) for moment in time]
    assert quadrature.differential_swing(time, positive, negative, 0.0, time[-1]) == pytest.approx(1.2, abs=1e-3)
    assert quadrature.differential_swing(time, negative, positive, 0.0, time[-1]) == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(edges.MeasurementError):
        quadrature.differential_swing(time, positive, negative, 5e-9, 6e-9)


def divider_waves(q_amplitude, q_clocks=True):
    """Tank and clock waves of both dividers at 2 GHz over 4 ns, divider Q at the given amplitude."""
    import math
    time = [k * 5e-12 for k in range(801)]
    waves = {}
    for name, amplitude in (("i", 0.6), ("q", q_amplitude)):
        waves[f"{name}_p"] = [1.8 + amplitude * math.sin(2 * math.pi * 2e9 * moment) for moment in time]
        waves[f"{name}_n"] = [1.8 - amplitude * math.sin(2 * math.pi * 2e9 * moment) for moment in time]
    running = [1.8 if (moment % 0.5e-9) < 0.25e-9 else 0.0 for moment in time]
    for output in ("ck_i", "ck_ib", "ck_q", "ck_qb"):
        waves[output] = running if q_clocks or output in ("ck_i", "ck_ib") else [0.0] * len(time)
    return time, waves


def test_quenched_divider_stops_the_run():
    import outputs
    time, waves = divider_waves(0.6)
    found = outputs.swings(time, waves, 0.9, 0.0, 4e-9)
    assert found["i"] == pytest.approx(2.4, abs=1e-3) and found["q"] == pytest.approx(2.4, abs=1e-3)
    time, waves = divider_waves(0.02)
    with pytest.raises(edges.MeasurementError, match="divider Q quenched"):
        outputs.swings(time, waves, 0.9, 0.0, 4e-9)
    # a swing above the limit whose buffers have stopped is a quench too
    time, waves = divider_waves(0.1, q_clocks=False)
    with pytest.raises(edges.MeasurementError, match="divider Q quenched"):
        outputs.swings(time, waves, 0.9, 0.0, 4e-9)
