* tk_bank coarse-tune capacitor bank
.subckt tk_bank tank_p tank_n code0 code1 code2 code3 bias_en vdd vdig vss

* fixed tank capacitance, bottom plate (c1) on vss
* 17.84 um: 637 fF a side, centres the tuning range on 2.45 GHz with the whole LO's load (extracted)
XCFP tank_p vss sky130_fd_pr__cap_mim_m3_1 w=17.84 l=17.84
XCFN tank_n vss sky130_fd_pr__cap_mim_m3_1 w=17.84 l=17.84

* Bit k holds 2^k units, one MIM a side each, so units mismatch independently and the code is
* monotonic. 3.82 um unit MIM: 29 fF, largest step 1.49 % (ss_0c, extracted). 14.5 um of switch a
* unit, five fingers a b a b a: 0.095 mS of loss at code 15, ss_70c. An off unit's plates sit at vdd
* through u, so the swing never takes them below vss; an on unit's sit at x.

* bias level x, 6 % of vdd while bias_en is high, above the tank's common-mode ripple
* 95 kOhm over 5 kOhm plus XEN: about 7 uA from vdd awake
XR1A vdd r1a vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1B r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1C r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1D r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1E r1d x vss sky130_fd_pr__res_high_po w=0.35 l=20
XR2 x xs vss sky130_fd_pr__res_high_po w=0.35 l=5.3
* enable, 2 um: a few hundred ohms, small beside XR2
XEN xs bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* asleep x rests at vdd, so after a wake the on plates come down from above and never dip below vss
XPU x bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* 170 fF: holds x, and the code inverters' sources on it, against the bias_en edge
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=19

* well bias pw, 9.7 % of vdd while bias_en is high, from a divider of its own so that a code change
* that moves x does not move the off units' junctions; asleep R1W holds it at vdd with no current
* 95 kOhm over 9.85 um plus XEW, about 7 uA from vdd awake
XR1WA vdd r1wa vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1WB r1wa r1wb vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1WC r1wb r1wc vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1WD r1wc r1wd vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1WE r1wd pw vss sky130_fd_pr__res_high_po w=0.35 l=20
XR2W pw ws vss sky130_fd_pr__res_high_po w=0.35 l=9.85
* enable at the divider's foot, 2 um as XEN
XEW ws bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0
XCP0_0 a0 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS0 a0 g0 b0 pw sky130_fd_pr__nfet_01v8_lvt w=14.5 l=0.15 nf=5 ad=2.5955 as=2.5955 pd=4.69 ps=4.69
XRA0 a0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB0 b0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU0 vdd codeb0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 u0 code0 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code inverter, minimum devices on vdig, low level x
XIN0 codeb0 code0 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 codeb0 code0 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gate driver, minimum, low level x: the gate's ripple above vdig stays under 1.95 V across it
XGN0 g0 codeb0 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP0 g0 codeb0 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
XCP1_0 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP1_1 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS1 a1 g1 b1 pw sky130_fd_pr__nfet_01v8_lvt w=29 l=0.15 nf=10 ad=5.191 as=5.191 pd=9.38 ps=9.38
XRA1 a1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB1 b1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU1 vdd codeb1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 u1 code1 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 codeb1 code1 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 codeb1 code1 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN1 g1 codeb1 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 g1 codeb1 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
XCP2_0 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_1 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_2 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_3 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMS2 a2 g2 b2 pw sky130_fd_pr__nfet_01v8_lvt w=58 l=0.15 nf=20 ad=10.382 as=10.382 pd=18.76 ps=18.76
XRA2 a2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB2 b2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU2 vdd codeb2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 u2 code2 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 codeb2 code2 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 codeb2 code2 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN2 g2 codeb2 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2 g2 codeb2 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
XMS3 a3 g3 b3 pw sky130_fd_pr__nfet_01v8_lvt w=116 l=0.15 nf=40 ad=20.764 as=20.764 pd=37.52 ps=37.52
XRA3 a3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB3 b3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU3 vdd codeb3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 u3 code3 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 codeb3 code3 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 codeb3 code3 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN3 g3 codeb3 x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP3 g3 codeb3 vdig vdig sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tk_bank
