* mixer switch gates of one side, the load on lo_p or lo_n
.subckt mixer_load lo bias vss
* two switch gates, sources and drains at vss
XM1 vss lo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 vss lo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate bias, 20.0 kOhm at tt
XRB bias lo vss sky130_fd_pr__res_high_po w=0.35 l=19.1
.ends mixer_load
