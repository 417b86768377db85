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

**Settled amplitude under 400 mV at ff, 0 C, vdd 0.65 V, passives low.** The crossings run of c89335a read
390 mV at the mixer gates (code 15), and `signoff sim` of the wake bench on the crossings configuration read
386 mV (code 0) and 389 mV (code 15) on a78541e. The amplitude there is set by the held current, not by
headroom: the same runs with ibias at 11 and 12 uA gave 430 and 471 mV at code 0, in proportion, while the
tank and the coupling to the mixer gates (tank 527 mV, 0.73 of it at the gates with MIM low) were as at the
locked fast corners. Since 8e2cc06 (450 mV there) the smaller C_c and the bank's on plates at x had taken
some 60 mV off it. Fix: the vdig mirror at 1 : 6 in place of 1 : 5.5 (XMPO twelve fingers, six either side of
XMPD), 60 uA run and 120 uA boost into the sense fingers. The crossing then reads 424 and 429 mV; over the
locked corners `signoff sim` of wake, gneg, step and stress gave a settled amplitude of at least 497 mV
(ss_70c, was 456), power 682 uW at tt (was 637), a gneg ratio of at least 2.75 (was 2.64), a decay ratio of
at most 0.21 and the pair's largest device voltage 1.64 V (ff_0c).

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

**Extracted core four times slower to simulate.** Magic extracts every finger as a device of its own, so the
pair and bank went from about 50 to about 190 devices, and so did the wake deck's start-up probe, a second copy
of both. The wake bench at tt took 8.5 minutes in place of 2 (one thread). The probe shared vdd, vdig and the
code pins with the oscillating core, so its nodes moved and the simulator evaluated its devices at every step.
Fix: the probe has supplies, code pins and a mixer bias of its own, which let its devices be bypassed once the
search is done (a 60 ns scratch run: 63 s shared, 37 s isolated, 26 s with no probe), and the wake bench runs
one burst and a 100 ns sleep (301 ns) in place of two bursts (551 ns). The re-wake after a sleep moved to the
rewake bench.

**Sleep power read during the comparator clamp's recharge.** The wake bench's sleep-power figure, 50 to 100 ns
after en falls, reads 360 nW at tt and 170 to 580 nW over the corners, where a scratch run at tt with en held
low from the start (schematic core, before the clamp's diode) read 1.5 nW. The clamp's hold node is still
charging from vdig through its 190 kOhm: the fast-engage diode takes it to about 1 V at once and the RC does
the rest with a time constant of about 20 ns (a scratch run at tt saving the hold node and the supply
currents). The figure is kept as printed, the sleep power a short sleep really costs; a long sleep settles to
nanowatts.

## Pair layout

The runs named here are the pair_gneg bench through `signoff sim signoff/tk_pair.toml`, on the extracted
netlist of `layout/tk_pair.py` unless `--schematic` is named, and a scratch deck where one is named.

**Less pair current on the drawn fingers at ss_70c.** At boost and the same gate bias (0.786 V) the drawn pair
took 1090 uA against 1178 uA on the schematic, and the ratio over 0.80 mS fell from 2.71 to 2.60 with the
extracted wiring capacitance taken out of the netlist (2.51 with it). The two agree at tt. A scratch deck
found that the kit's corner models treat the 12-finger instance (w=24 nf=12) and twelve single 2 um fingers
differently: 585 against 547 uA at ss_70c, 1394 against 1459 uA at ff_0c and equal at tt, at 0.786 V on the
gate and 0.65 V on the drain. The drawn pair is twelve single fingers like the sense fingers, so the extracted
netlist holds the 12 : 1 ratio that the schematic only approximates at the process corners. Fix: none in the
layout, because the margin remains (2.51 at ss_70c on the extracted pair). The schematic's figures at ss are
optimistic by this amount.

**Poly contacts too near p+ diffusion.** The pfet gate heads and the gate bar of XMPD and XMPO first sat 0.11
um from their diffusion, as on the nfets, which put the poly contact 0.19 um from p+ diffusion (Magic licon.9
with psdm.5a asks 0.235 um). Fix: a 0.16 um gap on the pfets.

**Implant gap between the reference resistor and its ring.** The psdm of the reference diode's resistor ended
0.23 um short of the ring's psdm (psdm.1 asks 0.38 um). Fix: the ring's side moved in so that the two implants
overlap.

**Pair row that was not mirror-symmetric.** The first row order (dummy, A B A B A B, sense, B A B A B A,
dummy) put XM1 at both row ends beside the dummies and XM2 next to the sense fingers, and the bias line left
the sense drain towards one side only. The extraction then gave gate_p 5.587 fF to vss against 5.461 fF for
gate_n, and the bias line coupled 0.005 fF more to gate_n. With the extracted core the null bench at tt started
the tank without its seed 1 ns after the seeded run (free_pct 10.2 %, limit 1 %). Fix: the row order dummy,
A B B A A B, sense, A B B A A B, dummy, which a half turn about the sense fingers maps onto itself with XM1
and XM2 exchanged, and a bias line across the whole row. Every capacitor on a p-side net now equals its mirror
within 0.002 fF. The two pair devices' centroids lie 0.16 um either side of the sense fingers, the nearest to a
common centroid that 2-finger units and this symmetry allow; gradients of even order still cancel.

## Bank layout

The runs named here are the bank bench through `signoff run signoff/tk_bank.toml`, the trim and null
benches through `signoff sim` (first on a copy of the models configuration that takes the drawn tk_bank and
tk_pair, later on the models configuration itself, which takes the drawn pair, bank and header), Magic's
extraction through `signoff extract signoff/tk_bank.toml`, and a scratch deck that reads the bank's
differential admittance at 2.45 GHz for every code on the extracted bank.

**Switches too far from a substrate tap.** The first draw tied the substrate only beside the drivers, and
Magic found 90 switch diffusions more than 15 um from a p tap (LU.2). Fix: a p-tap strip runs beside the
switch column on each side and joins the fixed MIMs' bottom plates on vss.

**Bank loss at ss_70c, code 15, on the extracted bank.** 0.111 mS against 0.0997 mS on the schematic with the
same devices. Magic adds 1.4 fF from each unit's top plate to its bottom plate beside the MIM device (1.85 fF
on the shared tank sheet), about 6 % more switched capacitance, and the loss rises with its square. Fix: five
2.9 um fingers a unit (14.5 um) in place of 12.5 um, which gives 0.095 mS.

