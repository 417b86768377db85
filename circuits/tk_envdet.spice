* tk_envdet amplitude detector with common-mode replica
.subckt tk_envdet lo_p lo_n vthr env ref nbias sleep vaux vss

* threshold string, 18 equal units from vthr
* replica gates three units below vthr, detector gates one unit further; equal units keep the ratio
* The three units keep env and ref low enough for the comparator's input pair at ss_0c, and the
* comparator's clamped output, which sits at its tail, well under the ready register's clock threshold.
XR1 vthr s1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR3 s2 rtap vss sky130_fd_pr__res_high_po w=0.35 l=100
XR4 rtap dtap vss sky130_fd_pr__res_high_po w=0.35 l=100
XR5 dtap s5 vss sky130_fd_pr__res_high_po w=0.35 l=100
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

* gate bias, 100 kOhm: corner near 30 MHz with the coupling cap
XBP dtap gate_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XBN dtap gate_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XBR1 rtap rgate vss sky130_fd_pr__res_high_po w=0.35 l=100
XBR2 rtap rgate vss sky130_fd_pr__res_high_po w=0.35 l=100

* coupling, bottom plate on the lo side
* The replica gate takes one cap from each side, so the swing cancels there and a common-mode
* step (vdd or the mixer bias coming up after en) reaches env and ref alike.
* 4.5 x 4.5 um: 41 fF against ~13 fF at the gate, gain near 0.75; 41 fF of replica load a side
XCP gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCRP rgate lo_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCRN rgate lo_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* wire-load estimate: bottom plates (12 aF/um2, 41 aF/um) and route
CWP lo_p vss 2f
CWN lo_n vss 2f

* peak followers in an isolated p-well, bulk on the source
* 6/0.3 nfet_01v8: about 3.7 mV Vt sigma against ~13 fF on the gate with its bias resistor
* The p-well tie keeps every terminal pair under 1.95 V while the gate rides 2 V above vss at boost
* amplitude.
XFP vaux gate_p env env sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XFN vaux gate_n env env sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica followers, the same two devices and current, so env and ref rise and droop alike
XFR1 vaux rgate ref ref sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XFR2 vaux rgate ref ref sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire-load estimate: p-well to deep n-well junction of each follower pair, the deep n-well on vaux
CPWE env vaux 3f
CPWR ref vaux 3f

* sinks from nbias, six units of ~0.9 uA a side
* Equal on both sides, so env and ref droop alike after a common-mode step. Six units let ref
* shed the kick that vaux gives the gates at wake within a few ns, at about 12 mV of droop a cycle.
XSE1 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE2 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE3 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE4 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE5 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE6 env nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR1 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR3 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR4 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR5 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR6 ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep tie, env to ref
XTIE env sleep ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tk_envdet
