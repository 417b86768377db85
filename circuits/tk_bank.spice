* tk_bank coarse-tune capacitor bank
.subckt tk_bank tank_p tank_n code0 code1 code2 code3 vdd vdig vss

* fixed tank capacitance, bottom plate (c1) on vss
* 17.84 um: 637 fF a side, centres the tuning range on 2.45 GHz with the whole LO's load (extracted)
XCFP tank_p vss sky130_fd_pr__cap_mim_m3_1 w=17.84 l=17.84
XCFN tank_n vss sky130_fd_pr__cap_mim_m3_1 w=17.84 l=17.84

* Bit k holds 2^k units. A unit is one MIM a side, top plate (c0) on the switch node and bottom
* plate on the tank, with 14.5 um of switch. Each MIM is a separate instance, so units mismatch
* independently.
* 3.82 um unit MIM: 29 fF, largest step 1.49 % (ss_0c) on the extracted bank
* switch drawn as five 2.9 um fingers a unit, a b a b a b, so a and b carry the same junction
* 14.5 um a unit: 0.095 mS of bank loss at code 15, ss_70c, with the drawn wiring
* The u node holds an off unit's plates at vdd, so the swing never takes them below vss, and
* grounds them under an on switch. The resistors keep the drivers off the tank.
* 38 kOhm for bits 0 and 1: about 0.01 mS a node when off
* 19 kOhm for bits 2 and 3: their plates settle within a few ns of a code change
* minimum drivers on u: a few kOhm, small beside the resistors
* code inverter from minimum devices on vdig: it drives one 0.42 um gate

* bit 0
XCP0_0 a0 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS0 a0 code0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=0.15 nf=5 ad=2.5955 as=2.5955 pd=4.69 ps=4.69
XRA0 a0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB0 b0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU0 vdd codeb0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 u0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 codeb0 code0 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
XCP1_0 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP1_1 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS1 a1 code1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=29 l=0.15 nf=10 ad=5.191 as=5.191 pd=9.38 ps=9.38
XRA1 a1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB1 b1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU1 vdd codeb1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 u1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 codeb1 code1 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
XCP2_0 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_1 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_2 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_3 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS2 a2 code2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=58 l=0.15 nf=20 ad=10.382 as=10.382 pd=18.76 ps=18.76
XRA2 a2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB2 b2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU2 vdd codeb2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 u2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 codeb2 code2 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3
XCP3_0 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_1 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_2 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_3 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_4 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_5 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_6 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP3_7 a3 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_0 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_1 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_2 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_3 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_4 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_5 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_6 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN3_7 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS3 a3 code3 b3 vss sky130_fd_pr__nfet_01v8_lvt w=116 l=0.15 nf=40 ad=20.764 as=20.764 pd=37.52 ps=37.52
XRA3 a3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB3 b3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU3 vdd codeb3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 u3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 codeb3 code3 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tk_bank
