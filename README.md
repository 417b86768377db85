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

| block | file | does |
|---|---|---|
| tk_pair | `circuits/tk_pair.spice` | negative conductance, current-held gate bias with boost, LO output coupling |
| tk_bank | `circuits/tk_bank.spice` | 4-bit binary MIM bank with NMOS switches and a fixed MIM |
| tk_header | `circuits/tk_header.spice` | pfet_01v8 that gates vdig into vaux |
| tk_envdet | `circuits/tk_envdet.spice` | envelope of lo_p/lo_n against an unexcited replica offset from vthr |
| tk_comp | `circuits/tk_comp.spice` | five-transistor comparator on vaux |
| tk_ctrl | `circuits/tk_ctrl.spice` | sky130_fd_sc_hd cells on vdig: sleep, bias enable, boost, sticky ready |
| tahr_kindle | `circuits/tahr_kindle.spice` | the top level |

## Results

All figures below are from `signoff run signoff/tahr_kindle.toml` in the CI run of commit 0691a10, on the schematic netlists (no block is
drawn yet), at the typical corner tt (0.75 V, vdig 1.8 V, 27 C) unless a column says otherwise. The bench
named is the deck in `benches/`. `doc/datasheet.md` has every row at its worst corner.

| figure | code 0 | code 15 | worst corner | limit | bench |
|---|---|---|---|---|---|
| start-up to 90 % of settled amplitude | 6.0 ns | 7.9 ns | 10.1 ns (ss_70c, code 15) | 100 ns | wake |
| gates at the start-up bias after en | 2.0 ns | 2.0 ns | | | wake |
| ready after en | 12.4 ns | 14.0 ns | 20.4 ns (ss_70c, code 15) | 150 ns | wake |
| amplitude at the mixer gates when ready rises | 1103 mV | 1090 mV | 900 mV (ss_70c, code 15) | >= 360 mV | wake |
| settled amplitude at the mixer gates, run bias | 640 mV | 648 mV | 566 mV (ss_0c, code 15) | >= 400 mV | wake |
| power from vdd, vdig and ibias, run bias | 631 uW | 633 uW | | <= 1600 uW | wake |
| header drop (vdig to vaux), run bias | 10.5 mV | 10.5 mV | | | wake |
| negative conductance over tank loss, boost | 3.44 | 3.42 | 2.91 (ss_70c, code 15) | >= 2 | gneg |
| the same at run bias | 2.44 | 2.43 | | | gneg |
| coupling divider alpha | 0.777 | 0.777 | | | gneg |
| trip amplitude at the mixer gates | 422 mV | | 416 to 429 mV over the corners | >= 360 mV | trip |
| trip amplitude, 20 mismatch samples | 408 to 439 mV | | | >= 360 mV | trip |

The amplitude at ready lies far above the trip point because the tank grows through the trip point in a
few nanoseconds and settles at its larger boost amplitude before the detector and comparator have raised
ready. The trip bench ramps the amplitude slowly to read the trip point itself.

Frequency of every code at tt (trim bench, GHz):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f | 2.653 | 2.619 | 2.584 | 2.552 | 2.518 | 2.488 | 2.458 | 2.430 | 2.400 | 2.374 | 2.348 | 2.324 | 2.298 | 2.275 | 2.252 | 2.231 |

Code 6 lies 0.32 % from 2.45 GHz at tt, and the best code lies within 0.35 % at every corner. The largest
step is 1.35 % at tt and 1.44 % at ss.

![Start-up and ready at tt](doc/wake_tt.png)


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
is cleared only while en is low, so a vdig ramp with en already high can leave ready set with no LO. The
same 100 ns is the shortest sleep between two bursts that the benches run.

The ready threshold follows vthr at about 0.27 mV per mV. Across 1.55 to 1.65 V the trip stays between 400
and 450 mV at every corner.

## Building and testing

The project needs the `signoff` command, the project's sign-off tool, on the PATH, with ngspice and the
SKY130 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`. The Python packages are listed in
`requirements.txt`.

| command | does |
|---|---|
| `make run` | runs the wake bench at tt (CORNER and CODE can be set) and plots start-up and ready to doc/wake_tt.png |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `python3 gmid/sweep.py` | writes the gm/ID tables to build/gmid/ |
| `python3 gmid/size_pair.py` | sizes the pair from the tables and prints the ratio at boost and run per corner |

`.ci/run` installs the Python packages and runs `make test`. A whole sign-off run takes about 15 minutes on
8 cores.

## Repository

| folder | holds |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and the top level |
| `benches/` | ngspice decks and the measurement scripts that read their waveforms |
| `gmid/` | gm/ID table sweeps and the pair sizing |
| `signoff/` | the specification's limits (a copy of the locked file), the project's configuration and the pending list |
| `tests/` | pytest suites, planted faults in `tests/faults/` |
| `doc/` | the design review record, the status of each finding, the failure notes and plots |

## Not built yet

The layout and the extracted core, the behavioural model, the control logic in SystemVerilog with its bench
and flow, and the planted faults that come with them are listed in `signoff/pending`. So is the bank's
coverage budget, which the trim bench misses by about 0.3 % at ss_70c and ff_0c.

