# tahr-kindle

tahr-kindle is a 2.45 GHz local oscillator for the transmitter of a wearable patch's 2.4 GHz ISM radio, on
SKY130 at transistor level. It wakes from a 0.65 V rail, reaches its settled swing at the mixer gates in
nanoseconds, and raises a ready flag once that swing is large enough. The radio sleeps between short packets,
so the LO is built to be cheap both in power and in wake-up time.

The core is a tail-less cross-coupled nfet_01v8_lvt pair. A tail source would cost a saturation voltage that
a 0.65 V rail does not have, so the pair's sources sit on vss and each gate is driven from the opposite drain
through a MIM capacitor. Two sense fingers on the pair gates form the bias replica. Their drains are the bias
node, which feeds the gates through poly resistors and takes a current mirrored from the bench reference.
The pair's average current is therefore held at a fixed multiple of that current whatever the swing, which
sets both the amplitude and the power. A larger boost current serves start-up and a smaller run current
takes over once ready rises. The pair was sized with gm/ID tables against the start-up condition of
"Minimum Supply Voltage of 2.45 GHz LC Oscillator in 28 nm FD-SOI Process" (Section II, equations 2 to 5),
with the coupling divider taken into account.

The ready flag is qualified by amplitude. A peak detector on the mixer gates is compared with a replica that
takes one coupling capacitor from each of lo_p and lo_n, so a common-mode step (vdd or the mixer bias coming
up late) moves both alike and only the differential swing can raise ready. The pair with its replica, the
bank and the header are drawn (`layout/`), and every bench simulates their extracted netlists: Magic's
extraction (`signoff extract`) with the parallel fingers of each transistor written as one device of that many
fingers (`scripts/merge_fingers.py`, `make extracted`). Every wiring capacitor of the extraction is kept;
`signoff run` checks that this netlist matches the schematic and holds Magic's capacitance. The wake run at
tt, code 0, of the clean-clone CI run of 8e2cc06 (10 ps steps), repeated on copies of its run folder, gave
the same figures within 0.5 % either way and took 94 s merged against 208 s finger by finger.

## Block diagram

```
 vdig ──┬── tk_ctrl (hd cells) ── hdr_b ──► tk_header ──► vaux ──┬── tk_envdet ── env, ref ──► tk_comp ── cmp ─┐
        │    en ─►│ ◄───────────────────────────────────────────────────────────────────────────────────────┘
        │         ├── ready ─►
        │         └── bias_en, boost_b ──► tk_pair (bias mirror on vdig) ◄── ibias
 code[3:0] ─────────────────────────────► tk_bank
 vdd ── coil centre tap ── coil ── tank_p / tank_n ── tk_pair, tk_bank
                                          └── C_o ──► lo_p / lo_n ──► mixer gates, tk_envdet
```

| block | file | does | drawn |
|---|---|---|---|
| tk_pair | `circuits/tk_pair.spice` | negative conductance, current-held gate bias with boost, LO output coupling | `layout/tk_pair.py` |
| tk_bank | `circuits/tk_bank.spice` | 4-bit binary MIM bank with NMOS switches and a fixed MIM | `layout/tk_bank.py` |
| tk_header | `circuits/tk_header.spice` | pfet_01v8 that gates vdig into vaux | `layout/tk_header.py` |
| tk_envdet | `circuits/tk_envdet.spice` | envelope of lo_p/lo_n against a common-mode replica offset from vthr | no |
| tk_comp | `circuits/tk_comp.spice` | five-transistor comparator on vaux | no |
| tk_ctrl | `rtl/ctrl.sv`, `circuits/tk_ctrl.spice` | sky130_fd_sc_hd cells on vdig: sleep held to a minimum of 9 to 18 ns by a latch and a timer of the kit's resistors and a MIM, bias enable, boost until the amplitude flag, sticky ready held clear while a search is busy, re-arm of the ready chain; the hand netlist is proved equal to Yosys's netlist of the RTL (`scripts/ctrl_equiv.py`, a pytest), checked by an Icarus bench (`tb/tb_ctrl.sv`) and taken through the stock OpenROAD flow (`flow/`) | no |
| tk_prescale | `circuits/tk_prescale.spice` | the wake-up search's prescaler: a limiter AC-coupled from lo_p with an equal dummy on lo_n, a gate latched on the limiter's clock, and a two-bit divider on transistors, supplied from vdig through its own enable; not yet in the top level | no |
| tk_search | `rtl/search.sv`, `rtl/lo_count.sv` | the wake-up search's logic on ref_clk: successive approximation with a nearest-of-two choice, a held code cleared by rst_n, flag timeout, missing-ref watchdog and range check; checked by an Icarus bench (`tb/tb_search.sv`) on the RTL and on Yosys's hd netlist, and taken through the stock flow; not yet in the top level | no |
| tahr_kindle | `circuits/tahr_kindle.spice` | the top level | |

