import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import buffer_offsets  # noqa: E402

CELL = """.subckt nqc_output_buffer vdd vss ib in_p in_n sel out
XM1n x1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XM1p x1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
XRp vdd cml_p vss sky130_fd_pr__res_high_po w=0.69 l=6
XCc cml_p g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends nqc_output_buffer""".splitlines()


def test_sigma_known_answers():
    # old first inverter's nfet, its pfet and a load resistor
    assert buffer_offsets.sigma("nfet", 0.6, 0.15) == pytest.approx(35.3e-3, rel=0.01)
    assert buffer_offsets.sigma("pfet", 1.8, 0.15) == pytest.approx(11.27e-3, rel=0.01)
    assert buffer_offsets.sigma("res", 0.69, 6) == pytest.approx(1.012e-2, rel=0.01)
    # four times the area halves the sigma, the nfet's small-size factors aside
    assert buffer_offsets.sigma("pfet", 7.2, 0.15) == pytest.approx(0.5 * buffer_offsets.sigma("pfet", 1.8, 0.15))


def test_devices_finds_transistors_and_resistors_only():
    found = buffer_offsets.devices(CELL)
    assert found == [("XM1n", "nfet", 0.6, 0.15), ("XM1p", "pfet", 1.8, 0.15), ("XRp", "res", 0.69, 6.0)]


def test_perturbed_offsets_the_gate_of_one_device():
    lines = buffer_offsets.perturbed(CELL, "XM1n")
    assert "XM1n x1 g1_offset vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15" in lines
    assert "Voffset_XM1n g1_offset g1 0.01" in lines
    assert "XM1p x1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15" in lines


def test_perturbed_lengthens_a_resistor_by_one_percent():
    lines = buffer_offsets.perturbed(CELL, "XRp")
    assert "XRp vdd cml_p vss sky130_fd_pr__res_high_po w=0.69 l=6.06" in lines


def test_device_without_size_fails():
    with pytest.raises(AttributeError):
        buffer_offsets.devices(["XM9 a b c d sky130_fd_pr__nfet_01v8 l=0.15"])