**Steps that depended on the neighbouring bit.** With the switch-node lines 0.8 um apart, neighbouring lines
coupled 3.7 to 8.3 fF over their 50 to 90 um run. Bit 0 then added 15.3 fF with bit 1 off and 13.4 fF with it
on (ss_70c), so the steps alternated between 1.14 % and 1.53 %. Fix: lines 1.2 um apart, ordered bit 0, 2, 3
and 1 outward from the axis, the most even of seven orders tried. The largest step is now 1.485 % (ss_0c).

**Shorted u nodes in a trial layout.** One driver placement put bit 3's u line 5 nm from bit 1's resistor
stub, the two u nodes merged, and the admittance sweep showed an even 1.49 % largest step that the circuit did
not have. Fix: each driver's u line runs on its own resistor stub or clear of every other stub, and LVS runs
on every variant before its figures are read.

**Tank centre moved by the drawn wiring and the whole LO's load.** With the schematic's 19.33 um fixed MIM,
the extracted bank carries 49 fF a side of wiring to vss, and the trim bench now loads the tank with the
detector as the top level does. f(0) fell to 2.429 GHz at ss_70c, 0.85 % from 2.45 GHz. The drawn pair and the
detector's replica coupling then added about 20 fF of differential load. Fix: the fixed MIM is 17.87 um,
which puts the geometric centre of f(0) at ss and f(15) at ff on 2.45 GHz.

**Bank that started the tank without its seed.** With the extracted pair and bank, the null bench at tt
(code 0) started the tank without its 0.1 mV seed only 1 ns after the seeded run (free_pct 10.2 %, limit
1 %). Each unit's switch is symmetric under a half turn with a and b exchanged, but its one gate bar lay under
the b strap, the code lines ran off the axis (x = -1.2 to 1.2 um), and each switch-node line began at its
bit's first row. The extraction then gave a3 1.49 fF to code3 against 3.53 fF for b3, and code3 0.91 fF to
tank_n against 0.02 fF to tank_p; with a switch off, such a difference on a switch node reaches the tank
through the unit MIMs. A scratch run with every bank and pair capacitor replaced by the mean of itself and its
mirror gave free_pct 1e-6. Fix: a gate bar under each strap, tapped on the side its strap leaves free; each
code line a mirrored pair over the switches, run 6 um past the top row and joined in met4 below the
resistors; and the array 6 um higher, which puts the resistors 8.8 um below the bottom row, past Magic's 8 um
coupling halo (a 5 um shift left 0.012 fF between a3 and b3 to vss). The slices and all they couple to then
map onto themselves under a half turn, and the rest of the bank under the mirror: every extracted capacitor
on tank_p or an a_k equals its mirror within 0.0031 fF, and a_k and b_k carry equal junctions. The bank
bench gives 0.8 fF more differential capacitance at code 0 (ss_70c) and 0.3 fF less at code 15 (ff_0c) with
the fixed MIM at 17.84 um in place of 17.87 um.

**Bit 0 weakened by switch-node lines drawn to the top.** A first symmetric draw ran every switch-node line
on to the top row as well. Bit 0's line then ran beside bit 2's over its whole length (5.1 fF between them in
place of 2.6 fF), and bit 0's step was 14.1 fF with bit 2 off and 11.8 fF with it on, against 14.5 and
13.2 fF before (admittance sweep, ss_70c); the trim bench gave a largest step of 1.55 % (ss_70c, code 3 to
4). Fix: each line starts at its bit's first row again, which the symmetry allows to within 0.0031 fF.