## Layout

The drawn core is three blocks, each one short gdstk script that writes build/gds/CELL.gds (`make layout`).
Each is DRC clean in Magic and KLayout and matches its schematic in netgen, through its own configuration of
kind analog (`signoff/tk_pair.toml`, `tk_bank.toml`, `tk_header.toml`), which also holds one row on that
block alone.

| block | area | wiring | matching | own row |
|---|---|---|---|---|
| tk_pair | 1427 um2 | 139 fF | pair and sense fingers in one row with dummies at both ends, in an order that a half turn maps onto itself with the two halves exchanged (the pair's centroids lie 0.16 um either side of the sense fingers); C_c, C_o and R_b mirrored about the row's axis; tank_p and tank_n leave on met3 at opposite edges | negative conductance at boost over a fixed 0.80 mS, at least 2 |
| tk_bank | 9172 um2 | 638 fF | 15 unit MIMs a side on mirrored met3 tank sheets, bits interleaved 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 so each bit is centred; switches on the axis in their own p-well, symmetric under a half turn, code lines as mirrored pairs; the plate-level and well dividers beside them, each with its enable at the foot so that both rest at vdd while asleep | loss at code 15 at most 0.10 mS; no capacitance reversal over 20 mismatch samples |
| tk_header | 20.8 um2 | 4.4 fF | the pfet in four fingers with its n-well tap | drop at 30 uA at most 50 mV; sleep leakage at most 100 nA |

Every capacitor that the extraction puts on a p-side net of the pair or the bank equals its mirror within
0.003 fF. That symmetry is needed: with 0.13 fF more on one pair gate, the tank started without its 0.1 mV
seed (doc/failures.md).

![tk_pair](doc/tk_pair.png) ![tk_bank](doc/tk_bank.png) ![tk_header](doc/tk_header.png)

## Results

The figures below are from `signoff run` in the clean-clone CI run of commit fa2d49f, on the extracted pair,
bank and header with the detector, comparator, control and prescaler as schematics, worst over the five
corners (tt, ss_0c, ss_70c, ff_0c, ff_70c) and codes 0 and 15. `doc/datasheet.md` has every row with its
corner, the frequency of every code at each corner, the model's figures and the curves. 47 of the models
configuration's 48 rows are met; control_voltage is not (signoff/pending).

| figure | worst | limit | bench |
|---|---|---|---|
| start-up to 90 % of settled amplitude | 11.6 ns (ss_70c, code 15) | 100 ns | wake |
| ready after en | 24.7 ns (ss_70c, code 15) | 150 ns | wake |
| settled amplitude at the mixer gates | 495 mV (ss_70c, code 15) | >= 400 mV | wake |
| the same at ff, 0 C, vdd 0.65 V, vdig 1.6 V | 422 mV (code 0) | >= 400 mV | wake |
| amplitude at the mixer gates when ready rises | 758 mV; 881 mV over 20 samples at tt | >= 360 mV | wake |
| the same after an en-low of 0.3 to 4 ns, or of 3 ns in mid growth | 743 mV (ss_70c, 0.3 ns) | >= 360 mV | short |
| power, oscillating, tt | 683 uW | <= 1600 uW | wake |
| static current asleep, vdd and vdig | 0.062 uA (ff_70c) | <= 1 uA | sleep |
| negative conductance over tank loss at boost | 2.75 (ss_70c, code 15) | >= 2 | gneg |
| trim error of the best code | 0.51 % (ss_0c), no reversal | <= 1 % | trim |
| trip amplitude | 411 mV (ss_0c); 390 mV over 20 samples at tt | >= 360 mV | trip |
| bias-loop decay ratio after a step | 0.21 (ss_0c, code 0); 0.25 over 20 samples at ss_0c | <= 0.5 | step |
| largest device voltage, ff_0c and ff_70c | 1.909 V (ff_0c, code 15, in the bank) | <= 1.95 V | stress |
| the control's outputs and the pair's boost line | 2.137 V (ff_0c, code 15), not met | <= 1.95 V | stress |
| prescaler count against the LO cycles in one window | 1 (ss_70c, 2.5 GHz) | <= 1 | count |
| model's start-up against the transistors' | 6.7 % (tt) | <= 20 % | model |
| phase noise at 1 MHz, Leeson estimate | -114.0 dBc/Hz (ff_70c) | <= -105 (stretch) | model |
| control and search logic: bench failures; flow slack slow / fast; violations | 0; 0.12 / 0.16 ns; 0 | 0; >= 0; 0 | logic, flow |

The amplitude at ready lies far above the trip point because the tank grows through the trip point in a few
nanoseconds and settles at its larger boost amplitude before the detector and comparator have raised ready.
The trip bench ramps the amplitude slowly to read the trip point itself, and starts its ramp 60 ns after en,
once the chain has settled. Sooner after en the trip is lower, and in some fast mismatch samples under 360 mV.
Ready still rises above 360 mV there because, with vdd within its range, the amplitude passes it before the
chain can decide.

![Start-up and ready at tt](doc/wake_tt.png)

`make crossings` ran gneg, wake, trip, idle, trim and the model bench once at the nine crossings of the
specification's ranges that the locked corners leave out, and the wake bench with ibias at 8 and 12 uA at tt,
ss_0c and ff_70c (doc/crossings.md names the commit). Every row held at every crossing. The smallest settled
amplitude there, 429 mV at ff, 0 C, vdd 0.65 V with passives low, is now a row of its own
(amplitude_fast_low_rail); it read 390 mV before the pair's run current went from 55 to 60 uA. The model's
start-up lay within 5.0 to 9.1 % of the transistors' at the crossings. At each corner the model takes the
tank, the pair's held currents, the noise and the gates' charge ramp from its block runs, and one figure from
the bench's own transistor wake at that corner: the ready time, where its envelope switches from the boost to
the run current. The transistors' t90 falls before that switch, so the start-up comparison does not rest on
it. With ibias 20 % low the settled amplitude at ss_0c fell to 392 mV: the amplitude follows
ibias.

## Ports and use

The datasheet (`doc/datasheet.md`) is the user guide: its pins, how to power up, wake and tune the LO, every
row of the specification at its worst corner, the frequency of every code, the model's figures and the main
curves. Its hand-written part is `doc/datasheet_guide.md`; `scripts/datasheet.py` writes the rest from a
sign-off run.

## Building and testing

The project needs the `signoff` command, the project's sign-off tool, on the PATH, with ngspice, Magic,
netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The Python
packages are listed in `requirements.txt`.

| command | does |
|---|---|
| `make test` | pytest, the layouts and their merged netlists, then `signoff run` on each configuration in `signoff/` (all of them, failing at the end if one failed), then prints `signoff/pending` |
| `make layout` | draws tk_pair, tk_bank and tk_header into build/gds/ |
| `make extracted` | draws the layouts, extracts them and writes the merged netlists to build/merged/ |
| `make pictures` | draws the layout pictures in doc/ |
| `make run` | runs the wake bench at tt (CORNER and CODE can be set) and plots start-up and ready to doc/wake_tt.png |
| `make crossings` | runs the benches at the crossings outside the locked corners and writes doc/crossings.md |
| `make vvp` | compiles the LO counter's RTL with Verilator for ngspice's d_cosim (build/vvp/), which the count bench loads |
| `make logic` | the Icarus benches of the control (on the RTL and on the hand netlist's cells) and of the search logic (on the RTL and on Yosys's hd netlist); prints their failures |
| `make equiv` | proves the hand netlist of tk_ctrl equal to Yosys's netlist of rtl/ctrl.sv |
| `make flow` | takes tk_ctrl and tk_search through the stock OpenROAD flow at the slow and fast corners; prints the worst slacks and violations of the two |
| `python3 scripts/datasheet.py 'RUN'` | writes doc/datasheet.md from the last sign-off run's values (RUN names that run); `scripts/plot_codes.py` draws doc/codes.png from it |
| `python3 gmid/sweep.py` | writes the gm/ID tables to build/gmid/ |
| `python3 gmid/size_pair.py` | sizes the pair from the tables and prints the ratio at boost and run per corner |

`.ci/run` installs the Python packages, checks for the tools, runs `make test` and prints its wall time and
the CPU-seconds of every process it waited for. Its clean-clone run of fa2d49f with an empty HOME took 1469 s
on 8 cores and 9216 CPU-seconds, against a budget of 30 minutes and 12,000 CPU-seconds (the models
configuration's rows 1072 s, its planted faults 315 s). The drawn blocks are simulated with their fingers
merged, the one-burst benches use the KLU solver (a quarter less CPU than the default on the extracted core,
with the start-up, amplitude, ready and power of a wake at tt within 0.03 % of the default solver's), decks that read no frequency use 20 ps steps, and
the trip and order runs, and the wake bench's mismatch samples, stop once ready is up. The benches added with
the review's repairs and the prescaler cost, in single `signoff sim` runs here: short about 70 to 90
CPU-seconds a corner, sleep 9 to 17, count about 25 a run (13 runs, and 10 more for its planted fault); the
search logic's Icarus bench adds about 4 CPU-seconds to the logic bench and its stock flow about 240 to the
flow bench.

## Repository

| folder | holds |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and the top level |
| `layout/` | one gdstk script a drawn block, and the layer table they share |
| `benches/` | ngspice decks and the measurement scripts that read their waveforms |
| `gmid/` | gm/ID table sweeps and the pair sizing |
| `signoff/` | the specification's limits (a copy of the locked file), the project's configurations and the pending list |
| `crossings/` | the corners of the crossing runs, outside CI |
| `model/` | the behavioural model of the LO, its block runs and its command bench |
| `rtl/`, `tb/`, `flow/` | the control and search logic, their Icarus benches, their stock-flow configurations and timing script |
| `tests/` | pytest suites, planted faults in `tests/faults/` |
| `doc/` | the design review record, the status of each finding, the failure notes, the datasheet and plots |

## Not built yet

The wake-up search of the coarse code is built in its parts but not yet in the top level, so the top level
has no search pins yet and the search's rows are not in the configuration. Its logic (tk_search) passes its
Icarus bench and the stock flow, the prescaler (tk_prescale) counts one window within one LO cycle at every
corner, and one scratch run of the whole search on the extracted core at tt ended at code 6, 0.59 % from
2.45 GHz, in 1126 ns. With the prescaler in the top level, though, every LO bench costs about twice its CPU
(its 96 transistors add a quarter to the extracted core's circuit equations whether it runs or not), which
puts CI far over its budget; the prescaler needs a design with a fraction of its devices before the search
goes in (doc/failures.md, section The search on transistors). The prescaler's current while it counts
(350 to 710 uA) and the search's window plan (0.19 % resolution in the last windows and 1.17 us at the
latest) miss the architecture's budgets of about 100 uA, 0.16 % and 1.05 us. The quadrature version follows
the search.

Two budgets of the architecture are missed on the extracted core after three recorded attempts each, and stand
in `signoff/pending` with their best figures: the bank's coverage (about 0.5 % short at ss and ff) and the
trip spread (about 14 mV against a 12 mV target). The control's outputs and the pair's boost line overshoot
vdig at their edges (row control_voltage, 2.126 to 2.137 V at the fast corners in scratch runs of the stress
bench): every hd output that rests at vdig is kicked over it by its own input edge, and the pair's boost line,
held by a minimum inverter, takes 187 mV from its wiring to boost_b in the drawn pair. No remedy is built.

The planted circuit fault cc_own_drain patches only the pair's schematic, which the models configuration
simulates from its layout, so it never reaches the simulated netlist and stays a listed miss there; the same
patch is caught by LVS in the pair's own configuration. cc_oversized, C_c at 8 x 8 um alike in the pair's
schematic and layout, no longer fails the bias-step row since the run current rose to 60 uA (a decay ratio of
0.44 against 0.5) and is a listed miss too. rb_tenth, the gate resistors at a tenth alike in schematic and
layout, is caught by the amplitude row at the bottom of vdd (amplitude_fast_low_rail).
