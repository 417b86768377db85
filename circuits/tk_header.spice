* tk_header vaux power gate
.subckt tk_header vaux hdr_b vdig
* header, low gate = on
* w 8 as four 2 um fingers, drains inside: 32 mV drop at 30 uA, ss_0c (extracted)
* l 0.3: at l 0.15 drain-induced leakage is ~80 nA at ff_70c, here pA
XMH vaux hdr_b vdig vdig sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.2 as=1.77 pd=1.2 ps=5.77
.ends tk_header
