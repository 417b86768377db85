"""The search bench's frequency table and the flow's DRC count."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import ctrl_flow  # noqa: E402
import ctrl_logic  # noqa: E402

HEADER = "# LO frequency of every code in GHz, a test table\ncode,tt,ss_0c\n"


def table(rows):
    return HEADER + "".join(f"{code},{fast:.3f},{slow:.3f}\n" for code, fast, slow in rows)


GOOD = table((code, 2.6 - 0.02 * code, 2.5 - 0.025 * code) for code in range(16))


def write(tmp_path, text):
    path = tmp_path / "lo_freq.csv"
    path.write_text(text)
    return str(path)


def test_the_project_table_reads_as_the_datasheet_gives_it():
    source, corners, values = ctrl_logic.read_lo_freq(ctrl_logic.LO_FREQ)
    assert "aadbd53" in source
    assert corners == ["tt", "ss_0c", "ss_70c", "ff_0c", "ff_70c"]
    assert values["tt"][0] == 2.625
    assert values["ss_70c"][15] == 2.103
    assert values["ff_0c"][12] == 2.444
    for name in corners:
        assert all(later < earlier for earlier, later in zip(values[name], values[name][1:]))


def test_each_value_lands_in_its_corner_and_code(tmp_path):
    _, corners, values = ctrl_logic.read_lo_freq(write(tmp_path, GOOD))
    assert corners == ["tt", "ss_0c"]
    assert values["tt"][3] == pytest.approx(2.54)
    assert values["ss_0c"][3] == pytest.approx(2.425)
    include = ctrl_logic.lo_freq_include(corners, values)
    assert "localparam int LO_CORNERS = 2;" in include
    assert 'corner_name[1] = "ss_0c";' in include
    assert "corner_freq[1][3] = 2.425;" in include
    assert "corner_freq[0][15] = 2.3;" in include


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        ctrl_logic.read_lo_freq(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("garble", ["no source line", "fifteen codes", "codes out of order", "a word",
                                    "in MHz", "a short row", "no header"])
def test_a_garbled_table_fails(tmp_path, garble):
    lines = GOOD.splitlines()
    if garble == "no source line":
        lines = lines[1:]
    elif garble == "fifteen codes":
        lines = lines[:-1]
    elif garble == "codes out of order":
        lines[3], lines[4] = lines[4], lines[3]
    elif garble == "a word":
        lines[5] = "3,fast,2.4"
    elif garble == "in MHz":
        lines[5] = "3,2540,2425"
    elif garble == "a short row":
        lines[5] = "3,2.54"
    elif garble == "no header":
        del lines[1]
    with pytest.raises(ValueError):
        ctrl_logic.read_lo_freq(write(tmp_path, "\n".join(lines) + "\n"))


def test_the_drc_count_is_read(tmp_path):
    report = tmp_path / "6_drc_count.rpt"
    report.write_text("0\n")
    assert ctrl_flow.drc_count(str(report)) == 0
    report.write_text("17\n")
    assert ctrl_flow.drc_count(str(report)) == 17


@pytest.mark.parametrize("text", ["", "\n", "none", "-1", "3 violations"])
def test_an_empty_or_garbled_drc_report_fails(tmp_path, text):
    report = tmp_path / "6_drc_count.rpt"
    report.write_text(text)
    with pytest.raises(RuntimeError):
        ctrl_flow.drc_count(str(report))


def test_a_missing_drc_report_fails(tmp_path):
    with pytest.raises(OSError):
        ctrl_flow.drc_count(str(tmp_path / "6_drc_count.rpt"))