**Bank coverage budget, extracted.** Still open. The trim bench on the drawn bank and pair gives f(0) =
2.508 GHz at ss_70c (budget 2.52) and f(15) = 2.393 GHz at ff_0c (budget 2.38), with a largest step of
1.485 % (ss_0c). The trim and monotonic rows are met at every corner, with the best code at most 0.40 % from
2.45 GHz. The corner spread of the tank is still set by the MIM: f(0) moves from 2.508 to 2.790 GHz between
ss_70c and ff_0c. The admittance sweep, with the rest of the tank's load taken from these trim runs, shows the
trade that remains: with the largest step held under 1.5 %, a 3.80 um unit and a 17.76 um fixed MIM meet
f(0) at every corner (2.522 GHz at ss_70c) and leave f(15) at 2.404 GHz at ff_0c. The drawn bank takes the
centred choice, both ends about 0.5 % short, which keeps 2.4 % between 2.45 GHz and either end. Closing the
budget needs capacitance on the tank that does not follow the MIM corners. On the models configuration with
the drawn pair, bank and header, after the symmetric bank, the trim bench gives f(0) = 2.490 GHz at ss_70c and
f(15) = 2.383 GHz at ff_0c, a largest step of 1.480 % (ss_0c) and the best code at most 0.51 % from 2.45 GHz
(tt). Their geometric centre is 2.436 GHz: the tank's load outside the bank has grown since the fixed MIM was
centred, and about 17.67 um would centre it again.

## Detector after review

The runs named here are the order, rewake, stress, step and trip benches through `signoff sim` on the schematic,
with the pair, bank and header as committed before this work, unless a scratch copy is named.

**Ready raised by vdd coming up after en, with no LO.** With the replica gates on a plain DC bias, vdd ramped
from 0 to 0.75 V in 1 ns, 30 ns after en, raised ready at 35 ns with 6.5 mV at the mixer gates (order, case 4,
tt). The drains follow vdd through the coil, C_o and the detector caps pass the step to both detector gates,
env rises and ref does not. Fix: the replica gate takes a coupling cap from lo_p and one from lo_n, the same
size as the detector's, so a common-mode step reaches both sides alike and the swing cancels at the replica.

**A replica that charges slower than the detector.** The first common-mode replica kept its four times higher
current density (the temperature fix above) and got a large MIM on ref so that it drooped as slowly as env. It
then rose far slower than env on the same step: the gates jumped 0.41 to 0.44 V, env rose 0.26 V and ref
0.17 V, and ready rose with 393 mV (order, case 4, tt). A peak-held node must match its twin both in rise and
in droop, and two followers at different current density can't. Fix: the replica is a copy of the detector,
the same two followers and the same sink current, and the temperature compensation by density is given up.

**Ref held high after wake.** vaux rising drags both follower gates up about 0.25 V through Cgs, and each
output holds that peak. With one 0.9 uA sink a side ref took about 40 ns to droop back, and ready came 64 ns
after en at tt (order, case 0). Fix: six sink units a side, the same on both, so the kick drains in a few ns.

**Follower gates 2.04 V above vss at boost amplitude (ff_0c, vthr 1.65 V).** The detector gates sit near vthr
and carry about 0.7 of the swing, and the lo nodes also carry a large second-harmonic common mode from the
mixer gates' nonlinear capacitance (the replica gate rode 0.25 V above its bias). Fix: the followers sit in an
isolated p-well with the bulk on the source, so the oxide sees the gate against its own channel. The gates
still reach about 2 V against vss, which the stress bench prints.

**Comparator squeezed at ss_0c.** With the body effect gone, env and ref sat about 0.2 V higher, the input
pair's drains had too little room under the mirror at ss_0c, and the trip rose to 504 mV at vthr 1.6 V and past
the bench's ramp at 1.65 V. Fix: the replica and detector taps moved down the string from vthr (three units in
the end, see below).

**Trip sigma of 17 mV.** Still open. With two replica followers in place of four and a coupling gain near
0.7, 15 samples at ss_0c spread from 386 to 458 mV (sigma 16.8 mV, trip bench). A first try with 6/0.6
followers loaded the gates so much that nothing tripped below 520 mV. 6/0.3 followers with 4.5 um coupling caps
gave 8.6 mV over 8 samples at tt in a scratch run, but 10 samples each of the final circuit give 16.7 mV at
ss_0c (380 to 431 mV) and 17.7 mV at ff_70c (411 to 466 mV). Every sample meets the 360 mV row; the 12 mV target
is missed.

**Clamped comparator output at 506 mV (ff_70c).** While the sleep clamp holds it, the comparator output sits at
its tail, about one input-pair Vgs under env and ref, and the wider followers with the taps two units down put it
at 506 mV at ff_70c. The ready register's clock input switches at 757 mV at ss_0c and 878 mV at ff_70c (a slow
clock ramp on the cell in a scratch deck), and the row keeps the output under two thirds of the lowest, 500 mV.
Fix: the taps three units below vthr, which lowers env, ref and the tail by about 90 mV.

