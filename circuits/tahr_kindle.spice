* tahr_kindle wake-up LO
.subckt tahr_kindle vdd vss vdig tank_p tank_n lo_p lo_n en code0 code1 code2 code3 ibias vthr ready

* negative conductance and bias
Xpair tank_p tank_n lo_p lo_n ibias nbias bias_en bias_en_b boost_b vdig vss tk_pair

* coarse tune
Xbank tank_p tank_n code0 code1 code2 code3 bias_en vdd vdig vss tk_bank

* amplitude chain on the gated rail
Xhdr vaux hdr_b vdig tk_header
Xdet lo_p lo_n vthr env ref nbias sleep vaux vss tk_envdet
Xcmp env ref cmp nbias sleep vaux vss tk_comp

* wake control on vdig; no search yet, so busy and rearm sit on vss
Xctrl en cmp vss vss ready flag hdr_b bias_en bias_en_b boost_b sleep vdig vss tk_ctrl

.ends tahr_kindle
