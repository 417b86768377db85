* tk_envdet amplitude detector with unexcited replica
.subckt tk_envdet lo_p lo_n vthr env ref nbias sleep vaux vss

* threshold string, 18 equal units from vthr
* replica gates at vthr, detector gates 2/18 below it; equal units keep the ratio
XR1 vthr s1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2 s1 vdet vss sky130_fd_pr__res_high_po w=0.35 l=100
XR3 vdet s3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR6 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR7 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR8 s7 s8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR9 s8 s9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR10 s9 s10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR11 s10 s11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR12 s11 s12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR13 s12 s13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR14 s13 s14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR15 s14 s15 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR16 s15 s16 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR17 s16 s17 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR18 s17 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* gate bias, 100 kOhm: corner near 20 MHz with the coupling cap
XBP vdet gate_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XBN vdet gate_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRP vthr rgate_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRN vthr rgate_n vss sky130_fd_pr__res_high_po w=0.35 l=100

* coupling, bottom plate on the lo side
* 6x6 um: about 75 fF against ~7 fF at the gate, so the gain is near 0.92 whatever the cap corner
XCP gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCN gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCRP rgate_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCRN rgate_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* wire-load estimate: bottom plate (12 aF/um2, 41 aF/um) and route
CWP lo_p vss 2f
CWN lo_n vss 2f

* peak followers
* 3/0.3 nfet_01v8: 3.5 mV Vt sigma for ~3 fF of gate; lvt matches 1.6x worse
XFP vaux gate_p env vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFN vaux gate_n env vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica followers, two of the same device a side: the replica has no load limit, so it halves its Vt spread
XFRP1 vaux rgate_p ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFRP2 vaux rgate_p ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFRN1 vaux rgate_n ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFRN2 vaux rgate_n ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sinks from nbias, 2/8 units of ~0.9 uA
* replica followers run at four times the detector's current density: their extra n*Ut*ln(4) cancels
* the temperature drift of the detector's peak loss
XSE env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR1 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR3 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR4 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR5 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR6 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR7 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR8 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep tie, env to ref
XTIE env sleep ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tk_envdet