**A trip bench ramp that ended below the trip.** The detector's larger load on lo_p and lo_n lowers the amplitude
at the gates for the same drive, so the ramp topped out near 440 mV and nothing tripped at ss_70c. Fix: larger
source amplitudes (340 to 535 mV at the gates at 0.35 mV/ns), and the run cut from 1250 to 900 ns.

**Ready early after two short sleeps (ff_70c).** The comparator's sleep clamp engaged as slowly as it released
(about 20 ns). After a 5 ns sleep its output was still high when en rose again, so the ready register saw no
edge and ready stayed low for the whole 40 ns burst; the next sleep of 10 ns then let the output rise as vaux
came back, and ready rose 0.6 ns after en with 3.3 mV at the gates (rewake, with the final detector; ff_0c
showed the first half only). Fix: a diode-connected nfet from sleep to the clamp's hold node, which engages the
clamp within a ns when sleep rises and leaves the slow release as it was.

**Bank switches at 1.97 V.** An on switch has vdig (1.95 V at ff) on its gate and its nodes dip about 20 mV
below vss with the swing, so its gate-source voltage reaches 1.97 V at code 15 (stress, ff_0c and ff_70c).
Fixed in the bank; see "Bank switches over 1.95 V" below.

**Bias loop close to its damping limit at larger C_c (margin run, not a failure of the built design).** The
step bench at ff_0c, code 0, with tk_pair copied to a scratch folder and C_c scaled in area: at 8 um (built) the
vdd step rings with a swing ratio of 0.38 and the boost-to-run change settles after one swing; at 8.76 um (1.2x)
the vdd step gives 0.57 and the boost-to-run change swings about as far back as it went (ratio 0.96); at 9.47 um
(1.4x) the vdd step gives 0.79 and the boost-to-run change 1.0 on one pair of swings, and both still decay.
Code 15 gives 0, 0.27 and 0.44. The loop does not squeg at 1.4x, but its margin to a swing ratio of 0.5 is under
1.2x in C_c area. Not changed here: a smaller C_c or a slower bias pole belongs to the pair.

**The bias loop rang on the extracted core.** With C_c at 8 x 8 um the step bench on the extracted core read a
decay ratio of 0.89 at ff_0c, code 0, finger by finger, and 0.80 with the fingers merged (0.45 on the
schematic at worst), after the boost-to-run change. The wiring adds little to the gate and bias nodes (16 and
15 fF), and the cause was not pinned to one parasitic. Scratch copies of the ff_0c, code 0 run with the
netlist edited settled the remedy: 0.3, 1 and 3 pF on the bias node made the loop squeg (a slower bias node is
the wrong way), half R_b gave 0.33, C_c at 7 x 7 um 0.21 and at 6 x 6 um 0. Fix: C_c at 7 x 7 um in the
schematic and the layout. `signoff sim` of the step bench then gave at most 0.20 over the five corners and
codes 0 and 15, and 0.25 and 0.19 over 20 samples at ss_0c and ff_70c, code 0; the gneg ratio fell from 2.74
to 2.65 at its worst (ss_70c, code 15).

