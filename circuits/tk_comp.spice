* tk_comp five-transistor comparator with a bias-gated logic output
.subckt tk_comp inp inn out nbias sleep vaux vss

* input pair, 32 um2 each: 1 mV Vt sigma; w/l 8 keeps Vgs low for the tail's headroom
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 amp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* mirror load
* 8/2: 1.5 mV Vt sigma, leaves 0.4 V on the mirror node at ss_0c
XM3 mirror mirror vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 amp mirror vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail from nbias, 5 uA: decides in 12 ns at 20 mV overdrive
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail cap, 200 fF: holds the tail, and amp with it, under 0.4 V when env and ref jump at wake
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sleep clamp: amp shorted to the tail, its own low state, at once when sleep rises and until about
* 20 ns after it falls, while the tail settles from the wake
XRD1 sleep hold1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD2 hold1 hold vss sky130_fd_pr__res_high_po w=0.35 l=100
XCD hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* diode from sleep: charges hold within a ns, so a short sleep sets the clamp fully
XMDC sleep sleep hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* w 1: carries the whole tail current at half gate drive
XM6 amp hold tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias sense: nob (no bias) is high while the tail source has no current to give, because with no
* bias env, ref and the tail float up together and would lift amp
* sink, a copy of the tail source: 5.0 to 5.8 uA at 0.1 V over the corners
XMBS nob nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.42/8 pull-up: 0.7 to 2.1 uA, under half the sink's current; lifts nob within 10 ns with no bias
XMBP nob vss vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter on amp, pull-up cut by nob
* 1/0.15 pfets in series against a 0.42/0.15 nfet: amp threshold 0.79 V (ss_0c) to 0.91 V (ff_70c),
* well above the clamped tail
XMI1 ni nob vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ampb amp ni vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 ampb amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output gate: out rises only with amp high, the tail's current there and the clamp released
* The hold pfet sits next to out and keeps the pull-up off while vaux rises at wake, when ampb still
* lags vaux. 1/0.15 pfets in series, minimum nfets; all inputs swing rail to rail
XMO1 no1 ampb vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 no2 nob no1 vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 out hold no2 vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 out ampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO5 out nob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on sleep: clears out at once when sleep rises
XMO6 out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tk_comp
