import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import nqc_loop  # noqa: E402

CASES = os.path.join(HERE, "cases")


def textbook(fc=2e6, spread=4.5, ref_period=0.0, kvco=80e6, r_filter=10e3, divide=32):
    """Type-II third-order loop with its zero at fc/spread and its pole at
    spread x fc. At fc, |Z| = spread / (wc (C1 + C2)), so unity gain needs
    Icp = N wc^2 (C1 + C2) / (spread Kvco)."""
    omega = 2 * math.pi * fc
    c1 = spread / (omega * r_filter)
    c2 = c1 / (r_filter * c1 * spread * omega - 1)
    icp = divide * omega ** 2 * (c1 + c2) / (spread * kvco)
    return nqc_loop.Loop(icp=icp, r_filter=r_filter, c1=c1, c2=c2, kvco=kvco,
                         divide=divide, ref_period=ref_period)


# known answers

def test_textbook_loop_bandwidth_and_margin():
    loop = textbook()
    assert loop.zero / (2 * math.pi) == pytest.approx(2e6 / 4.5, rel=1e-9)
    assert loop.pole / (2 * math.pi) == pytest.approx(2e6 * 4.5, rel=1e-9)
    assert loop.unity_gain_frequency() == pytest.approx(2e6, rel=1e-6)
    margin = math.degrees(math.atan(4.5) - math.atan(1 / 4.5))
    assert margin == pytest.approx(64.94, abs=0.01)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=1e-6)


def test_sampling_delay_costs_half_a_period_of_phase():
    loop = textbook(ref_period=8e-9)
    assert loop.unity_gain_frequency() == pytest.approx(2e6, rel=1e-6)
    delay = math.degrees(2 * math.pi * 2e6 * 4e-9)
    assert delay == pytest.approx(2.88, abs=0.01)
    assert loop.phase_margin_deg() == pytest.approx(64.94 - delay, abs=0.01)


def test_factor_of_two_in_the_gain_moves_the_bandwidth():
    base = textbook()
    doubled = nqc_loop.Loop(icp=2 * base.icp, r_filter=base.r_filter, c1=base.c1, c2=base.c2,
                            kvco=base.kvco, divide=base.divide, ref_period=0.0)
    halved = nqc_loop.Loop(icp=base.icp, r_filter=base.r_filter, c1=base.c1, c2=base.c2,
                           kvco=base.kvco, divide=2 * base.divide, ref_period=0.0)
    assert doubled.unity_gain_frequency() > 1.5 * 2e6
    assert halved.unity_gain_frequency() < 2e6 / 1.5
    # away from the zero and pole the gain is Icp R Kvco / (N w)
    assert abs(doubled.open_loop(2e6)) == pytest.approx(2.0, rel=1e-9)
    assert abs(halved.open_loop(2e6)) == pytest.approx(0.5, rel=1e-9)
    assert doubled.phase_margin_deg() < base.phase_margin_deg()


def test_design_point_of_the_plan():
    loop = nqc_loop.Loop(icp=400e-6, r_filter=13.2e3, c1=27.6e-12, c2=1.38e-12, kvco=80e6)
    assert loop.unity_gain_frequency() / 1e6 == pytest.approx(2.00, abs=0.01)
    assert loop.phase_margin_deg() == pytest.approx(62.5, abs=0.1)
    poles = sorted(abs(loop.closed_loop_poles()) / (2 * math.pi) / 1e6)
    assert poles == pytest.approx([0.611, 2.00, 6.56], abs=0.01)


def test_closed_loop_response():
    loop = textbook()
    assert abs(loop.closed_loop(1.0)) == pytest.approx(32.0, rel=1e-9)
    assert abs(loop.closed_loop(200e6)) < 0.01 * 32
    bandwidth = loop.closed_loop_bandwidth()
    assert 1.2 * 2e6 < bandwidth < 2.0 * 2e6
    assert abs(loop.closed_loop(bandwidth)) / 32 == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_phase_step_against_direct_integration():
    loop = nqc_loop.Loop(icp=400e-6, r_filter=13.2e3, c1=27.6e-12, c2=1.38e-12, kvco=80e6)
    step = 0.1e-9
    # state: feedback phase (rad at the reference), C2 and C1 voltages
    def slope(state):
        phase, v2, v1 = state
        current = loop.icp * (1.0 - phase) / (2 * math.pi)
        return np.array([2 * math.pi * loop.kvco * v2 / loop.divide,
                         (current - (v2 - v1) / loop.r_filter) / loop.c2,
                         (v2 - v1) / (loop.r_filter * loop.c1)])
    state = np.zeros(3)
    times, errors = [], []
    for index in range(4001):
        times.append(index * step)
        errors.append(1.0 - state[0])
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert loop.phase_step(times) == pytest.approx(errors, abs=1e-6)
    assert loop.phase_step([0.0])[0] == pytest.approx(1.0)
    # undershoot of a well-damped loop, near -15% of the step
    assert min(errors) == pytest.approx(-0.149, abs=0.002)


# bad input

@pytest.mark.parametrize("name, value", [
    ("icp", -400e-6), ("r_filter", 0.0), ("c1", float("nan")), ("c2", None),
    ("kvco", "fast"), ("divide", -32), ("ref_period", -8e-9), ("kvco", float("inf")),
])
def test_bad_value_fails(name, value):
    values = dict(icp=400e-6, r_filter=13.2e3, c1=27.6e-12, c2=1.38e-12, kvco=80e6)
    values[name] = value
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.Loop(**values)


def test_missing_value_fails():
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.Loop.from_mapping(dict(icp=400e-6, r_filter=13.2e3, c1=27.6e-12, kvco=80e6))
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.Loop.from_mapping(dict(icp_up=400e-6, r_filter=13.2e3, c1=27.6e-12, c2=1.38e-12,
                                        kvco=80e6))


def test_mean_of_up_and_down_currents():
    loop = nqc_loop.Loop.from_mapping(dict(icp_up=420e-6, icp_dn=380e-6, r_filter=13.2e3,
                                           c1=27.6e-12, c2=1.38e-12, kvco=80e6, vdd=1.8))
    assert loop.icp == pytest.approx(400e-6)


def test_plusargs_file():
    values = nqc_loop.read_plusargs(os.path.join(CASES, "loop_plusargs.txt"))
    loop = nqc_loop.Loop.from_mapping(values)
    assert loop.icp == pytest.approx(400e-6)
    assert loop.unity_gain_frequency() / 1e6 == pytest.approx(2.00, abs=0.01)
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.read_plusargs(os.path.join(CASES, "loop_plusargs_garbled.txt"))
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.read_plusargs(os.path.join(CASES, "loop_plusargs_absent.txt"))
    with pytest.raises(nqc_loop.LoopError):
        nqc_loop.Loop.from_mapping(nqc_loop.read_plusargs(os.path.join(CASES, "loop_plusargs_no_c2.txt")))


def test_command_line():
    script = os.path.join(ROOT, "model", "nqc_loop.py")
    good = subprocess.run([sys.executable, script, "--plusargs", os.path.join(CASES, "loop_plusargs.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    figures = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert float(figures["bandwidth_mhz"]) == pytest.approx(2.00, abs=0.01)
    assert float(figures["phase_margin_deg"]) == pytest.approx(62.5, abs=0.1)
    bad = subprocess.run([sys.executable, script, "--plusargs", os.path.join(CASES, "loop_plusargs_no_c2.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert "bandwidth_mhz" not in bad.stdout