**Ready with no bias reference at ff_70c.** With ibias at 0 the noref bench raised ready 75.5 ns after en at
ff_70c (extracted core), and not at the other corners within its 100 ns. The cause was not leakage through the
mirror: with no bias the detector's sinks are off as well, so env and ref float up (1.02 to 1.32 V and 1.08 to
1.49 V over the run, 1.41 and 1.62 V after 1 us), the input pair follows them as two source followers into the
tail cap, and the comparator output, whose low state is the tail, rose with it (0.47 V at 2 ns, 0.88 V at 76 ns,
where the ready register's clock switches, 1.08 V after 1 us). The mirror carried 0.1 to 0.6 uA of tail charging
current, not leakage. An lvt nfet 4/0.15 held off from the output to vss left the run as it was (ready at 74 ns
after en), and no keeper can hold the output under the tail, which it reaches through the input device.
Fix (tk_comp): the five-transistor stage is unchanged and its output drives a static gate whose low state is
vss. A copy of the tail source against a 0.42/8 pfet senses the missing bias and cuts the gate's pull-up; the
inverter on the stage's output switches near the register's old clock threshold, so the trip moved by -3.6 to
+3.9 mV (tt, ss_0c, ff_70c, vthr 1.55 to 1.65 V); the pull-up also waits for the clamp's hold, so the ramp of
vaux at wake does not lift the output. Noref then holds ready at 0 % at all five corners, and the
comparator's idle peak in the trip bench fell from 332 to 195 mV (tt), 267 to 211 mV (ss_0c) and 427 to 134 mV
(ff_70c).

## Bank switches over 1.95 V

The runs named here are the stress bench through `signoff sim` on the models configuration with the drawn pair,
bank and header (codes 0 and 15, no samples), the same run folders with the bank's earlier extracted netlist put
back for the figures before the fix, the bank's own configuration through `signoff run`, and scratch copies of
the stress and trim run folders with the bank's netlist edited or more nodes saved.

**On switches at 1.973 V (ff_0c) and 1.967 V (ff_70c), code 15.** The tank's common mode carries a ripple at
twice the LO frequency, about +-22 mV around vdd at boost. With a unit's switch on, a and b are one node behind
the unit MIMs and reach vss only through the u resistors, so that ripple reaches the switch nodes almost whole:
down to -26 mV at ff_0c during boost, plus a few mV across the switch. The channel drags the gate along, and the
gate was the code pin itself, fed through the bench's 1 kOhm, so the pin rose 23 mV above vdig: 1.973 V against
vss, and gate minus the lower switch node about as much. A hold on the gate alone cannot cure it: behind a local
inverter with a 2 um pfet the gate still rides 24 mV above vdig, and a 10 um pfet with 1 pF on the gate leaves
3 mV; the gate sits at vdig, so against vss it stays above 1.95 V.
Fix, at the three places where the voltage arises:
- the plates of an on unit sit at x, about 6 % of vdd (51 mV at ff_0c), not at vss: MD pulls u to x, which a
  divider from vdd gives while bias_en is high (about 7 uA awake, nothing asleep). Asleep x rests at vdd, so after
  a wake the plates come down from above and never dip below vss while x settles. Dividers that started x from
  vss at wake left the plates 5 to 15 mV up when the boost swing arrived, and the switch nodes reached -4 to
  -16 mV;
- each switch gate is driven by its own inverter inside the bank, whose low level, like the code inverter's, is
  x, so the code pin only meets two minimum gates and no device around the gate sees the gate's ripple against
  vss;
- the switches sit in a deep n-well, whose p-well pw is held at about 10 % of vdd by a second divider, so gate to
  bulk is the gate against nearly its own channel level. A first draw took the well from x through 19 kOhm: the
  charge an on-going bit's plates bring down onto x at a code change lifts x by up to 0.3 V for some 10 ns, the
  well followed, every off unit's junctions moved, and the trim bench's largest step rose from 1.48 to 1.53 %
  (ss_70c). With the well on an ideal source the step read 1.47 %, with its own divider 1.47 % as well.
On the extracted core the stress bench now reads bank_v 1.9505 V at ff_0c and ff_70c, code 15 (1.378 and
1.367 V at code 0), with every switch node at 42 mV or more. A scratch copy of the ff_0c run that saves every
bank node gives, once the LO swings (8 to 60 ns): gate to switch node 1.895 V, gate to well 1.933 V, drain to
source 19 mV, the gate drivers 1.906 V; asleep and at the wake edge the gate sits at vdig over a well at vss,
1.950 V (1.95001 V at the wake edge), as any vdig logic input does.
The stress bench then still counted the code pin against vss as the switch's gate (1.9505 V: the pin's 1.95 V drive plus 0.46 mV kicked through the code inverter and MD when bias_en rises). The pin now reaches only those two minimum gates, so the bench reads each switch's own gate against its nodes, its well and x. It then reads 1.950005 V at ff_0c and ff_70c, code 15 (`signoff sim` of the stress bench, commit 4c374fa): the switch gate at vdig over its well at vss at the wake edge, before the well's divider has lifted it. The well now rests high while asleep (next entry).
The enable devices of the two dividers have bias_en, a vdig logic net, on their gates; it reaches 1.97 V against
vss when ready rises (ff_0c), as it does at the pair's own bias switches.

**Switch gate over a well at vss at the wake edge.** With the well's enable at the head of its divider, R2W
held pw at vss while asleep, so an on switch's gate, at vdig, met a well at vss at the wake edge: the stress bench
read 1.950005 V at ff_0c and ff_70c, code 15 (vdig's kick at the bias_en edge, the well 3 mV under vss at 3 ns).
Fix: XEW moved to R2W's foot and R1W's head on vdd, as x's divider is drawn. Asleep the foot is open and R1W
holds the well at vdd with no current, so the on gate sees vdig - vdd against its bulk. After a wake the well
falls within some 10 ns, ahead of the on units' plates (some 40 ns behind x), so their junctions are reverse biased
while it falls; asleep it rises through R1W behind them. The deep n-well is tied to pw through its ring, so it
stays on pw, and pw never falls below 35 mV. A first trial with an 8 um lvt pfet from vdd to pw gated by bias_en,
as XPU does for x, lifted the well ahead of the plates at every sleep: in a scratch copy of the re-wake bench
(ff_0c, every bank node saved) the on units' junctions saw 0.54 V forward for some 9 ns a sleep, against at most
30 mV with R1W alone. XEW's few hundred ohms now sit in the short leg, which lifted the well 4 mV at ss_70c, and
f(0) read 0.3 MHz lower in the trim bench; R2W is 9.85 um in place of 10.6 um, which puts the settled well back
within 0.2 mV at the slow corners (9.7 % of vdd). f(0) then reads 2.4912 GHz against 2.4914 at ss_70c: it is read
37.5 to 45 ns after enable, while the well, now coming down from vdd, is still 1.5 mV above where it was. The
stress bench reads 1.9076 V at ff_0c and 1.9042 V at ff_70c, code 15, set by the gate drivers' nfets (gate line at
vdig over x) at the end of the run; the gate against its well reaches 1.900 V. The wake bench's sleep_nw, read 50
to 100 ns after en falls, rises at code 0 (374 to 543 nW at tt, 590 to 735 nW at ss_70c) while the well is still
recharging through R1W (some 30 ns), and falls at code 15; the energy over the whole 100 ns sleep is unchanged at
code 0 and 11 % lower at code 15.

