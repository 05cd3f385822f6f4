import glob
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
MODEL_SOURCES = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))


def simulate(tmp_path, top, bench, *plusargs):
    image = str(tmp_path / f"{top}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", top, os.path.join(CASES, bench)]
                              + MODEL_SOURCES, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    completed = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return completed.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


def errors(text):
    return [line for line in text.splitlines() if line.startswith("ERROR: ")]


# vco saturation

def test_vco_saturates_and_asserts_once(tmp_path):
    text = simulate(tmp_path, "nqc_vco_saturation_tb", "model_vco_saturation_tb.sv")
    found = errors(text)
    assert len(found) == 1 and "beyond the varactor's tuning range" in found[0]
    # vctrl reaches 0.9 + 10 MHz / 80 MHz/V = 1.025 V at 11.25 ns
    assert "Time: 11250000 " in text
    assert figure(text, "frequency_hz") == pytest.approx(4.010e9, abs=1e3)
    assert figure(text, "phase_rate_hz") == pytest.approx(4.010e9, abs=1e3)


def test_vco_inside_its_range_is_quiet(tmp_path):
    text = simulate(tmp_path, "nqc_vco_saturation_tb", "model_vco_saturation_tb.sv", "+tune_high=50e6")
    assert errors(text) == []


# pump at a rail

def test_pump_rail_asserts_with_the_loop_closed(tmp_path):
    text = simulate(tmp_path, "nqc_pump_rail_tb", "model_pump_rail_tb.sv", "+closed=1")
    found = errors(text)
    assert len(found) == 1 and "reached the rail at 1.8 V" in found[0]
    assert figure(text, "highest_v") == pytest.approx(1.8, abs=1e-4)


def test_pump_rail_quiet_with_the_loop_open(tmp_path):
    text = simulate(tmp_path, "nqc_pump_rail_tb", "model_pump_rail_tb.sv", "+closed=0")
    assert errors(text) == []
    assert figure(text, "vctrl_v") == pytest.approx(1.8, abs=1e-4)


# feedback divider reset

def test_feedback_divider_release(tmp_path):
    text = simulate(tmp_path, "nqc_feedback_reset_tb", "model_feedback_reset_tb.sv")
    rises = [float(value) for value in re.findall(r"^fb 1 at (\S+) ns$", text, re.MULTILINE)]
    # released at 10.1 ns: fb rises 80 ps later, then on the 15th ck_i edge (10.5 ns + 7 ns)
    # plus 450 ps, and one fb period of 8 ns after that
    assert rises[:3] == pytest.approx([10.18, 17.95, 25.95], abs=1e-4)
    assert errors(text) == []


# release retimer

def transitions(text, name):
    return [(int(level), float(moment))
            for level, moment in re.findall(rf"^{name} ([01]) at (\S+) ns$", text, re.MULTILINE)]


def test_retimer_state_from_en_and_its_delay(tmp_path):
    text = simulate(tmp_path, "nqc_retimer_tb", "model_retimer_tb.sv", "+retime_delay=0.35e-9", "+fb_dead=1")
    # set and clear while en is low through two ref edges, kept after en rises at 15 ns until the
    # edge at 18 ns, then the logic's levels 0.35 ns later, and back at once when en falls at 31 ns
    assert transitions(text, "hold") == [(1, 0.0), (0, pytest.approx(18.35)), (1, pytest.approx(31.0))]
    assert transitions(text, "fb_rst") == [(0, 0.0), (1, pytest.approx(18.35)), (0, pytest.approx(31.0))]
    assert errors(text) == []


def test_retimer_delay_follows_its_parameter(tmp_path):
    text = simulate(tmp_path, "nqc_retimer_tb", "model_retimer_tb.sv", "+retime_delay=0.15e-9", "+fb_dead=1")
    assert transitions(text, "hold")[1] == (0, pytest.approx(18.15))


def test_retimer_start_state_holds_until_the_first_edge(tmp_path):
    pinned = simulate(tmp_path, "nqc_retimer_tb", "model_retimer_tb.sv", "+en_start=1", "+hold_start=0",
                      "+fb_rst_start=1", "+fb_dead=1")
    assert transitions(pinned, "hold") == [(0, 0.0), (1, pytest.approx(31.0))]
    clocked = simulate(tmp_path, "nqc_retimer_tb", "model_retimer_tb.sv", "+en_start=1", "+retime_delay=0.2e-9",
                       "+fb_dead=1")
    assert transitions(clocked, "hold") == [(1, 0.0), (0, pytest.approx(2.2)), (1, pytest.approx(31.0))]
    assert transitions(clocked, "fb_rst") == [(0, 0.0), (1, pytest.approx(2.2)), (0, pytest.approx(31.0))]
