"""The hand netlist of tk_ctrl against the Yosys netlist of rtl/ctrl.sv."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_equiv  # noqa: E402

NETLIST = os.path.join(ROOT, "circuits", "tk_ctrl.spice")
RTL = os.path.join(ROOT, "rtl", "ctrl.sv")

with open(NETLIST) as handle:
    HAND = handle.read()

# slips that change the logic, each as (what the hand netlist has, what the slip puts there)
SLIPS = {
    "boost_after_ready": ("vdig boost_b sky130_fd_sc_hd__nand2b_1", "vdig boost_b sky130_fd_sc_hd__nand2_1"),
    "ready_on_falling_cmp": ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1"),
    "ready_never_cleared": ("Xff_rdy cmp vdig en_i", "Xff_rdy cmp vdig vdig"),
    "ready_never_set": ("Xff_rdy cmp vdig en_i", "Xff_rdy cmp vss en_i"),
    "ready_set_by_en": ("Xff_rdy cmp vdig en_i", "Xff_rdy en_i vdig en_i"),
    "bias_enable_inverted": ("vdig bias_en sky130_fd_sc_hd__buf_2", "vdig bias_en sky130_fd_sc_hd__inv_2"),
    "bias_senses_swapped": ("vdig bias_en sky130_fd_sc_hd__buf_2\nXinv_bias en_i vss vss vdig vdig bias_en_b",
                            "vdig bias_en_b sky130_fd_sc_hd__buf_2\nXinv_bias en_i vss vss vdig vdig bias_en"),
    "header_on_in_sleep": ("vdig hdr_b sky130_fd_sc_hd__inv_2", "vdig hdr_b sky130_fd_sc_hd__buf_2"),
}


def test_hand_netlist_equals_yosys_netlist(tmp_path):
    assert ctrl_equiv.check(HAND, RTL, str(tmp_path))


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_a_logic_slip_is_found(slip, tmp_path):
    before, after = SLIPS[slip]
    assert HAND.count(before) == 1
    assert not ctrl_equiv.check(HAND.replace(before, after), RTL, str(tmp_path))


def test_a_cell_on_the_wrong_rail_is_refused():
    slipped = HAND.replace("Xbuf_rdy rdy_q vss vss vdig vdig", "Xbuf_rdy rdy_q vss vss vdig en_i")
    with pytest.raises(ValueError, match="VPWR on en_i"):
        ctrl_equiv.spice_to_verilog(slipped)


def test_a_transistor_in_the_control_is_refused():
    slipped = HAND.replace(".ends tk_ctrl", "M1 ready en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends tk_ctrl")
    with pytest.raises(ValueError, match="only hd cell instances"):
        ctrl_equiv.spice_to_verilog(slipped)


def test_every_port_but_the_rails_is_kept():
    verilog = ctrl_equiv.spice_to_verilog(HAND)
    header = verilog.splitlines()[1]
    assert header == "module tk_ctrl (en, cmp, ready, hdr_b, bias_en, bias_en_b, boost_b, sleep);"
    assert ".D(1'b1)" in verilog
