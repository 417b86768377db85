"""Known answers for scripts/merge_fingers.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """* two fingers drawn mirrored, one odd finger, a capacitor
.subckt cell d g s
X0 d g s s sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 s g d s sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 d g s s sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 d s sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 d g 1.5e-16
.ends cell
"""


def test_fingers_on_the_same_nets_become_one_device():
    out, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (3, 2)
    merged = [line for line in out if line.startswith("X0 ")][0].split()
    assert merged[1:5] == ["d", "g", "s", "s"]
    fields = dict(tok.split("=") for tok in merged[6:])
    assert float(fields["w"]) == 4 and float(fields["nf"]) == 2
    # X1 is turned round: its source-side 0.33 joins X0's drain side
    assert float(fields["ad"]) == pytest.approx(0.66)
    assert float(fields["as"]) == pytest.approx(0.95)
    assert float(fields["ps"]) == pytest.approx(6.95)


def test_other_lines_pass_unchanged():
    out, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert "C0 d g 1.5e-16\n" in out
    assert "X3 d s sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n" in out
    assert out.index(".ends cell\n") == len(out) - 1


def test_a_finger_without_its_areas_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"])


def test_a_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