## Control after review

The runs named here are the sleep_short, sleep_power, stress, rewake and idle benches through `signoff sim` on
the models configuration with the drawn pair, bank and header, code 15, unless a scratch copy is named.

**Ready again after a sleep shorter than 5 ns.** With en low for 0.3 to 3 ns after a ready, ready rose again
0.5 to 1.2 ns after en with 502, 467, 332, 170 and 95 mV at the mixer gates (0.3, 0.5, 1, 2 and 3 ns, tt) and
621, 561, 383 and 196 mV (0.3 to 2 ns, ff_70c); 4 ns held at both. A 3 ns sleep starting 1.5 ns before the first
ready raised ready 1.8 ns after en with 116 mV (tt). The tank decays within such a sleep while
the detector's tie and the comparator's clamp are only partly through their reset, so the comparator rises as
soon as the clamp lets go and clocks the register. No clamp can reset the detector's hold within the 100 ps
pulse that the input buffer passes. Fix (tk_ctrl): a minimum sleep. A latch (dlrtp) holds the control's own
wake: en low clears it at once, and it is set again only when en is high and a timer says that wake has been
low long enough. The timer's node snaps to vdig through a pfet while wake is high and decays through 280 kOhm
of res_high_po into wake once it falls; a nor of wake and that node sets the latch. Every output, the pair's
bias, the bank's enables and the chain's clamps follow wake, so no sleep shorter than 9.2 to 17.8 ns (ff_0c to
ss_0c) reaches them, and after a sleep of 0.3 to 4 ns ready rises with 743 to 1018 mV over the five corners,
as after the 3 ns sleep before the first ready. A long sleep adds nothing to the wake but the latch's own
delay: ready after en comes 0.3 ns later (15.7 against 15.4 ns, tt).

**A delay line as the sleep timer.** A first timer of 16 dlygate4sd3_1 cells held the minimum sleep, but the
run at tt took 108 CPU-seconds against 43 before (the line's 130 transistors in every bench), and by
construction it cannot time a sleep that follows a wake shorter than itself: the wake's own pulse is still in
the line when en falls, so the nor sees both inputs low at once. Fix: the RC timer above, which snaps high with wake whatever its
length, 4 devices and an inverter.

**A proof that passed a broken latch.** With the timer's nor inside the proven logic, the loop from the latch's
output back to its gate made Yosys report a logic loop, and the equivalence proof then passed netlists with the
latch's data and gate swapped or with the nor on en. Fix: the proof cuts the loop at slept (the RTL's
tk_ctrl_logic takes it as an input), and the converter refuses a timer built other than as one pfet, one
resistor string into wake, one MIM and one nor.

**Sleep power read during the recharge.** The wake bench's sleep_nw averages 50 to 100 ns after en falls, while
the comparator clamp's hold node and the bank's well are still recharging: 515 nW over 50 to 60 ns after en fell
at ff_70c, where the static figure is 131 nW. Fix: the sleep_power bench reads the static power and current over
the last 500 ns of a 2 us sleep after a 40 ns burst, with steps of up to 2 ns; the span before it differs by
0.04 nW at ff_70c. It reads 0.3 nW (ss_0c) to 131 nW (ff_70c), and 62 nA from both rails at ff_70c.

**Control outputs over vdig, still open.** The stress bench now reads the control's outputs and the pair's
boost line against vss and vdig. At ff_0c, code 15, each output falling at en's edge is first kicked over vdig by
its own input's edge through the driving cell's gate-drain capacitance: hdr_b 34 mV, bias_en_b 36 mV, boost_b
25 mV and sleep 31 mV over 1.95 V. When boost ends, boost_b's rising edge reaches bias_en through 1.3 fF of the
drawn pair's wiring (23 mV) and the boost line through 3.4 fF, which the pair's minimum inverter holds weakly:
187 mV over vdig, and 93 mV under vss at en's edge, on the gate of the boost switch. Any such kick on a net that
rests at vdig exceeds 1.95 V at the fast corners, so slower or stronger drivers only shrink it; the cure is a
gate level under vdig, or wiring that keeps boost_b off the boost line in the pair.

