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
