* tk_comp five-transistor comparator
.subckt tk_comp inp inn out nbias sleep vaux vss

* input pair, 32 um2 each: 1 mV Vt sigma; w/l 8 keeps Vgs low for the tail's headroom
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* mirror load
* 8/2: 1.5 mV Vt sigma, leaves 0.4 V on the mirror node at ss_0c
XM3 mirror mirror vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 out mirror vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail from nbias, 5 uA: decides in 12 ns at 20 mV overdrive
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail cap, 200 fF
* env and ref jump from 0 to ~0.8 V at wake and the pair's Cgs drags the tail, and out with it, up to
* 0.6 V; this keeps the peak below 0.4 V, well under the flop's 0.8 V clock threshold
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sleep clamp, out shorted to the tail at once when sleep rises and until ~20 ns after it falls
* vaux lifts the floating output at wake and the tail takes that long to settle; out = tail is the
* comparator's own low state, so release disturbs neither the tail nor env and ref
XRD1 sleep hold1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD2 hold1 hold vss sky130_fd_pr__res_high_po w=0.35 l=100
XCD hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* A diode from sleep charges hold within a ns, so a short sleep clears a high output before the
* next wake. Without it, after a 5 ns sleep at ff the output stayed high into the wake and gave the
* ready register no edge, and after the next 10 ns sleep it rose with 3 mV at the gates.
XMDC sleep sleep hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* w 1: carries the whole tail current at half gate drive
XM6 out hold tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tk_comp
