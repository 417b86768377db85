* tk_pair tail-less cross-coupled pair with current-regulated gate bias
.subckt tk_pair tank_p tank_n lo_p lo_n ibias nbias bias_en bias_en_b boost_b vdig vss

* cross-coupled pair, 12 fingers of 2 um
* W=24: ratio 2.9 boost and 2.0 run at ss_70c, 47 fF a side with its coupling
XM1 tank_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XM2 tank_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* gate coupling, bottom plate (c1) on the drain
* 7 x 7: 102 fF, alpha 0.66 (ff) to 0.72 (ss) on the extracted core, gneg ratio 2.65 at worst (ss_70c)
* Keep C_c small: it slows the gate bias against the envelope. At 8 x 8 the extracted core's bias
* loop rang after the boost-to-run step (decay ratio 0.80 at ff_0c, code 0); at 10.5 x 10.5 it squegged.
XCC1 gate_p tank_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCC2 gate_n tank_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* gate bias resistors
* 10 kOhm: 0.03 mS differential loss, 1.7 ns gate time constant
XRB1 bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=9
XRB2 bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=9

* sense replica, one pair finger on each gate
* Its drains take the bias current, so the pair's average current stays 12 x that of a sense
* finger whatever the gate swing: the gate bias falls as the amplitude grows.
XMS1 bias gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 bias gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO outputs, bottom plate (c1) on the drain
* 10 x 10: 206 fF, 0.87 of the swing into a 30 fF mixer gate
XCO1 lo_p tank_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCO2 lo_n tank_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias reference, 2.5 uA/um at 10 uA
* The diode closes through RNB (2 kOhm), which keeps the other blocks' mirror gates off the drain.
XMREF ibias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRNB ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=2

* mirror legs, 10 uA each, switches near minimum with vdig on their gates
XMRUN leg nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMBST legb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSWB leg boost legb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWE pgate bias_en leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vdig mirror, 1 : 6: 60 uA run, 120 uA boost into the sense fingers
* 1 : 6 in place of 1 : 5.5: the settled amplitude follows the held current, and at ff, 0 C, vdd 0.65 V,
* passives low it read 386 mV at 55 uA (wake bench, extracted core); 10 % more ibias gave 430 mV there
* L=0.25: 45 fF on pgate, so the boost leg slews it in about 2 ns
XMPD pgate pgate vdig vdig sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPO bias pgate vdig vdig sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* boost from boost_b, minimum inverter
XMIP boost boost_b vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sleep: mirror off, gate bias to vss, minimum switches
XMPU pgate bias_en vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB bias bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tk_pair