## Bank, from the netlist's comments

The x and well dividers, the in-bank gate drivers and the well's enable at its divider's foot are described
under "Bank switches over 1.95 V".

**Code pins kicked by the bias_en edge.** Without the MIM on x, the code inverters' sources moved with x at a
wake and a code pin saw 1.2 mV. Fix: XCX, 170 fF on x, which leaves 0.5 mV.

## Comparator, from the netlist's comments

The tail cap, the clamp to the tail, the sleep diode on the hold node and the bias sense are described under
"Detector, comparator and header", "Benches" and "Detector after review".

**Output glitch as vaux rises.** With no hold input on the output gate's pull-up, out rose to 0.74 V for
0.3 ns at a re-wake (trip bench, tt), because ampb lags vaux behind its two series pfets. Fix: a pfet on hold
next to out, which turns on only once hold has fallen about 0.6 V under vaux, before the clamp lets amp go.

**Output clear on hold.** An nfet on hold (0.42/1), weak enough to let out go no later than the clamp lets amp
go, loaded the hold node: ready came 2.1 ns later at wake (tt, code 15) and the sleep power rose by 53 nW. Fix:
the output's clear is an nfet on sleep, which clears out at once when sleep rises.

## Prescaler

The runs named are scratch decks in build/prescale/ (a sine LO of 225 to 255 mV a side through 100 Ohm and
30 fF, the block loaded as in the count bench) and the count bench, all through `signoff sim`.

**A self-biased CMOS inverter has no gain at 2.45 GHz at the slow corner.** With standard devices the
inverter's two thresholds (about 0.68 and 0.84 V) stack within vdig's 1.6 V at ss_70c; the first stage drew
25 uA and passed no clock. lvt nfets with standard pfets left the pfet near threshold, and lvt pfets
(0.35 um at least) were too slow: each self-biased stage had a gain of 1.1 to 1.4. Fix: three lvt
common-source stages with pfet current-source loads (gate on vss), AC-coupled and biased from a replica
through 110 kOhm, then inverters only once the swing is large.

**A static master-slave toggle at the LO rate.** Transmission-gate latches of standard devices toggled on
45 of 100 clocks at tt with the master fed from the slave's storage node (charge sharing), and missed edges at
ss_70c once fed from a driven node. Fix: a true single-phase toggle with lvt nfets for q0, with a weak keeper
so that its state is static; the static master-slave latch is kept for q1 at half the rate.

**A DC-coupled inverter chain lost the duty cycle.** The third stage's output sat high most of the period at
ss_0c, and the toggle's precharge phase became too short. Fix: the first inverter is AC-coupled and
self-biased at its own threshold, and the one after it is its copy.

**A shared supply for the limiter and the divider.** The gain stages' loads are current sources from the
supply, so the divider's current at half the LO rate modulated them and every other clock edge was weak: the
first stage toggled 63 to 79 times for 98 cycles at ss_0c. Fix: the limiter has its own supply gate (vq).

**The divider's current step when the gate opened.** With the inverters on the divider's supply, the step
moved their self-biased thresholds for a few cycles: the count bench read 386 against 390 at ss_0c, code 0.
Fix: the inverters on vq and both supply gates wider.

**A gate that cuts clock pulses.** With clk = limiter and gate, a pulse cut short at either end of the window
did not toggle the first stage, and the two ends together lost 2 counts at ss_0c (388 against 390). Fix: the
gate is latched while the limiter's clock is low, so only whole pulses pass.

**The gate latch clocked from a partial-swing node.** Its nfet side was first clocked from the self-biased
inverter's output (0.3 to 0.9 V), and the latch took 2 ns to open: 5 counts lost. Fix: an inverter gives
the limiter clock's complement at full swing.

**The toggle's first edge after a long gate-low.** x0 rises only while tb is low, within the clock's high
half; at ss_0c the first edge rose x0 to 1.2 V, the keeper pulled it back and two counts were lost in the
sine run. Fix: tb's pull-down and x0's pull-up twice as wide.

**A larger clock gate.** lvt nfets of 1.65 um and pfets of 1.68 um in the clock gate loaded the third stage so
much that its output glitched: 191 counts for 98 cycles at ss_70c. Reverted.

**Icarus in the count bench.** The counter's d_cosim with Icarus answered the start-up probe's first `op` and
then had no ports ("This VVP simulation has already run and can not be reused"): Icarus serves one analysis
a run, and the one-burst body runs op and ac before the transient. Every counter bit read 0. Fix: the RTL
compiled by Verilator (`ngspice vlnggen`), whose model starts afresh at each analysis.

**Step control by breakpoints.** A pulse source that does not move sets no breakpoints in ngspice, and one
that moves every 5 ps cut the steps to 0.5 to 1 ps (4 to 9 times the points), since ngspice shortens the
step after each breakpoint. At 20 ps the LO read 0.5 % low (2.611 against 2.624 GHz at tt, code 0). Fix: the
whole count run at a 5 ps maximum step.

