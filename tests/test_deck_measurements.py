import math
import os
import re
import shutil
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

TANK = {"stop": "20n", "cm": 0.75, "freq": "4g", "phase": 0,
        "first_p": 0.3, "first_n": 0.3, "second_p": 0.3, "second_n": 0.3}
OUTPUTS = {"stop": "90n", "fin": "4g", "cm": 1.8, "freq_i": "2g", "freq_q": "2g", "phase_i": 0, "phase_q": -90,
           "amp_i": 0.4, "amp_q": 0.4, "jump_i": 0, "jump_q": 0, "jump_at": "70n", "tau_i": 1, "tau_q": 1,
           "decide": "90n"}
FREE = {"stop": "36n", "cm": 1.8, "amp": 0.4, "freq": "2.01324g", "phase": 0, "amp_q": 0.4, "freq_q": "1.98711g"}
SWEEP = {"low": 3.82e9, "high": 4.12e9, "broken": -1, "gap": 0}
MAP = {"track": 8, "steps": 5, "start": 2.18e9, "step": 23e6, "bump": 0, "bump_hz": 0}
PLATES = {"stop": "36n", "swap": 0, "amp": 0.4, "amp_plate": 0.36, "lead": 0.1,
          "cap9": "150f", "cap8": "75f", "cap7": "37f", "cap6": "18f",
          "off_base": 1.8, "off_slope": 0.01, "on_base": 0.05, "on_slope": -0.005}
STEP = {"fstep": 30e6, "nmax": 10, "lo": 4e9, "hi": 4.12e9, "done": 0}


class Run:
    def __init__(self, code, log):
        self.code = code
        self.log = log
        self.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match[1]] = match[2]

    def __getitem__(self, name):
        assert self.code == 0, self.log
        return float(self.figures[name])

    def failed(self, message):
        return self.code != 0 and any(line.startswith(f"Error: {message}") for line in self.log.splitlines())


