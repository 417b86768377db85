* tk_header vaux power gate
.subckt tk_header vaux hdr_b vdig
* header, low gate = on
* w 8: 31 mV drop at 30 uA, ss_0c; l 0.3: at l 0.15 drain-induced leakage is ~80 nA at ff_70c, here pA
XMH vaux hdr_b vdig vdig sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tk_header
