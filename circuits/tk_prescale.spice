* tk_prescale LO prescaler
.subckt tk_prescale lo_p lo_n en_b gate clr q0 q1 vdig vss

* supply gates, en_b low = on: vq for the limiter, which runs whenever the block is on, and vp for the
* clock gate and the divider, which start and stop with the gate
* On one shared supply the divider's current at half the LO rate made every other clock edge weak at
* the slow corner, and its step when the gate opened moved the limiter's thresholds for a few cycles.
* l 0.25 for the off leakage; w for a drop under 40 mV at ss (vp 35 mV while counting)
XMHQ vq en_b vdig vdig sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMH vp en_b vdig vdig sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* outputs held low while off, minimum size
XMQ0 q0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ1 q1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input coupling, bottom plate (c1) on the limiter side, away from the tank
* 1.5 x 1.5: about 5 fF against under 2 fF of gate, so about 0.7 of the LO reaches the gate
XCP lo_p in_p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCN lo_n in_n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* limiter: one chain a side, alike up to and with the clock gate, so that lo_p and lo_n carry equal
* loads off and running; the lo_n chain's gate output is left open
* Three lvt common-source stages with current-source loads, then two inverters. A self-biased CMOS
* inverter stacks both thresholds and had a gain near 1 at 2.45 GHz with vdig at 1.6 V (ss_70c).

* bias replica: a gain stage with its drain on its gate sets the gain stages' gate bias
XNR rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR rep vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 110 kOhm from the replica: high pass near 0.3 GHz with the coupling
XRB1P rep in_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XRB1N rep in_n vss sky130_fd_pr__res_high_po w=0.35 l=100

* first stage
* lvt nfet at minimum for the least gate load on the tank; the load pfet, gate on vss, at l 0.3 sets
* the stage current
XN1P a_p in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1P a_p vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1N a_n in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1N a_n vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second and third stages, coupled and biased alike
* 2 x 2: 8 fF against under 2 fF of gate, 0.8 of the swing passes
XC2P a_p a2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRB2P rep a2_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XN2P b_p a2_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2P b_p vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2N a_n a2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRB2N rep a2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XN2N b_n a2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2N b_n vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

XC3P b_p b2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRB3P rep b2_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XN3P c_p b2_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3P c_p vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3N b_n b2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRB3N rep b2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XN3N c_n b2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3N c_n vss vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fourth stage to the rails: an inverter coupled and self-biased at its own threshold, so that the
* clock keeps its duty cycle whatever the gain stages' offsets
* 2.5 x 2.5: 12 fF against about 4 fF of gate; n:p 1:2 for a mid-rail threshold
XC4P c_p c2_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XN4P d_p c2_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP4P d_p c2_p vq vq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR4P c2_p d_p vss sky130_fd_pr__res_high_po w=0.35 l=100
XC4N c_n c2_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XN4N d_n c2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP4N d_n c2_n vq vq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR4N c2_n d_n vss sky130_fd_pr__res_high_po w=0.35 l=100

* fifth stage, the same inverter uncoupled: it shares the fourth's threshold, so it keeps the duty
* cycle and gives the clock gate full swing
XN5P e_p d_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5P e_p d_p vq vq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN5N e_n d_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5N e_n d_n vq vq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* gate latch: gate passes while e_p is low and is held while e_p is high, so the clock gate passes
* whole clock pulses only and the window counts the LO edges that fall inside it, whatever the phase
* of gate against the LO; without it the window lost a cycle at each end at ss_0c
* A clocked inverter, held for half an LO period on its own node, and an inverter; minimum size.
* f_p, the complement of e_p at full swing, clocks its nfet side.
XNFP f_p e_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPFP f_p e_p vq vq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNFN f_n e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPFN f_n e_n vq vq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPLP gi_p gate vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPKP gb_p e_p gi_p vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNKP gb_p f_p gj_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNLP gj_p gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNQP gl_p gb_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPQP gl_p gb_p vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPLN gi_n gate vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPKN gb_n e_n gi_n vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNKN gb_n f_n gj_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNLN gj_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNQN gl_n gb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPQN gl_n gb_n vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock gate: clk = e_p and the latched gate, parked low while gate is low
* The toggle needs about 120 ps in each clock phase at ss_0c; lvt nfets keep the gate's threshold
* near the inverters' so that the duty cycle holds.
XNGA clkb e_p ng vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNGB ng gl_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPGA clkb e_p vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPGB clkb gl_p vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNDA dummy e_n nd vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNDB nd gl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDA dummy e_n vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDB dummy gl_n vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNCK clk clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPCK clk clkb vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* q0: true single-phase toggle on each rising clk, its output x0 fed back as its input
* A runt clock, from the gate latch caught at an edge, can leave x0 between the rails; the keeper
* settles it to one of them, and each full clock period rebuilds the dynamic nodes ta and tb from x0,
* so a runt costs at most one count.
* lvt nfets and 1.68 um pfets: a static master-slave toggle of standard devices missed edges at ss_70c
* x0 rises only while tb is low, within the clock's high half: tb's pull-down and x0's pull-up are
* twice the rest, or the first edge after a long gate-low stalled at ss_0c
XPT1 t1 x0 vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPT2 ta clk t1 vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNT1 ta x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT3 tb clk vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNT2 tb ta t2 vss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88
XNT3 t2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88
XPT4 x0 tb vp vp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNT4 x0 clk t3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNT5 t3 tb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* keeper: a small inverter and a long feedback inverter hold x0, so the toggle's output stays light
XNKI xb0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKI xb0 x0 vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNKF x0 xb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKF x0 xb0 vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clear, against the keeper only, since clk is parked low while gate is low
XNX0 x0 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* q0 to the pin, sized for an hd input and 5 fF, and its complement for the second stage's clock
XNO0 q0 xb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPO0 q0 xb0 vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNQB q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPQB q0b q0 vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clear, inverted for the second stage's master
XNCL clr_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCL clr_b clr vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* q1: static master-slave toggle on each falling q0, master open while q0b is low
* Clear forces mb1 and s1 high, the state q1 = 0 in either clock phase, so it needs no clock and leaves
* no toggle pending. At half the LO rate static latches of standard devices near minimum keep up.
* master: clocked inverter from qi1
XPI1 pi1 qi1 vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPJ1 m1 q0b pi1 vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNJ1 m1 q0 ni1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI1 ni1 qi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA1 mb1 m1 na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNC1 na1 clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA1 mb1 m1 vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC1 mb1 clr_b vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master keeper, closed while q0b is high
XNF1 mf1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPF1 mf1 mb1 vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK1 mf1 q0b m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK1 mf1 q0 m1 vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave: mb1 into s1 while q0b is high
XNS1 mb1 q0b s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPS1 mb1 q0 s1 vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB1 qi1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XND1 qi1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 qi1 s1 nb1 vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPD1 nb1 clr vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* slave keeper, closed while q0b is low
XNE1 sf1 qi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPE1 sf1 qi1 vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNL1 sf1 q0 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPL1 sf1 q0b s1 vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output to the pin
XNO1 q1 sf1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPO1 q1 sf1 vp vp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends tk_prescale
