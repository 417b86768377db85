# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic runs of the benches in
`benches/` through `signoff sim`, unless a scratch deck is named.

## Pair and bias

**Amplitude and power set by the drains bottoming out.** With a fixed gate bias from a plain diode replica,
the swing grew until the drains reached about vdd below and above the rail at any bias that started. A
scratch transient at tt gave 1.35 to 1.4 V at the mixer gates and 1.1 to 1.3 mW for the pair alone, even at a
bias with a start-up ratio of only 1.1. Lowering the run bias did not lower either. Fix: the replica is two
sense fingers on the pair gates whose drains are the bias node, so the mirrored current sets the pair's
average current whatever the swing.

**Squegging of the current-held bias.** With C_c at 10.5 x 10.5 um (alpha about 0.84 at ff_0c) the amplitude
swung with a period of about 9 ns at ff_0c, because the amplitude now feeds back into the bias. Fix: C_c of
8 x 8 um; 9.5 um was the last size that held. It also showed in the trim bench as a 1.57 % step between codes
1 and 2 at ff_0c, which went away with the smaller C_c.

**Sense fingers with their own coupling.** Sense gates given their own small coupling capacitors and biased
straight from the bias node squegged worse. Fix: the sense fingers sit on the pair gates.

**Diode replica beside the sense fingers.** Stable, but it cost about 0.35 mW more at tt. Dropped.

**Slow vdig mirror.** A pfet_01v8 mirror at L = 0.5 to 1 um took 15 ns or more to slew its gate node. Fix:
L = 0.25 um, which keeps that node near 45 fF and slews in about 2 ns.

**Threshold of the short pair device.** nfet_01v8_lvt at L = 0.15 um has V_T of about 0.57 V at tt and
0.64 V at ss, not the long-channel 0.43 V, so the gate bias sits at 0.62 to 0.80 V, above vdd at ss. The
sizing uses the short-channel tables.

**Missing overlap capacitance.** The kit's operating-point capacitances leave out the overlap capacitance,
about half of C_gg in weak inversion, which made alpha look larger than the .ac run showed. Fix: the gm/ID
tables add it back, and a test compares the tables' alpha with an .ac run.

## Bank

**Unequal switch loading started the tank with no seed.** With one switch per bit, not mirrored, the bank
loaded tank_p and tank_n unequally, and a run with no seed started by 32 ns. Fix: each bit's switch is two
mirrored halves.

**Bank loss at ss_70c, code 15.** 0.1013 mS, over the 0.10 mS budget. Fix: switch widened from 12 to 12.5 um
per unit.

**Bank coverage budget.** With this pair's small capacitance (45 to 75 fF a side with the mixer load, against
260 fF budgeted) the tank is almost all MIM, and the MIM corners move every code's frequency together. The
trim bench gives f(0) = 2.511 GHz at ss_70c (budget 2.52) and f(15) = 2.387 GHz at ff_0c (budget 2.38) with a
largest step of 1.44 %. Every sweep of unit size, switch width and fixed MIM landed on one trade: the two
range margins add up to about 11 x (largest step - 1.5) %. Still open. The trim row (best code within 1 %)
and the monotonic row are met at every corner. Two ways out are known: the tank wiring, not yet carried by
any block, replaces MIM that follows the corners, and a MOS capacitor for part of the fixed capacitance met
all three budgets in a scratch run but converts amplitude to phase.

## Detector, comparator and header

**Ready set 1.9 ns after enable with no amplitude.** vaux rising pulled the floating comparator output up to
0.9 V while sleep had already released the output clamp. Fix: the clamp releases about 20 ns after sleep
falls, through an RC of kit resistors and a MIM.

**Clamping the comparator output to vss made it worse.** The input device on the ref side conducted
backwards and pulled the tail to 40 mV. On release the tail kicked env up by about 50 mV and lowered the trip
for a moment. Fix: the clamp shorts the output to the tail, which is the comparator's own low state.

**Comparator tail out of saturation at ss_0c.** It had 76 mV with vthr at 1.5 V. Fix: vthr of 1.6 V, with
the replica gates taken from vthr directly.

**Trip drift with temperature.** The peak detector's loss scales with temperature and moved the trip by
22 mV from 0 to 70 C. Fix: the replica runs at four times the detector's current density, and the drift is
now 8 mV or less.

**m= on kit MOSFETs.** In these models m= scales the mismatch but not the current. Fix: separate instances.

**Trip sigma of 14.7 mV,** over the 12 mV target. Fix: two replica followers a side and a 16/2 input pair.
Sigma is now 7.7 mV over 20 samples at tt.

**A trip read late by the bench.** The first ramp rose 1.2 mV/ns at the gates against a comparator lag of
about 30 ns, so the trip read about 20 mV high, which flatters the never-early rows. Fix: a 5 uA tail and a
ramp of 0.33 mV/ns through the trip region.

**Wake glitch of 0.59 V at ff_70c.** The larger input pair's gate capacitance dragged the tail up at wake.
Fix: a 200 fF MIM on the tail; the peak is now 0.39 V or less, 0.5 V under the ready register's clock
threshold.

**Header leakage.** The header at L = 0.15 um leaked 76 nA at ff_70c. Fix: L = 0.3 um, which leaks
picoamperes.

## Benches

**Differential vectors in control-mode measures.** `meas` rejected `v(tank_p,tank_n)`. Fix: measure a vector
made with `let`.

**Loop counters lost across analyses.** Vectors made with `let` belong to the current plot, so a counter made
before `op` was gone after it. Fix: the probe bisection keeps its state in `set` variables and loops with
`repeat`.