def simulate(folder, case, params=None, vectors=None):
    """Run tests/cases/CASE under ngspice, with PARAMS as .param lines and VECTORS composed ahead of its control section.
    Each value is composed in parentheses, because compose reads "-6 -2" as one difference."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the path")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = [f"* {case}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    if vectors:
        lines.append(".control")
        for name, values in vectors.items():
            values = values if isinstance(values, (list, tuple)) else [values]
            lines.append(f"compose {name} values " + " ".join(f"({float(value)!r})" for value in values))
        lines.append(".endc")
    lines += [f".include {os.path.join(CASES, case)}", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    return Run(done.returncode, done.stdout + done.stderr)


# vco frequency

@pytest.mark.parametrize("ghz", [3.6, 4.0, 4.45])
def test_vco_frequency_known_answer(tmp_path, ghz):
    run = simulate(tmp_path, "vco_tank.cir", TANK | {"freq": f"{ghz}g"})
    assert run["first_ghz"] == pytest.approx(ghz, rel=1e-4)
    assert run["second_ghz"] == pytest.approx(ghz, rel=1e-4)


def test_vco_frequency_ignores_start_phase(tmp_path):
    run = simulate(tmp_path, "vco_tank.cir", TANK | {"freq": "4.1g", "phase": 137})
    assert run["first_ghz"] == pytest.approx(4.1, rel=1e-4)


def test_vco_frequency_too_few_periods_fails(tmp_path):
    assert simulate(tmp_path, "vco_tank.cir", TANK | {"freq": "3g"}).failed("vco frequency")


def test_vco_flat_tank_fails(tmp_path):
    run = simulate(tmp_path, "vco_tank.cir", TANK | {"first_p": 0, "first_n": 0})
    assert run.failed("vco frequency")


@pytest.mark.parametrize("check, script", [(1, "vco frequency"), (2, "vco swing")])
def test_vco_missing_tank_node_fails(tmp_path, check, script):
    assert simulate(tmp_path, "vco_tank_one_node.cir", {"check": check}).failed(script)


# vco swing

@pytest.mark.parametrize("first_p, first_n", [(0.3, 0.4), (0.4, 0.3)])
def test_vco_swing_takes_smaller_node(tmp_path, first_p, first_n):
    run = simulate(tmp_path, "vco_tank.cir", TANK | {"first_p": first_p, "first_n": first_n})
    assert run["first_swing"] == pytest.approx(0.3, rel=3e-3)


@pytest.mark.parametrize("first, second", [(0.35, 0.25), (0.25, 0.35)])
def test_vco_swing_least_over_runs(tmp_path, first, second):
    amplitudes = {"first_p": first, "first_n": first, "second_p": second, "second_n": second}
    run = simulate(tmp_path, "vco_tank.cir", TANK | amplitudes)
    assert run["first_swing"] == pytest.approx(first, rel=3e-3)
    assert run["least_swing"] == pytest.approx(0.25, rel=3e-3)


def test_vco_swing_short_run_fails(tmp_path):
    run = simulate(tmp_path, "vco_tank.cir", TANK | {"freq": "4.45g", "stop": "18.5n"})
    assert run.failed("vco swing")


# vco bands

def curves(centres, spans):
    low = [centre - span for centre, span in zip(centres, spans)]
    high = [centre + span for centre, span in zip(centres, spans)]
    return low, high


def bands(folder, centres, spans, gain=(3.992, 4.0, 4.008)):
    low, high = curves(centres, spans)
    return simulate(folder, "vco_bands.cir", vectors={"flow": low, "fhigh": high, "fgain": list(gain)})


CENTRES = [4.30 - 0.04 * band for band in range(16)]
SPANS = [0.03] * 16


def test_vco_bands_known_answer(tmp_path):
    run = bands(tmp_path, CENTRES, SPANS)
    assert run["fmin"] == pytest.approx(3.67)
    assert run["fmax"] == pytest.approx(4.33)
    assert run["overlap"] == pytest.approx(50)
    assert run["stepmax"] == pytest.approx(0.04)
    assert run["kvco"] == pytest.approx(80)
    assert run["f8"] == pytest.approx(4.0)


def test_vco_gain_sign(tmp_path):
    run = bands(tmp_path, CENTRES, SPANS, gain=(4.008, 4.0, 3.992))
    assert run["kvco"] == pytest.approx(-80)


@pytest.mark.parametrize("band, span, least", [(3, 0.02, 25), (12, 0.025, 37.5)])
def test_vco_least_overlap_early_and_late(tmp_path, band, span, least):
    spans = list(SPANS)
    spans[band] = span
    assert bands(tmp_path, CENTRES, spans)["overlap"] == pytest.approx(least)


@pytest.mark.parametrize("band, step", [(2, 0.05), (14, 0.045)])
def test_vco_largest_step_early_and_late(tmp_path, band, step):
    centres = [centre - (step - 0.04) * (number >= band) for number, centre in enumerate(CENTRES)]
    run = bands(tmp_path, centres, SPANS)
    assert run["stepmax"] == pytest.approx(step)
    assert run["overlap"] == pytest.approx(100 * (0.06 - step) / step, rel=1e-5)


def test_vco_range_ends_inside_the_code_range(tmp_path):
    centres, spans = list(CENTRES), list(SPANS)
    centres[14], spans[14] = 3.715, 0.055
    centres[1], spans[1] = 4.285, 0.055
    run = bands(tmp_path, centres, spans)
    assert run["fmin"] == pytest.approx(3.66)
    assert run["fmax"] == pytest.approx(4.34)


def test_vco_falling_band_fails(tmp_path):
    low, high = curves(CENTRES, SPANS)
    low[5], high[5] = high[5], low[5]
    run = simulate(tmp_path, "vco_bands.cir", vectors={"flow": low, "fhigh": high, "fgain": [3.992, 4.0, 4.008]})
    assert run.failed("vco bands")


def test_vco_bands_out_of_order_fail(tmp_path):
    centres = list(CENTRES)
    centres[6], centres[7] = centres[7], centres[6]
    assert bands(tmp_path, centres, SPANS).failed("vco bands")


def test_vco_unmeasured_band_fails(tmp_path):
    low, high = curves(CENTRES, SPANS)
    low[9] = high[9] = 0
    run = simulate(tmp_path, "vco_bands.cir", vectors={"flow": low, "fhigh": high, "fgain": [3.992, 4.0, 4.008]})
    assert run.failed("vco bands")


def test_vco_short_curve_fails(tmp_path):
    low, high = curves(CENTRES, SPANS)
    run = simulate(tmp_path, "vco_bands.cir", vectors={"flow": low, "fhigh": high[:15], "fgain": [3.992, 4.0, 4.008]})
    assert run.failed("vco bands")


def test_vco_short_gain_fails(tmp_path):
    low, high = curves(CENTRES, SPANS)
    run = simulate(tmp_path, "vco_bands.cir", vectors={"flow": low, "fhigh": high, "fgain": [3.992, 4.0]})
    assert run.failed("vco bands")


def test_vco_missing_curve_fails(tmp_path):
    low, high = curves(CENTRES, SPANS)
    run = simulate(tmp_path, "vco_bands.cir", vectors={"fhigh": high, "fgain": [3.992, 4.0, 4.008]})
    assert run.failed("vco bands")


# divider free-running frequency

@pytest.mark.parametrize("hertz", [2.01324e9, 1.87e9, 2.23e9])
def test_divider_free_running_known_answer(tmp_path, hertz):
    run = simulate(tmp_path, "divider_free_running.cir", FREE | {"freq": hertz, "phase": 33})
    assert run["free_running"] == pytest.approx(hertz, rel=1e-4)
    assert run["free_running_q"] == pytest.approx(1.98711e9, rel=1e-4)


def test_divider_free_running_q_on_its_own_code(tmp_path):
    run = simulate(tmp_path, "divider_free_running.cir", FREE | {"freq_q": "2.2g"})
    assert run["free_running"] == pytest.approx(2.01324e9, rel=1e-4)
    assert run["free_running_q"] == pytest.approx(2.2e9, rel=1e-4)


@pytest.mark.parametrize("output", ["freq", "freq_q"])
def test_divider_free_running_too_slow_fails(tmp_path, output):
    run = simulate(tmp_path, "divider_free_running.cir", FREE | {output: "1.5g"})
    assert run.failed("divider frequency")


@pytest.mark.parametrize("output", ["amp", "amp_q"])
def test_divider_dead_output_fails(tmp_path, output):
    run = simulate(tmp_path, "divider_free_running.cir", FREE | {output: 0})
    assert run.failed("divider frequency")


# divider lock decision

@pytest.mark.parametrize("phase_q, quadrature", [(-90, 0.25), (90, 0.75), (-107, 107 / 360)])
def test_divider_locked_quadrature(tmp_path, phase_q, quadrature):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"phase_i": 20, "phase_q": 20 + phase_q})
    assert run["locked"] == 1
    assert run["quadrature"] == pytest.approx(quadrature, abs=1e-3)
    assert run["peak_to_peak"] == pytest.approx(1.6, rel=3e-3)
    for name in ("drift_i_early", "drift_i_late", "drift_q_early", "drift_q_late"):
        assert run[name] == pytest.approx(0, abs=1e-4)


def test_divider_locked_off_centre(tmp_path):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"fin": "3.97g", "freq_i": "1.985g", "freq_q": "1.985g"})
    assert run["locked"] == 1


@pytest.mark.parametrize("output, offset", [("i", 20e6), ("q", -20e6)])
def test_divider_beating_output(tmp_path, output, offset):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {f"freq_{output}": 2e9 + offset})
    assert run["locked"] == 0
    assert run[f"drift_{output}_early"] == pytest.approx(0.2, abs=0.015)
    assert run[f"drift_{output}_late"] == pytest.approx(0.2, abs=0.015)
    other = "q" if output == "i" else "i"
    assert run[f"drift_{other}_early"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("output, offset, locked", [
    ("i", 0.3e6, 1), ("q", -0.3e6, 1), ("i", -0.7e6, 0), ("q", 0.7e6, 0)])
def test_divider_slow_drift_threshold(tmp_path, output, offset, locked):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {f"freq_{output}": 2e9 + offset})
    assert run[f"drift_{output}_late"] == pytest.approx(20 * abs(offset) / 2e9, rel=0.1)
    assert run["locked"] == locked


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("jump_at, jump, locked", [("70n", 0.02, 1), ("80n", 0.02, 0), ("70n", 0.1, 0)])
def test_divider_phase_step_early_and_late(tmp_path, output, jump_at, jump, locked):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"jump_at": jump_at, f"jump_{output}": jump})
    late = jump_at == "80n"
    assert run[f"drift_{output}_early"] == pytest.approx(0 if late else jump, abs=1e-3)
    assert run[f"drift_{output}_late"] == pytest.approx(jump if late else 0, abs=1e-3)
    assert run["locked"] == locked


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("amplitude, locked", [(0.02, 0), (0.03, 1)])
def test_divider_small_swing(tmp_path, output, amplitude, locked):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {f"amp_{output}": amplitude})
    name = "peak_to_peak" if output == "i" else "peak_to_peak_q"
    assert run[name] == pytest.approx(4 * amplitude, rel=3e-3)
    assert run["locked"] == locked


@pytest.mark.parametrize("amplitude", [0, 0.002])
def test_divider_dead_q_is_not_locked(tmp_path, amplitude):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"amp_q": amplitude})
    assert run["locked"] == 0


# the swing falls by 1 - exp(-8 ns/tau) between the windows, whose phase still holds
@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("tau, fall, locked", [
    ("100n", 7.69, 0), ("270n", 2.92, 0), ("530n", 1.50, 1), ("2u", 0.40, 1)])
def test_divider_decaying_swing(tmp_path, output, tau, fall, locked):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {f"tau_{output}": tau})
    assert run[f"fall_{output}"] == pytest.approx(fall, abs=0.05)
    assert run[f"drift_{output}_late"] == pytest.approx(0, abs=1e-4)
    assert run["locked"] == locked


def test_divider_growing_swing_is_locked(tmp_path):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"tau_i": "-300n", "amp_i": 0.3})
    assert run["fall_i"] < -2
    assert run["locked"] == 1


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("jump_at, jump, locked", [("30n", 0.02, 1), ("40n", 0.02, 0), ("30n", 0.1, 0)])
def test_divider_lock_windows_follow_decision_time(tmp_path, output, jump_at, jump, locked):
    params = OUTPUTS | {"stop": "50n", "decide": "50n", "jump_at": jump_at, f"jump_{output}": jump}
    run = simulate(tmp_path, "divider_outputs.cir", params)
    late = jump_at == "40n"
    assert run[f"drift_{output}_early"] == pytest.approx(0 if late else jump, abs=1e-3)
    assert run[f"drift_{output}_late"] == pytest.approx(jump if late else 0, abs=1e-3)
    assert run["locked"] == locked


def test_divider_lock_early_decision_sees_decay(tmp_path):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"decide": "50n", "tau_i": "270n"})
    assert run["fall_i"] == pytest.approx(2.92, abs=0.05)
    assert run["locked"] == 0


def test_divider_lock_decision_after_run_end_fails(tmp_path):
    run = simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"stop": "50n", "decide": "60n"})
    assert run.failed("divider lock")


@pytest.mark.parametrize("decide", [0, "20n"])
def test_divider_lock_without_decision_time_fails(tmp_path, decide):
    assert simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"decide": decide}).failed("divider lock")


def test_divider_lock_short_run_fails(tmp_path):
    assert simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"stop": "80n"}).failed("divider lock")


def test_divider_lock_without_input_frequency_fails(tmp_path):
    assert simulate(tmp_path, "divider_outputs.cir", OUTPUTS | {"fin": 0}).failed("divider lock")


def test_divider_lock_missing_q_fails(tmp_path):
    assert simulate(tmp_path, "divider_outputs_no_q.cir").failed("divider lock")


# divider coarse code and span

COARSE_MAP = [2.1e9 - 15e6 * code for code in range(16)]


@pytest.mark.parametrize("fin, tried, code", [(4.0e9, -1, 7), (4.015e9, -1, 6), (4.0e9, 7, 6), (4.015e9, 6, 7)])
def test_divider_nearest_coarse_code(tmp_path, fin, tried, code):
    run = simulate(tmp_path, "divider_coarse.cir", vectors={"fmap": COARSE_MAP, "fin": fin, "tried": tried})
    assert run["coarse"] == code


def test_divider_coarse_code_in_a_rising_map(tmp_path):
    run = simulate(tmp_path, "divider_coarse.cir", vectors={"fmap": COARSE_MAP[::-1], "fin": 4.0e9, "tried": -1})
    assert run["coarse"] == 8


@pytest.mark.parametrize("low, high", [(3.82e9, 4.12e9), (3.88e9, 4.24e9)])
def test_divider_span_known_answer(tmp_path, low, high):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"low": low, "high": high})
    assert run["lock_low"] == pytest.approx(low)
    assert run["lock_high"] == pytest.approx(high)


def test_divider_span_stops_at_sweep_ends(tmp_path):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"low": 3e9, "high": 5e9})
    assert run["lock_low"] == pytest.approx(3.70e9)
    assert run["lock_high"] == pytest.approx(4.30e9)
    assert run["points"] == 21


def test_divider_span_retries_next_code(tmp_path):
    plain = simulate(tmp_path, "divider_sweep.cir", SWEEP)
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"broken": 5})
    assert run["lock_low"] == pytest.approx(3.82e9)
    assert run["lock_high"] == pytest.approx(4.12e9)
    assert (plain["points"], run["points"]) == (15, 16)


@pytest.mark.parametrize("gap, low, high", [(4.09e9, 3.82e9, 4.06e9), (3.91e9, 3.94e9, 4.12e9)])
def test_divider_span_ends_at_a_gap(tmp_path, gap, low, high):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"gap": gap})
    assert run["lock_low"] == pytest.approx(low)
    assert run["lock_high"] == pytest.approx(high)


def test_divider_span_needs_the_centre(tmp_path):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"gap": 4.0e9})
    assert run["lock_low"] == pytest.approx(4.0e9)
    assert run["lock_high"] == pytest.approx(4.0e9)
    assert run["points"] == 1


def test_divider_span_retry_keeps_the_point(tmp_path):
    state = {"fin": 4.06e9, "coarse": 5, "dir": 1, "n": 2, "attempt": 0, "tried": -1, "ok": 0}
    run = simulate(tmp_path, "divider_span_step.cir", vectors=STEP | state)
    assert (run["fin"], run["n"], run["attempt"], run["tried"], run["done"]) == (4.06e9, 2, 1, 5, 0)


def test_divider_span_turns_down_after_the_retry(tmp_path):
    state = {"fin": 4.15e9, "coarse": 2, "dir": 1, "n": 5, "attempt": 1, "tried": 3, "ok": 0}
    run = simulate(tmp_path, "divider_span_step.cir", vectors=STEP | state)
    assert (run["fin"], run["dir"], run["n"], run["attempt"], run["tried"]) == (3.97e9, -1, 1, 0, -1)
    assert run["lock_high"] == 4.12e9


@pytest.mark.parametrize("decision", [None, 0.5, -1])
def test_divider_span_without_decision_fails(tmp_path, decision):
    state = {"fin": 4.06e9, "coarse": 5, "dir": 1, "n": 2, "attempt": 0, "tried": -1}
    if decision is not None:
        state["ok"] = decision
    assert simulate(tmp_path, "divider_span_step.cir", vectors=STEP | state).failed("divider span")


def test_divider_span_records_first_failures(tmp_path):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP)
    assert run["unlocked_low"] == pytest.approx(3.79e9)
    assert run["unlocked_high"] == pytest.approx(4.15e9)


def test_divider_span_at_sweep_ends_has_no_failure(tmp_path):
    run = simulate(tmp_path, "divider_sweep.cir", SWEEP | {"low": 3e9, "high": 5e9})
    assert (run["unlocked_low"], run["unlocked_high"]) == (0, 0)


# divider coarse map

# a map with the band code at 2.000 GHz, so the mapped codes move with it and meet both bank ends
@pytest.mark.parametrize("track, runs, low_code, high_code", [(8, 7, 3, 13), (4, 6, 1, 9), (11, 6, 6, 14)])
def test_divider_map_reaches_past_both_ends(tmp_path, track, runs, low_code, high_code):
    run = simulate(tmp_path, "divider_map.cir", MAP | {"track": track, "start": 2.0e9 + 23e6 * track})
    assert run["same"] == 1
    assert run["repeats"] == 0
    assert (run["low_code"], run["high_code"]) == (low_code, high_code)
    assert run["runs"] == runs


@pytest.mark.parametrize("steps", [5, 12])
@pytest.mark.parametrize("start, step", [(2.18e9, 23e6), (2.10e9, 15e6), (2.30e9, 35e6)])
def test_divider_map_keeps_every_choice(tmp_path, steps, start, step):
    run = simulate(tmp_path, "divider_map.cir", MAP | {"steps": steps, "start": start, "step": step})
    assert run["same"] == 1
    assert run["repeats"] == 0


def test_divider_map_needs_falling_codes(tmp_path):
    run = simulate(tmp_path, "divider_map.cir", MAP | {"bump": 6, "bump_hz": 30e6})
    assert run.failed("divider map")


def test_divider_map_without_band_code_fails(tmp_path):
    assert simulate(tmp_path, "divider_map.cir", MAP | {"track": -1}).failed("divider map")


# coarse-trim plates

def plate_loss(params):
    caps = sum(float(params[name][:-1]) * 1e-15 for name in ("cap9", "cap8", "cap7", "cap6"))
    omega = 2 * math.pi * 2e9
    return params["amp_plate"] * omega * math.sin(params["lead"]) * caps / (2 * params["amp"])


@pytest.mark.parametrize("off_slope, on_slope", [(0.01, -0.005), (-0.01, 0.005)])
def test_divider_plates_levels(tmp_path, off_slope, on_slope):
    run = simulate(tmp_path, "divider_plates.cir", PLATES | {"off_slope": off_slope, "on_slope": on_slope})
    assert run["off_min"] == pytest.approx(1.8 + min(0, 7 * off_slope), abs=2e-4)
    assert run["off_max"] == pytest.approx(1.8 + max(0, 7 * off_slope), abs=2e-4)
    assert run["on_min"] == pytest.approx(0.05 + min(0, 7 * on_slope), abs=2e-4)
    assert run["on_max"] == pytest.approx(0.05 + max(0, 7 * on_slope), abs=2e-4)


@pytest.mark.parametrize("lead", [0.1, -0.05, 0.3])
def test_divider_plates_loss_known_answer(tmp_path, lead):
    params = PLATES | {"lead": lead}
    run = simulate(tmp_path, "divider_plates.cir", params)
    assert run["loss"] == pytest.approx(plate_loss(params), rel=0.03)


def test_divider_plates_without_loss(tmp_path):
    run = simulate(tmp_path, "divider_plates.cir", PLATES | {"lead": 0})
    assert abs(run["loss"]) < 0.01 * plate_loss(PLATES)


def test_divider_plates_missing_capacitance_fails(tmp_path):
    assert simulate(tmp_path, "divider_plates.cir", PLATES | {"cap6": "0f"}).failed("divider plates")


def test_divider_plates_garbled_periods_fail(tmp_path):
    assert simulate(tmp_path, "divider_plates.cir", PLATES | {"swap": 1}).failed("divider plates")


# comparator sweep

RISING = list(range(-30, 31, 4))
FALLING = RISING[::-1]


def sweep(folder, up, down, levels=None):
    levels = levels if levels is not None else RISING + FALLING
    return simulate(folder, "comparator_sweep.cir", vectors={"sweep_level": levels, "sweep_decision": up + down})


def decide(levels, rule):
    return [int(rule(level)) for level in levels]


def test_comparator_sweep_known_answer(tmp_path):
    run = sweep(tmp_path, decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4))
    assert run["crossings"] == 1
    assert run["threshold"] == pytest.approx(4)
    assert run["hysteresis"] == pytest.approx(0)


def test_comparator_sweep_inverted_decision(tmp_path):
    run = sweep(tmp_path, decide(RISING, lambda level: level < -4), decide(FALLING, lambda level: level < -4))
    assert run["crossings"] == 1
    assert run["threshold"] == pytest.approx(-4)


def test_comparator_sweep_hysteresis(tmp_path):
    run = sweep(tmp_path, decide(RISING, lambda level: level > 16), decide(FALLING, lambda level: level > -16))
    assert run["crossings"] == 1
    assert run["threshold"] == pytest.approx(0)
    assert run["hysteresis"] == pytest.approx(32)


@pytest.mark.parametrize("many_first", [True, False])
def test_comparator_sweep_worst_pass(tmp_path, many_first):
    many = decide(RISING, lambda level: level > 4 or -14 < level < -6)
    one = decide(FALLING, lambda level: level > 4)
    if not many_first:
        many, one = decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4 or -14 < level < -6)
    run = sweep(tmp_path, many, one)
    assert run["crossings"] == 3
    assert run["threshold"] == pytest.approx(4)


def test_comparator_sweep_threshold_nearest_zero(tmp_path):
    rule = lambda level: level > 4 or -14 < level < -6
    run = sweep(tmp_path, decide(RISING, rule), decide(FALLING, rule))
    assert run["crossings"] == 3
    assert run["threshold"] == pytest.approx(4)


def test_comparator_sweep_no_change_fails(tmp_path):
    assert sweep(tmp_path, [1] * len(RISING), [1] * len(FALLING)).failed("comparator sweep")


def test_comparator_sweep_missing_decision_fails(tmp_path):
    up, down = decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4)
    assert sweep(tmp_path, up, down[:-1]).failed("comparator sweep")


def test_comparator_sweep_garbled_decision_fails(tmp_path):
    up, down = decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4)
    up[3] = 0.5
    assert sweep(tmp_path, up, down).failed("comparator sweep")


def test_comparator_sweep_unordered_levels_fail(tmp_path):
    levels = RISING + FALLING
    levels[20], levels[21] = levels[21], levels[20]
    up, down = decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4)
    assert sweep(tmp_path, up, down, levels).failed("comparator sweep")


def test_comparator_sweep_missing_levels_fail(tmp_path):
    up, down = decide(RISING, lambda level: level > 4), decide(FALLING, lambda level: level > 4)
    run = simulate(tmp_path, "comparator_sweep.cir", vectors={"sweep_decision": up + down})
    assert run.failed("comparator sweep")


# detector null

def detector_null(folder, null, gain, threshold=0.0, step=2.0, **changes):
    """Readings of a detector whose averaged difference is null + gain x (spacing - 90) in each chop state."""
    span = step if isinstance(step, (int, float)) and step > 0 else 2.0
    vectors = {
        "null_level": null,
        "below_level": [level - rate * span for level, rate in zip(null, gain)],
        "above_level": [level + rate * span for level, rate in zip(null, gain)],
        "step": step,
        "threshold": threshold,
    }
    vectors.update(changes)
    vectors = {name: value for name, value in vectors.items() if value is not None}
    return simulate(folder, "detector_null.cir", vectors=vectors)


def test_detector_null_offset_after_rotation_cancels(tmp_path):
    run = detector_null(tmp_path, [-26, -26], [26, -26])
    assert run["gain0"] == pytest.approx(26)
    assert run["gain1"] == pytest.approx(-26)
    assert run["pass_error0"] == pytest.approx(1)
    assert run["pass_error1"] == pytest.approx(-1)
    assert run["null_error_deg"] == pytest.approx(0, abs=1e-9)
    assert run["pass_error_deg"] == pytest.approx(1)


def test_detector_null_known_answer(tmp_path):
    run = detector_null(tmp_path, [10, -16], [20, -20], threshold=2)
    assert run["pass_error0"] == pytest.approx(-0.4)
    assert run["pass_error1"] == pytest.approx(-0.9)
    assert run["null_error"] == pytest.approx(-0.65)
    assert run["null_error_deg"] == pytest.approx(0.65)
    assert run["pass_error_deg"] == pytest.approx(0.9)


def test_detector_null_threshold_sign(tmp_path):
    run = detector_null(tmp_path, [0, 0], [30, -30], threshold=6)
    assert run["pass_error0"] == pytest.approx(0.2)
    assert run["pass_error1"] == pytest.approx(-0.2)
    assert run["null_error_deg"] == pytest.approx(0, abs=1e-9)


def test_detector_null_gain_from_wider_step(tmp_path):
    run = detector_null(tmp_path, [-13, -13], [13, -26], step=4)
    assert run["gain0"] == pytest.approx(13)
    assert run["gain1"] == pytest.approx(-26)
    assert run["pass_error0"] == pytest.approx(1)
    assert run["pass_error1"] == pytest.approx(-0.5)
    assert run["null_error"] == pytest.approx(0.25)


@pytest.mark.parametrize("null, worst", [([-30, 15], 1.0), ([15, -30], 1.0), ([-12, 24], 0.8), ([24, -12], 0.8)])
def test_detector_null_worse_pass_either_order(tmp_path, null, worst):
    assert detector_null(tmp_path, null, [30, -30])["pass_error_deg"] == pytest.approx(worst)


@pytest.mark.parametrize("gain", [[30, 30], [-30, 30], [-30, -30], [0, -30]])
def test_detector_null_gain_without_sign_change_fails(tmp_path, gain):
    assert detector_null(tmp_path, [0, 0], gain).failed("detector null")


@pytest.mark.parametrize("missing", ["null_level", "below_level", "above_level", "step", "threshold"])
def test_detector_null_missing_reading_fails(tmp_path, missing):
    assert detector_null(tmp_path, [0, 0], [30, -30], **{missing: None}).failed("detector null")


def test_detector_null_one_chop_state_fails(tmp_path):
    assert detector_null(tmp_path, [0, 0], [30, -30], null_level=[0]).failed("detector null")


def test_detector_null_extra_threshold_fails(tmp_path):
    assert detector_null(tmp_path, [0, 0], [30, -30], threshold=[0, 1]).failed("detector null")


def test_detector_null_zero_step_fails(tmp_path):
    assert detector_null(tmp_path, [0, 0], [30, -30], step=0).failed("detector null")


# detector input load

def detector_load(folder, charge, supply=1.8, bench_load=155.0):
    vectors = {"charge": charge, "supply": supply, "bench_load": bench_load}
    return simulate(folder, "detector_load.cir", vectors={name: value for name, value in vectors.items() if value is not None})


def test_detector_load_known_answer(tmp_path):
    run = detector_load(tmp_path, [1.8 * (155 + load) for load in (8, 8, 8, 8, 8, 8, 8, 8)])
    assert run["input_load_ff"] == pytest.approx(8)
    assert run["input_load_least_ff"] == pytest.approx(8)


@pytest.mark.parametrize("loads", [(6, 9, 7, 7), (9, 6, 7, 7), (7, 7, 6, 9), (7, 7, 9, 6)])
def test_detector_load_largest_and_smallest_either_order(tmp_path, loads):
    run = detector_load(tmp_path, [1.8 * (155 + load) for load in loads])
    assert run["input_load_ff"] == pytest.approx(9)
    assert run["input_load_least_ff"] == pytest.approx(6)


def test_detector_load_follows_the_supply(tmp_path):
    run = detector_load(tmp_path, [0.9 * 165, 0.9 * 165], supply=0.9)
    assert run["input_load_ff"] == pytest.approx(10)


@pytest.mark.parametrize("missing", ["supply", "bench_load"])
def test_detector_load_missing_reading_fails(tmp_path, missing):
    arguments = {missing: None}
    assert detector_load(tmp_path, [300, 300], **arguments).failed("detector load")


def test_detector_load_missing_charge_fails(tmp_path):
    run = simulate(tmp_path, "detector_load.cir", vectors={"supply": 1.8, "bench_load": 155})
    assert run.failed("detector load")


def test_detector_load_one_port_fails(tmp_path):
    assert detector_load(tmp_path, [300]).failed("detector load")


def test_detector_load_below_bench_load_fails(tmp_path):
    assert detector_load(tmp_path, [300, 270]).failed("detector load")


def test_divider_deck_reference_mims_match_the_bank():
    """The divider deck's reference MIMs stand in for nqc_ilfd's coarse bank, so their sizes must agree."""
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "spice", "nqc_divider_pair.spice")) as handle:
        bank = dict(re.findall(r"^XC(\d)p out_p a\d sky130_fd_pr__cap_mim_m3_1 (w=\S+ l=\S+)$", handle.read(), re.M))
    with open(os.path.join(root, "benches", "divider.sp")) as handle:
        copies = dict(re.findall(r"^XCref(\d) 0 0 sky130_fd_pr__cap_mim_m3_1 (w=\S+ l=\S+)$", handle.read(), re.M))
    assert set(bank) == {"9", "8", "7", "6"}
    assert copies == bank



def test_divider_deck_buffer_input_matches_the_cell():
    """The divider deck loads the tanks with nqc_output_buffer's input stage alone, so it must be the cell's, line for line."""
    root = os.path.join(os.path.dirname(__file__), "..")

    def devices(text, name):
        body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)[1]
        return [line.strip() for line in body.splitlines() if line.strip() and not line.startswith("*")]

    with open(os.path.join(root, "spice", "nqc_output_buffer.spice")) as handle:
        cell = devices(handle.read(), "nqc_output_buffer")
    with open(os.path.join(root, "benches", "divider.sp")) as handle:
        stand_in = devices(handle.read(), "divider_buffer_input")
    chain = re.compile(r"^(XRf|XM[1-4][np]|Cwout) ")
    assert len(cell) == 26
    assert [line for line in cell if not chain.match(line)] == stand_in[:-2]
    assert [line.split()[0] for line in stand_in[-2:]] == ["Cgate", "Rgate"]


def test_divider_pair_deck_leaves_out_the_sustained_range():
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "benches", "divider_pair.sp")) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    assert lines[1] == [".include", "divider.sp"]
    assert [".param", "sustain_range=0"] in lines[2:]
    with open(os.path.join(root, "benches", "divider.sp")) as handle:
        deck = handle.read()
    assert deck.startswith("*")
    assert re.search(r"^\.param sustain_range=1$", deck, re.M)


# feedback divider release from reset

RELEASE = {"stop": "40n", "held": 0, "first": "0.085n", "count": "7.54n", "third": "8n",
           "first2": 0.085e-9, "count2": 7.54e-9, "third2": 8e-9}


def test_tspc_release_known_answer(tmp_path):
    run = simulate(tmp_path, "tspc_release.cir", RELEASE)
    assert run["first_ns"] == pytest.approx(0.085, abs=1e-3)
    assert run["count_ns"] == pytest.approx(7.54, abs=1e-3)
    assert run["ratio"] == pytest.approx(16, abs=1e-3)
    assert run["held"] == pytest.approx(0, abs=1e-6)


def test_tspc_release_catches_half_rate(tmp_path):
    run = simulate(tmp_path, "tspc_release.cir", dict(RELEASE, third="16n", third2=16e-9, stop="48n"))
    assert run["ratio"] == pytest.approx(32, abs=1e-3)


@pytest.mark.parametrize("late", [False, True])
def test_tspc_release_worst_of_two_in_both_orders(tmp_path, late):
    early = {"first": 0.06e-9, "count": 7.5e-9, "third": 8.0e-9}
    later = {"first": 0.1e-9, "count": 8.1e-9, "third": 7.9e-9}
    one, two = (early, later) if late else (later, early)
    params = dict(RELEASE, first=one["first"], count=one["count"], third=one["third"],
                  first2=two["first"], count2=two["count"], third2=two["third"])
    run = simulate(tmp_path, "tspc_release.cir", params)
    assert run["first_ns"] == pytest.approx(0.1, abs=1e-3)
    assert run["count_ns"] == pytest.approx(8.1, abs=1e-3)
    assert run["count_min_ns"] == pytest.approx(7.5, abs=1e-3)
    assert run["ratio"] == pytest.approx(15.8, abs=1e-3)


def test_tspc_release_fb_high_in_reset_fails(tmp_path):
    run = simulate(tmp_path, "tspc_release.cir", dict(RELEASE, held=1.8))
    assert run.failed("tspc release: fb rises while rst is high")


def test_tspc_release_missing_third_edge_fails(tmp_path):
    run = simulate(tmp_path, "tspc_release.cir", dict(RELEASE, third="40n"))
    assert run.failed("tspc release: rst does not fall")


# divider sustained lock at the end of a staircase step

SUSTAIN = {"stop": "60n", "tend": "60n", "cm": 1.8, "half_i": 2e9, "half_q": 2e9, "swing_limit": 1.0,
           "live_i": 1, "live_q": 1, "freq_i": 2e9, "freq_q": 2e9, "amp_i": 0.4, "amp_q": 0.4,
           "tau_i": 1, "tau_q": 1}


def test_divider_sustain_known_answer(tmp_path):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN)
    assert run["held_i"] == 1
    assert run["held_q"] == 1
    assert run["late_i"] == pytest.approx(1.6, rel=3e-3)
    assert run["late_q"] == pytest.approx(1.6, rel=3e-3)
    assert run["drop_i"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("amplitude, held", [(0.24, 0), (0.26, 1)])
def test_divider_sustain_swing_limit(tmp_path, output, amplitude, held):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {f"amp_{output}": amplitude})
    other = "q" if output == "i" else "i"
    assert run[f"late_{output}"] == pytest.approx(4 * amplitude, rel=3e-3)
    assert run[f"held_{output}"] == held
    assert run[f"held_{other}"] == 1


def test_divider_sustain_limit_is_peak_to_peak(tmp_path):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {"swing_limit": 1.7})
    assert run["held_i"] == 0
    assert run["held_q"] == 0


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("offset, held", [(0.5e6, 1), (-1e6, 1), (1.5e6, 0), (-2e6, 0)])
def test_divider_sustain_slip(tmp_path, output, offset, held):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {f"freq_{output}": 2e9 + offset})
    assert run[f"slip_{output}_late"] == pytest.approx(8e-9 * abs(offset), rel=0.05)
    assert run[f"held_{output}"] == held


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("expected, held", [(1.96e9, 1), (2.04e9, 0)])
def test_divider_sustain_detuned_step(tmp_path, output, expected, held):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {f"freq_{output}": 1.96e9, f"half_{output}": expected})
    assert run[f"held_{output}"] == held


# the swing falls by 1 - exp(-8 ns/tau) between the windows
@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("tau, drop, held", [("200n", 3.92, 0), ("800n", 0.995, 1)])
def test_divider_sustain_falling_swing(tmp_path, output, tau, drop, held):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {f"amp_{output}": 0.6, f"tau_{output}": tau})
    assert run[f"drop_{output}"] == pytest.approx(drop, abs=0.05)
    assert run[f"held_{output}"] == held


@pytest.mark.parametrize("output", ["i", "q"])
def test_divider_sustain_lost_divider_stays_lost(tmp_path, output):
    run = simulate(tmp_path, "divider_sustain.cir", SUSTAIN | {f"live_{output}": 0})
    other = "q" if output == "i" else "i"
    assert run[f"held_{output}"] == 0
    assert run[f"held_{other}"] == 1


@pytest.mark.parametrize("change", [{"half_i": 0}, {"swing_limit": 0}, {"tend": "15n", "stop": "15n"},
                                    {"stop": "50n"}])
def test_divider_sustain_bad_input_fails(tmp_path, change):
    assert simulate(tmp_path, "divider_sustain.cir", SUSTAIN | change).failed("divider sustain")


def test_divider_sustain_missing_q_fails(tmp_path):
    assert simulate(tmp_path, "divider_sustain_no_q.cir").failed("divider sustain")


# sustained range from the last steps held: low side I, Q, then high side I, Q

@pytest.mark.parametrize("reach", [[4, 3, 6, 7], [3, 4, 7, 6]])
def test_divider_reach_worst_of_both(tmp_path, reach):
    run = simulate(tmp_path, "divider_reach.cir", vectors={"reach": reach, "stair_step": 0.005})
    assert run["sustained_low"] == pytest.approx(1.5, abs=1e-9)
    assert run["sustained_high"] == pytest.approx(3.0, abs=1e-9)
    assert run["unheld"] == 0


@pytest.mark.parametrize("reach, low, high", [([9, 9, 2, 9], 4.5, 1.0), ([2, 9, 9, 9], 1.0, 4.5)])
def test_divider_reach_sides_apart(tmp_path, reach, low, high):
    run = simulate(tmp_path, "divider_reach.cir", vectors={"reach": reach, "stair_step": 0.005})
    assert run["sustained_low"] == pytest.approx(low, abs=1e-9)
    assert run["sustained_high"] == pytest.approx(high, abs=1e-9)


def test_divider_reach_not_held_at_centre(tmp_path):
    run = simulate(tmp_path, "divider_reach.cir", vectors={"reach": [6, -1, 6, 6], "stair_step": 0.005})
    assert run["sustained_low"] == 0
    assert run["sustained_high"] == pytest.approx(3.0, abs=1e-9)
    assert run["unheld"] == 1


@pytest.mark.parametrize("vectors", [{"reach": [4, 5, 6], "stair_step": 0.005},
                                     {"reach": [4, 5, 6, 7], "stair_step": 0},
                                     {"reach": [4, 5, 6.5, 7], "stair_step": 0.005},
                                     {"reach": [4, 5, 6, -2], "stair_step": 0.005}])
def test_divider_reach_garbled_fails(tmp_path, vectors):
    assert simulate(tmp_path, "divider_reach.cir", vectors=vectors).failed("divider reach")


def test_divider_reach_missing_fails(tmp_path):
    assert simulate(tmp_path, "divider_reach.cir", vectors={"stair_step": 0.005}).failed("divider reach")
