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
    "boost_not_ended": ("vdig boost_b sky130_fd_sc_hd__nand2b_1", "vdig boost_b sky130_fd_sc_hd__nand2_1"),
    "boost_ends_on_ready": ("Xnand_bst flag_q wake", "Xnand_bst rdy_q wake"),
    "ready_on_falling_cmp": ("vdig rdy_q sky130_fd_sc_hd__dfrtp_1", "vdig rdy_q sky130_fd_sc_hd__dfrtn_1"),
    "ready_never_cleared": ("Xff_rdy cmp vdig arm", "Xff_rdy cmp vdig vdig"),
    "ready_never_set": ("Xff_rdy cmp vdig arm", "Xff_rdy cmp vss arm"),
    "ready_set_by_en": ("Xff_rdy cmp vdig arm", "Xff_rdy en_i vdig arm"),
    "ready_ignores_busy": ("Xff_rdy cmp vdig arm", "Xff_rdy cmp vdig wake"),
    "busy_inverted": ("Xand_arm busy wake", "Xand_arm wake busy"),
    "flag_never_cleared": ("Xff_flag cmp vdig wake", "Xff_flag cmp vdig vdig"),
    "flag_is_ready": ("Xbuf_flag flag_q", "Xbuf_flag rdy_q"),
    "rearm_ignored": ("Xnand_slp rearm wake", "Xnand_slp vss wake"),
    "rearm_stops_the_pair": ("Xinv_bias wake vss vss vdig vdig bias_en_b sky130_fd_sc_hd__inv_1",
                             "Xinv_bias sleep vss vss vdig vdig bias_en_b sky130_fd_sc_hd__buf_1"),
    "wake_without_timer": ("Xwake vdig slept en_i", "Xwake vdig vdig en_i"),
    "bias_enable_inverted": ("vdig bias_en sky130_fd_sc_hd__buf_2", "vdig bias_en sky130_fd_sc_hd__inv_2"),
    "bias_senses_swapped": ("vdig bias_en sky130_fd_sc_hd__buf_2\nXinv_bias wake vss vss vdig vdig bias_en_b",
                            "vdig bias_en_b sky130_fd_sc_hd__buf_2\nXinv_bias wake vss vss vdig vdig bias_en"),
    "header_on_in_sleep": ("vdig hdr_b sky130_fd_sc_hd__inv_2", "vdig hdr_b sky130_fd_sc_hd__buf_2"),
}

# slips in the minimum-sleep timer, which the proof cuts out and the converter checks by its shape
TIMER_SLIPS = {
    "nor_on_en": ("Xslept wake late", "Xslept en_i late"),
    "pull_up_on_wake": ("XMTP late wake_b vdig", "XMTP late wake vdig"),
    "string_to_vss": ("tmr2 wake vss sky130_fd_pr__res_high_po", "tmr2 vss vss sky130_fd_pr__res_high_po"),
    "hold_on_wake": ("XCT late vss", "XCT late wake"),
    "resistor_left_over": (".ends tk_ctrl", "XRX ready vss vss sky130_fd_pr__res_high_po w=0.35 l=1\n.ends tk_ctrl"),
}


def test_hand_netlist_equals_yosys_netlist(tmp_path):
    assert ctrl_equiv.check(HAND, RTL, str(tmp_path))


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_a_logic_slip_is_found(slip, tmp_path):
    before, after = SLIPS[slip]
    assert HAND.count(before) == 1
    assert not ctrl_equiv.check(HAND.replace(before, after), RTL, str(tmp_path))


@pytest.mark.parametrize("slip", sorted(TIMER_SLIPS))
def test_a_timer_slip_is_refused(slip):
    before, after = TIMER_SLIPS[slip]
    assert HAND.count(before) == 1
    with pytest.raises(ValueError):
        ctrl_equiv.spice_to_verilog(HAND.replace(before, after), cut=True)


def test_a_cell_on_the_wrong_rail_is_refused():
    slipped = HAND.replace("Xbuf_rdy rdy_q vss vss vdig vdig", "Xbuf_rdy rdy_q vss vss vdig en_i")
    with pytest.raises(ValueError, match="VPWR on en_i"):
        ctrl_equiv.spice_to_verilog(slipped)


def test_a_transistor_outside_the_timer_is_refused():
    slipped = HAND.replace(".ends tk_ctrl", "M1 ready en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends tk_ctrl")
    with pytest.raises(ValueError, match="only hd cell instances"):
        ctrl_equiv.spice_to_verilog(slipped)
    slipped = HAND.replace(".ends tk_ctrl", "XM1 ready en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends tk_ctrl")
    with pytest.raises(ValueError, match="outside the timer"):
        ctrl_equiv.spice_to_verilog(slipped)


def test_every_port_but_the_rails_is_kept():
    verilog = ctrl_equiv.spice_to_verilog(HAND)
    header = verilog.splitlines()[1]
    assert header == ("module tk_ctrl (en, cmp, busy, rearm, ready, flag, hdr_b, bias_en, bias_en_b, "
                      "boost_b, sleep);")
    assert ".D(1'b1)" in verilog


def test_the_logic_bench_sees_the_timer_as_a_delayed_fall():
    verilog = ctrl_equiv.spice_to_verilog(HAND)
    assert f"assign #(0, {ctrl_equiv.TIMER_FALL_NS}) late = wake;" in verilog
    assert "sky130_fd_pr__" not in verilog


def test_the_proof_cuts_the_timer_at_slept():
    verilog = ctrl_equiv.spice_to_verilog(HAND, cut=True)
    lines = verilog.splitlines()
    assert lines[1].startswith("module tk_ctrl_logic (")
    assert "  input slept;" in lines
    assert "  output wake;" in lines
    assert "late" not in verilog