## Search logic

The runs named are Icarus runs of the logic bench (scripts/ctrl_logic.py) and the stock flow (flow/), through
`signoff sim`.

**Two failed searches read as completed.** search_ok was the match of a toggle at each wake and a copy at each
success, so two failed searches in a row restored the match. Fix: each search wake sets its toggle to the
inverse of the copy.

**X after power-up in the bench.** Inputs that started at 0 gave the asynchronous clears no edge, so the
watchdog's registers stayed X and the first search ran on X. Fix: the bench starts every input unknown, as
during vdig's ramp.

**A counter on q1 cannot meet 1.44 ns at the slow Liberty.** The watchdog's path took 3.66 ns, and dfrtp_1's
clock-to-output alone is 0.93 ns. Fix: two ripple stages above q1, with the counter and the watchdog at LO/16.

**A falling-edge first stage missed by 0.21 ns.** Yosys folds an inverted clock into dfrtn_1, whose setup is
0.35 ns against 0.13 ns for dfrtp_1. Fix: the stage toggles on q1's rise, and the four counts that the bits
above q1 read high while q1 is high are allowed for in the thresholds.

**Slow decisions after clock-tree synthesis.** Subtracting that offset before every compare left the decision
paths 4.3 ns over. Fix: compares against constants raised by four while q1 is high, and the final
nearest-of-two decision from registers as the re-arm ends.

**A q1-domain register clearing the q1 counter.** After a ref_clk loss, clr depended on the register that ends
the re-arm, a recovery path 1.2 ns over. Fix: the gate alone stops the divider then.

**Clock nets from clock ports read as data.** With clocks on the en and q1 ports, clock-tree synthesis
buffered their data and reset nets (31 clock nets, 30 delay buffers adding 7 ns), the resizer left 15 slew
violations on them, and the flow's repair crashed (ODB-0445). Fix: en has no clock, and q1's clock is defined
at the first stage's clock pins.

**Buffers inside the toggle loops.** Trees on the ripple outputs put 0.54 ns inside the first stage's loop.
Fix: trees on ref_clk and the last ripple stage only, and each stage has a copy for the count.

**Router time.** At 43 % utilisation the detailed router took 5 iterations and about 6 minutes. Fix: a 120 um
core.

## The search on transistors (not yet in the top level)

A scratch top level with the prescaler, the search logic and the new pins was run through `signoff sim` at
tt, code pins 0, on the extracted core (one run, 10 ps steps): the search ended at code 6 in 1126 ns, ready
rose 16.6 ns after the re-arm with 564 mV at the gates, the searched code read 2.4356 GHz (0.59 % from
2.45 GHz; the trim bench's 5 ps steps read 2.4406 GHz for code 6, the best code), and the next wake with search
low read the same frequency. It cost 1201 CPU-seconds. The findings that keep it out of the top level, and the
ways round the tools that it needed:

**The prescaler doubles every LO bench.** A wake run at tt, code 0, took 132 CPU-seconds with the prescaler in
the top level and 66 without it (the same deck, KLU): its 96 transistors add 543 circuit equations to the
extracted core's 2078, and every one is evaluated at every step whether the prescaler runs or not (a copy
with its inputs tied to vss cost the same). The whole configuration would then need far more than CI's
12,000 CPU-seconds. Fix, not built: a prescaler with a fraction of the devices (one limiter stage and the
dummy cut after the stage that loads the input alike on both sides), or its logic and divider on a supply
that the simulator can drop while asleep.

**Icarus's d_cosim serves one analysis a run.** Every LO bench runs op and ac in its start-up probe before the
transient; after the first analysis the Icarus model printed 'This VVP simulation has already run and can not
be reused', and a deck with op, op and tran hung. Fix: the RTL compiled by Verilator (`ngspice vlnggen`), which
takes one input and one output vector, its first node the top bit; the count bench's counter is built so.

**d_cosim holds its outputs at 0 until its first input event, the operating point included.** The bank would
see code 0 at the operating point and the pins only later. Fix in the scratch view: the bank takes the pins
through hd multiplexers until the logic's code differs from them, and the prescaler's enable leaves the
logic inverted.

**Asynchronous clears held from time zero give no edge.** In Verilator every register starts at 0, and the
search's trial code (reset value 8) stayed 0 because its clear was held from time zero. Fix in the bench:
ref_clk runs before en, as the radio's crystal does, so a rising edge clocks the asleep state in.

**$ROOT is resolved in a deck and its includes, not in a cell's netlist.** A d_cosim model line inside the
cell's file read '$root/...' and loaded nothing. Fix: the model line at the top level, which the deck includes.

**A PULSE ref_clk stopped runs with 'timestep too small'.** Twice, at a falling edge of ref_clk (85.1 ns and
78.8 ns), when the logic's events fell within a step of the PULSE's corner. Fix: ref_clk as a smooth square
wave from a B source (tanh of a sine, about 150 ps edges), which has no breakpoints; the failing deck then ran.
