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

RESULTS_PLACEHOLDER
