* tk_ctrl wake control
.subckt tk_ctrl en cmp busy rearm ready flag hdr_b bias_en bias_en_b boost_b sleep vdig vss

* enable input buffer
Xbuf_en en vss vss vdig vdig en_i sky130_fd_sc_hd__buf_1

* wake latch: cleared at once while en is low, set while en is high and slept is high
Xwake vdig slept en_i vss vss vdig vdig wake sky130_fd_sc_hd__dlrtp_1

* minimum sleep timer: late snaps high with wake and decays through the resistors once wake falls
* slept rises only when late has fallen under the nor's threshold, 9 to 18 ns after wake fell over
* the corners, so a short en-low is stretched until the detector's tie and the comparator's clamp
* have reset (3 to 4 ns at tt). The resistors end on wake, so no current flows awake.
Xinv_tmr wake vss vss vdig vdig wake_b sky130_fd_sc_hd__inv_1
* 1 um pull-up, far stronger than the string, so a short wake restarts the timer in full
XMTP late wake_b vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 280 kOhm against 32 fF and the string's own capacitance
XRT1 late tmr1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRT2 tmr1 tmr2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRT3 tmr2 wake vss sky130_fd_pr__res_high_po w=0.35 l=100
XCT late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xslept wake late vss vss vdig vdig slept sky130_fd_sc_hd__nor2_1

* sleep controls: header gate, detector and comparator clamps
Xinv_hdr wake vss vss vdig vdig hdr_b sky130_fd_sc_hd__inv_2
Xnand_slp rearm wake vss vss vdig vdig sleep sky130_fd_sc_hd__nand2b_1

* pair bias enable, both senses
Xbuf_bias wake vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
Xinv_bias wake vss vss vdig vdig bias_en_b sky130_fd_sc_hd__inv_1

* amplitude flag: set on the first rising cmp after a wake
Xff_flag cmp vdig wake vss vss vdig vdig flag_q sky130_fd_sc_hd__dfrtp_1
Xbuf_flag flag_q vss vss vdig vdig flag sky130_fd_sc_hd__buf_1

* ready: set on a rising cmp while awake and not busy
Xand_arm busy wake vss vss vdig vdig arm sky130_fd_sc_hd__and2b_1
Xff_rdy cmp vdig arm vss vss vdig vdig rdy_q sky130_fd_sc_hd__dfrtp_1
Xbuf_rdy rdy_q vss vss vdig vdig ready sky130_fd_sc_hd__buf_2

* boost from a wake until the amplitude flag
Xnand_bst flag_q wake vss vss vdig vdig boost_b sky130_fd_sc_hd__nand2b_1

.ends tk_ctrl
