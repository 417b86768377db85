* tk_ctrl wake control
.subckt tk_ctrl en cmp ready hdr_b bias_en bias_en_b boost_b sleep vdig vss

* enable input buffer
Xbuf_en en vss vss vdig vdig en_i sky130_fd_sc_hd__buf_1

* sleep controls: header gate, detector and comparator clamps
Xinv_hdr en_i vss vss vdig vdig hdr_b sky130_fd_sc_hd__inv_2
Xinv_slp en_i vss vss vdig vdig sleep sky130_fd_sc_hd__inv_2

* pair bias enable, both senses
Xbuf_bias en_i vss vss vdig vdig bias_en sky130_fd_sc_hd__buf_2
Xinv_bias en_i vss vss vdig vdig bias_en_b sky130_fd_sc_hd__inv_1

* sticky ready: set on a rising cmp, cleared while en is low
Xff_rdy cmp vdig en_i vss vss vdig vdig rdy_q sky130_fd_sc_hd__dfrtp_1
Xbuf_rdy rdy_q vss vss vdig vdig ready sky130_fd_sc_hd__buf_2

* boost from enable until ready
Xnand_bst rdy_q en_i vss vss vdig vdig boost_b sky130_fd_sc_hd__nand2b_1

.ends tk_ctrl
