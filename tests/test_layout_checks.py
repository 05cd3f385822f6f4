import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import antenna_check  # noqa: E402
import klayout.db as db  # noqa: E402
import layout_caps  # noqa: E402
import varactor_taps  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as file:
        return file.read()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# layout caps

def totals_of(text):
    return layout_caps.net_capacitance(text.splitlines())


def test_caps_known_answer():
    totals = totals_of(read("layout_caps_pair.spice"))
    assert totals["xi_a9"] * 1e15 == pytest.approx(21.0)
    assert totals["xi_b9"] * 1e15 == pytest.approx(20.5)
    assert totals["xi_a8"] * 1e15 == pytest.approx(15.0)
    assert totals["xi_b6"] * 1e15 == pytest.approx(11.0)
    assert totals["xi_g"] * 1e15 == pytest.approx(44.6)
    assert totals["inj_i"] * 1e15 == pytest.approx(9.6)


def test_caps_balanced_case_passes():
    rows, failures = layout_caps.judge(totals_of(read("layout_caps_pair.spice")))
    assert failures == []
    plate_9 = rows[0]
    assert plate_9[0] == "coarse plate 9"
    assert plate_9[3] == pytest.approx(0.5)
    tank = [row for row in rows if row[0] == "tank node"][0]
    assert tank[1] == pytest.approx(110.0) and tank[2] == pytest.approx(111.0)


@pytest.mark.parametrize("net", ["xi_b7", "xi_a7", "xq_s_n", "q_p"])
def test_caps_unbalanced_pair_fails_either_way(net):
    text = read("layout_caps_pair.spice") + f"C99 {net} vss 2.5f\n"
    rows, failures = layout_caps.judge(totals_of(text))
    assert len(failures) == 1
    assert net in failures[0] and "2.50 fF" in failures[0]


def test_caps_just_inside_limit_passes():
    text = read("layout_caps_pair.spice") + "C99 xi_b7 vss 1.9f\n"
    assert layout_caps.judge(totals_of(text))[1] == []


def test_caps_missing_net_fails():
    text = "".join(line for line in read("layout_caps_pair.spice").splitlines(True) if "xq_g" not in line)
    with pytest.raises(layout_caps.LayoutError, match="xq_g"):
        layout_caps.judge(totals_of(text))


@pytest.mark.parametrize("line", ["C99 xi_a9 vss\n", "C99 xi_a9 vss 3x\n", "C99 xi_a9 vss c=1f\n",
                                  "C99 xi_a9 vss 1f\n+ 2f\n", "C99 xi_a9 vss -1f\n"])
def test_caps_garbled_capacitor_fails(line):
    with pytest.raises(layout_caps.LayoutError):
        totals_of(read("layout_caps_pair.spice") + line)


def test_caps_netlist_without_capacitors_fails():
    with pytest.raises(layout_caps.LayoutError, match="no capacitor"):
        totals_of(".subckt nqc_divider_pair vss\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n")


def test_caps_main(tmp_path, capsys):
    assert layout_caps.main(["layout_caps.py", case("layout_caps_pair.spice")]) == 0
    assert "| coarse plate 9 | 21.0 | 20.5 | 0.5 |" in capsys.readouterr().out
    assert layout_caps.main(["layout_caps.py", str(tmp_path / "missing.spice")]) == 1
    assert layout_caps.main(["layout_caps.py", write(tmp_path, "empty.spice", "")]) == 1
    unbalanced = write(tmp_path, "unbalanced.spice", read("layout_caps_pair.spice") + "C99 xq_b6 vss 3f\n")
    assert layout_caps.main(["layout_caps.py", unbalanced]) == 1


# antenna report

def antenna_lines(name):
    return read(name).splitlines()


def test_antenna_clean_report():
    assert antenna_check.violations(antenna_lines("antenna_clean.log")) == []


def test_antenna_violations_counted():
    found = antenna_check.violations(antenna_lines("antenna_violations.log"))
    assert len(found) == 8
    assert found[0] == ("metal3", pytest.approx(956.593), pytest.approx(400))
    assert max(ratio for _, ratio, _ in found) == pytest.approx(997.153)
    assert min(ratio for _, ratio, _ in found) == pytest.approx(472.156)
    assert {plane for plane, _, _ in found} == {"metal3", "metal4"}


@pytest.mark.parametrize("name", ["antenna_truncated.log", "antenna_garbled.log"])
def test_antenna_damaged_report_fails(name):
    with pytest.raises(antenna_check.ReportError):
        antenna_check.violations(antenna_lines(name))


def test_antenna_no_report_fails():
    with pytest.raises(antenna_check.ReportError, match="did not run"):
        antenna_check.violations(["antenna: no gds at build/gds/nqc_divider_pair.gds"])


def test_antenna_violation_without_ratio_fails():
    lines = ["Running antenna checks.", "Antenna violation detected at plane metal2", "antennacheck finished."]
    with pytest.raises(antenna_check.ReportError, match="no ratio"):
        antenna_check.violations(lines)


def test_antenna_main(tmp_path):
    assert antenna_check.main(["antenna_check.py", case("antenna_clean.log")]) == 0
    assert antenna_check.main(["antenna_check.py", case("antenna_violations.log")]) == 1
    assert antenna_check.main(["antenna_check.py", str(tmp_path / "missing.log")]) == 1


# varactor taps, on GDS files drawn here from the rectangles in each case

def gds_from(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    with open(case(name)) as file:
        for line in file:
            words = line.split("#")[0].split()
            if not words:
                continue
            layer, datatype = (int(part) for part in words[0].split("/"))
            x1, y1, x2, y2 = (float(word) for word in words[1:])
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / (os.path.splitext(name)[0] + ".gds")
    layout.write(str(path))
    return str(path)


def test_varactor_taps_contacted(tmp_path):
    found = varactor_taps.varactors(gds_from("varactor_contacted.txt", tmp_path))
    assert len(found) == 2
    assert sorted(sorted(counts) for _, counts in found) == [[1, 1], [1, 2]]
    assert varactor_taps.main(["varactor_taps.py", gds_from("varactor_contacted.txt", tmp_path), "2"]) == 0


def test_varactor_taps_uncontacted_fails(tmp_path, capsys):
    path = gds_from("varactor_uncontacted.txt", tmp_path)
    assert varactor_taps.main(["varactor_taps.py", path]) == 1
    assert "(12.00, 1.50) um has a tap without licon" in capsys.readouterr().out


def test_varactor_taps_count_and_absence_fail(tmp_path):
    assert varactor_taps.main(["varactor_taps.py", gds_from("varactor_contacted.txt", tmp_path), "3"]) == 1
    assert varactor_taps.main(["varactor_taps.py", gds_from("varactor_none.txt", tmp_path)]) == 1


def test_varactor_taps_unreadable_gds_fails(tmp_path):
    assert varactor_taps.main(["varactor_taps.py", str(tmp_path / "missing.gds")]) == 1
    assert varactor_taps.main(["varactor_taps.py", write(tmp_path, "text.gds", "not a layout\n")]) == 1
