* tk_bank coarse-tune capacitor bank
.subckt tk_bank tank_p tank_n code0 code1 code2 code3 vdd vdig vss

* fixed tank capacitance
* 19.33 um: 759 fF a side, balances f(0) at ss against f(15) at ff, bottom plate (c1) on vss
XCFP tank_p vss sky130_fd_pr__cap_mim_m3_1 w=19.33 l=19.33
XCFN tank_n vss sky130_fd_pr__cap_mim_m3_1 w=19.33 l=19.33

* Bit k holds 2^k units. A unit is one MIM a side, top plate (c0) on the switch node and bottom
* plate on the tank, with 12.5 um of switch. Each MIM is a separate instance, so units mismatch
* independently.
* 3.82 um unit MIM: 31.5 fF, a step of about 25 fF a side at tt and 1.44 % at ss with its edge term
* switch in two mirrored halves, so a and b carry the same junction and the tank stays balanced
* 12.5 um a unit: 85 ohm at ss_70c, 0.1 mS of bank loss at code 15, 6 fF on each off node
* The u node holds an off unit's plates at vdd, so the swing never takes them below vss, and
* grounds them under an on switch. The resistors keep the drivers off the tank.
* 38 kOhm for bits 0 and 1: about 0.01 mS a node when off
* 19 kOhm for bits 2 and 3: their plates settle within a few ns of a code change
* minimum drivers on u: a few kOhm, small beside the resistors

* bit 0
XCP0_0 a0 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMSA0 a0 code0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=2 ad=0.9062 as=1.812 pd=6.83 ps=13.66
XMSB0 b0 code0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=2 ad=0.9062 as=1.812 pd=6.83 ps=13.66
XRA0 a0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB0 b0 u0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU0 vdd codeb0 u0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 u0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0 code0 vss vss vdig vdig codeb0 sky130_fd_sc_hd__inv_1

* bit 1
XCP1_0 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP1_1 a1 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMSA1 a1 code1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 nf=4 ad=1.812 as=2.719 pd=13.66 ps=20.49
XMSB1 b1 code1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 nf=4 ad=1.812 as=2.719 pd=13.66 ps=20.49
XRA1 a1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRB1 b1 u1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XMU1 vdd codeb1 u1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 u1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 code1 vss vss vdig vdig codeb1 sky130_fd_sc_hd__inv_1

* bit 2
XCP2_0 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_1 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_2 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCP2_3 a2 tank_p sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XCN2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82
XMSA2 a2 code2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=8 ad=3.625 as=4.531 pd=27.32 ps=34.15
XMSB2 b2 code2 a2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=8 ad=3.625 as=4.531 pd=27.32 ps=34.15
XRA2 a2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB2 b2 u2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU2 vdd codeb2 u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 u2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2 code2 vss vss vdig vdig codeb2 sky130_fd_sc_hd__inv_1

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
XMSA3 a3 code3 b3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47
XMSB3 b3 code3 a3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47
XRA3 a3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRB3 b3 u3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XMU3 vdd codeb3 u3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 u3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3 code3 vss vss vdig vdig codeb3 sky130_fd_sc_hd__inv_1

* wire-load estimate: unit bottom plates and tank bus
* metal3 0.2 um past each unit, 12.4 aF/um2 and 41 aF/um, 15 units a side, and 6 fF of bus
CBP tank_p vss 20.7f
CBN tank_n vss 20.7f

* wire-load estimate: switch-node routing, 0.3 fF a unit
CWA0 a0 vss 0.3f
CWB0 b0 vss 0.3f
CWA1 a1 vss 0.6f
CWB1 b1 vss 0.6f
CWA2 a2 vss 1.2f
CWB2 b2 vss 1.2f
CWA3 a3 vss 2.4f
CWB3 b3 vss 2.4f
.ends tk_bank
