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
| tk_ctrl | `rtl/ctrl.sv`, `circuits/tk_ctrl.spice` | sky130_fd_sc_hd cells on vdig: sleep, bias enable, boost, sticky ready; the hand netlist is proved equal to Yosys's netlist of the RTL (`scripts/ctrl_equiv.py`, a pytest), checked by an Icarus bench (`tb/tb_ctrl.sv`) and taken through the stock OpenROAD flow (`flow/`) | no |
| tahr_kindle | `circuits/tahr_kindle.spice` | the top level | |

## Layout

The drawn core is three blocks, each one short gdstk script that writes build/gds/CELL.gds (`make layout`).
Each is DRC clean in Magic and KLayout and matches its schematic in netgen, through its own configuration of
kind analog (`signoff/tk_pair.toml`, `tk_bank.toml`, `tk_header.toml`), which also holds one row on that
block alone.

| block | area | wiring | matching | own row |
|---|---|---|---|---|
| tk_pair | 1421 um2 | 140 fF | pair and sense fingers in one row with dummies at both ends, in an order that a half turn maps onto itself with the two halves exchanged (the pair's centroids lie 0.16 um either side of the sense fingers); C_c, C_o and R_b mirrored about the row's axis; tank_p and tank_n leave on met3 at opposite edges | negative conductance at boost over a fixed 0.80 mS, at least 2 |
| tk_bank | 8680 um2 | 468 fF | 15 unit MIMs a side on mirrored met3 tank sheets, bits interleaved 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 so each bit is centred; switches on the axis, symmetric under a half turn, code lines as mirrored pairs | loss at code 15 at most 0.10 mS; no capacitance reversal over 20 mismatch samples |
| tk_header | 20.8 um2 | 4.4 fF | the pfet in four fingers with its n-well tap | drop at 30 uA at most 50 mV; sleep leakage at most 100 nA |

Every capacitor that the extraction puts on a p-side net of the pair or the bank equals its mirror within
0.003 fF. That symmetry is needed: with 0.13 fF more on one pair gate, the tank started without its 0.1 mV
seed (doc/failures.md).

![tk_pair](doc/tk_pair.png) ![tk_bank](doc/tk_bank.png) ![tk_header](doc/tk_header.png)

## Results

All figures below are from `signoff run` in a clean-clone CI run of commit 8e2cc06, on the extracted pair,
bank and header with the detector, comparator and control as schematics, at the typical corner tt (0.75 V,
vdig 1.8 V, 27 C) unless a column says otherwise. The bench named is the deck in `benches/`.
`doc/datasheet.md` has every row at its worst corner.

| figure | code 0 | code 15 | worst corner | limit | bench |
|---|---|---|---|---|---|
| start-up to 90 % of settled amplitude | 6.7 ns | 8.3 ns | 10.9 ns (ss_70c, code 15) | 100 ns | wake |
| gates at the start-up bias after en | 2.5 ns | 2.5 ns | | | wake |
| ready after en | 12.7 ns | 14.2 ns | 23.1 ns (ss_70c, code 15) | 150 ns | wake |
| amplitude at the mixer gates when ready rises | 946 mV | 931 mV | 746 mV (ss_70c, code 15) | >= 360 mV | wake |
| settled amplitude at the mixer gates, run bias | 540 mV | 535 mV | 427 mV (ss_0c, code 15) | >= 400 mV | wake |
| power from vdd, vdig and ibias, run bias | 628 uW | 629 uW | | <= 1600 uW | wake |
| supply power 50 to 100 ns into a sleep | 360 nW | 361 nW | 583 nW (ss_70c) | | wake |
| header drop (vdig to vaux), run bias | 14.1 mV | 14.1 mV | | | wake |
| negative conductance over tank loss, boost | 3.40 | 3.33 | 2.74 (ss_70c, code 15) | >= 2 | gneg |
| the same at run bias | 2.41 | 2.36 | 1.86 (ss_70c, code 15) | | gneg |
| coupling divider alpha | 0.749 | 0.749 | | | gneg |
| trip amplitude at the mixer gates | 422 mV | | 412 to 444 mV over the corners | >= 360 mV | trip |
| trip amplitude, 20 mismatch samples | 399 to 450 mV; 389 to 473 mV at ss_0c and ff_70c | | | >= 360 mV | trip |
| trim error of the best code | 0.51 % | | 0.51 % (tt, ff_70c) | <= 1 % | trim |
| amplitude at ready, vdd or the mixer bias late | | 856 to 943 mV (cases 0 to 7) | 711 mV (ss_70c, case 5) | >= 360 mV | order |
| amplitude at ready after sleeps of 5 to 50 ns | | 865 to 922 mV | 715 mV (ss_70c, 5 ns) | >= 360 mV | rewake |
| largest terminal voltage, ff_0c and ff_70c | 1.71 V | 1.98 V (bank switches; missed) | | <= 1.95 V | stress |
| envelope decay ratio after bias and supply steps | 0.75 (missed) | 0.17 | 0.89 (ff_0c, code 0; missed) | <= 0.5 | step |

The amplitude at ready lies far above the trip point because the tank grows through the trip point in a
few nanoseconds and settles at its larger boost amplitude before the detector and comparator have raised
ready. The trip bench ramps the amplitude slowly to read the trip point itself. The sleep figure still holds
the recharge of the comparator clamp's RC; a long sleep settles to nanowatts.

Frequency of every code at tt (trim bench, extracted core, GHz):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f | 2.623 | 2.590 | 2.558 | 2.528 | 2.493 | 2.468 | 2.437 | 2.414 | 2.383 | 2.359 | 2.338 | 2.316 | 2.291 | 2.272 | 2.251 | 2.234 |

Code 6 lies 0.51 % from 2.45 GHz at tt, and the best code lies within 0.52 % at every corner. The largest
step is 1.40 % at tt and 1.48 % at ss.

![Start-up and ready at tt](doc/wake_tt.png)

The gneg and wake benches at the crossings of the specification's ranges that the locked corners leave out
(slow and cold at 0.85 V, fast and hot at 0.65 V, the skewed processes, each end of vdig against each end of
vdd) are in doc/crossings.md, every row met (code 15, commit 8e2cc06). The trip and trim benches there, and
the wake bench with the bias reference at 8 and 12 uA, were not recorded on the final netlists.

## Ports

| port | kind | range or level | note |
|---|---|---|---|
| vdd, vss | supply | 0.65 to 0.85 V | oscillator rail; the coil's centre tap is on vdd |
| vdig | supply | 1.6 to 1.95 V | logic, bias mirror, header, detector and comparator |
| tank_p, tank_n | analog | swing above vdd | to the coil ends; the coil is outside the core |
| lo_p, lo_n | analog out | at least 400 mV peak differential | mixer switch gates, after the output capacitors |
| en | vdig logic in | 0 / vdig | sleep while low; see the power-up rule below |
| code[3:0] | vdig logic in, static | 0 / vdig | frequency falls as the code rises |
| ibias | bias current in | 10 uA at every corner | flows into the reference diode |
| vthr | reference in | 1.60 V, 1.55 to 1.65 V | sets the amplitude at which ready rises |
| ready | vdig logic out | 0 / vdig | sticky once set; low while en is low |

## Using the IP

The coil (7.76 nH differential with its 1.6 kOhm parallel loss) connects tank_p and tank_n to a centre tap on
vdd. The mixer switch gates connect to lo_p and lo_n with their own bias. Apply 10 uA to ibias and 1.60 V to
vthr whenever vdig is up. Raise en to wake the LO. Ready rises once the differential amplitude at lo_p/lo_n
has passed about 420 mV, and stays high until en falls. Set the code once for the wanted channel. Code 0 is
the highest frequency.

You must hold en low until vdig is within its range, and for at least 100 ns after that. The ready register
is cleared only while en is low, so a vdig ramp with en already high can leave ready set with no LO. vdd and
the mixer bias may come up after en: ready then rises only once the LO has grown (order bench, ramps of 1 to
20 ns up to 30 ns after en). A sleep of 5 ns or more between two bursts clears ready.

The ready threshold follows vthr at about 0.17 mV per mV. Across 1.55 to 1.65 V the trip stays between 403
and 453 mV at every corner.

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
| `make logic` | the Icarus bench of the control on the RTL and on the hand netlist's cells; prints its failures |
| `make equiv` | proves the hand netlist of tk_ctrl equal to Yosys's netlist of rtl/ctrl.sv |
| `make flow` | takes tk_ctrl through the stock OpenROAD flow at the slow and fast corners; prints slacks and violations |
| `python3 gmid/sweep.py` | writes the gm/ID tables to build/gmid/ |
| `python3 gmid/size_pair.py` | sizes the pair from the tables and prints the ratio at boost and run per corner |

`.ci/run` installs the Python packages and runs `make test`. Its clean-clone run of commit 8e2cc06 on 8 cores
spent 4241 s in the rows of the models configuration alone, about 72 minutes from start to the end of that
configuration, against a budget of 30 minutes. The extracted core costs about four times the schematic's
simulation time, and the mismatch rows take most of it.

## Repository

| folder | holds |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and the top level |
| `layout/` | one gdstk script a drawn block, and the layer table they share |
| `benches/` | ngspice decks and the measurement scripts that read their waveforms |
| `gmid/` | gm/ID table sweeps and the pair sizing |
| `signoff/` | the specification's limits (a copy of the locked file), the project's configurations and the pending list |
| `crossings/` | the corners of the crossing runs, outside CI |
| `rtl/`, `tb/`, `flow/` | the control logic, its Icarus bench, its stock-flow configuration and timing script |
| `tests/` | pytest suites, planted faults in `tests/faults/` |
| `doc/` | the design review record, the status of each finding, the failure notes, the datasheet and plots |

## Not built yet

The behavioural model, the control logic in SystemVerilog with its bench and flow, and the planted faults that
come with them are listed in `signoff/pending`. So are the rows and budgets that are missed on the extracted
core: the bias loop's damping after a step (decay ratio up to 0.89 at ff_0c against 0.5), the bank
switches' gate voltage at the fast corners (1.98 V against 1.95 V), ready with no bias reference at ff_70c,
the bank's coverage budget (about 0.5 % short at ss and ff) and the trip spread (about 17 mV against a
12 mV target). The planted circuit fault cc_own_drain patches the pair's schematic, which is now simulated
from its layout, so it is a listed miss until it moves. CI takes about 72 minutes on 8 cores, over its
30-minute budget.
