<!-- The hand-written part of the datasheet: scripts/datasheet.py puts it at the head of doc/datasheet.md. -->

## What it is

tahr-kindle is a 2.45 GHz local oscillator for the transmitter of a wearable patch's 2.4 GHz radio, on
SKY130. A tail-less cross-coupled pair of nfet_01v8_lvt devices runs from a 0.65 to 0.85 V rail with an
off-chip 7.76 nH coil, wakes from sleep and reaches 90 % of its amplitude within tens of nanoseconds, and
raises a ready flag only once the amplitude at the mixer gates has passed a set level. A 4-bit capacitor bank
sets the frequency in steps of about 1.4 %.

## Pins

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


## Using it

The coil (7.76 nH differential with its 1.6 kOhm parallel loss) connects tank_p and tank_n to a centre tap on
vdd. The mixer switch gates connect to lo_p and lo_n with their own bias. Apply 10 uA to ibias and 1.60 V to
vthr whenever vdig is up. Raise en to wake the LO. Ready rises once the differential amplitude at lo_p/lo_n
has passed the trip amplitude (row trip below, read once the chain has settled; see the last paragraph), and
stays high until en falls. Set the code once for the wanted channel. Code 0 is the highest frequency; the
frequency of every code at each corner is tabled below. The bank draws about 14 uA from vdd while the LO is
enabled, for the level that holds its on switches' plates above vss.

You must hold en low until vdig is within its range, and for at least 100 ns after that. The ready register is
cleared only while en is low, so a vdig ramp with en already high can leave ready set with no LO. vdd must be
within its range before en rises, or rise to it from 0 V within 20 ns, from en or up to 30 ns after it. The
mixer bias may come up after en. Ready then rises only once the LO has grown (order bench: vdd ramps of 1 to
20 ns from 0 V, from en and 30 ns after it, and the mixer bias 30 ns after en). A vdd that creeps up from well
below its range while en is high can raise ready before the amplitude at the mixer gates reaches 360 mV. The
control holds every sleep to a minimum of its own, 9 to 18 ns over the corners, so any en-low clears ready,
and a wake that follows a shorter en-low starts only once that minimum has passed (rows rewake_300ps to
rewake_4ns and rewake_growth below). Asleep, once the recharge after a burst has ended, the LO draws well
under 1 uA from vdd and vdig together (row sleep_current; the static sleep power of each corner is in the
model's table, sleep_static_nw). The static sleep power and the energy per wake-up leave out the ibias and
vthr references, which must stay applied while asleep. Their draw there (10 uA into ibias alone) is far above
the static sleep power, so at low duty cycles the energy per wake-up is understated.

The amplitude follows ibias, because the pair's average current is held at a multiple of it: with ibias 20 %
low (8 uA) the settled amplitude at ss_0c fell to 392 mV, under the 400 mV row, and with 12 uA it rose
(doc/crossings.md). Keep ibias at its stated 10 uA.

The ready threshold follows vthr: the rows trip and trip_vthr_range below give the trip amplitude at 1.60 V
and at either end of vthr's range. The trip bench starts its ramp 60 ns after en, once the chain has settled,
and the trip rows (trip, trip_mismatch, trip_vthr_range, trip_mismatch_corners) are read that way. Sooner
after en the trip is lower, and in some fast mismatch samples under 360 mV. Ready still rises above 360 mV
there because, with vdd within its range, the amplitude passes it before the chain can decide.
