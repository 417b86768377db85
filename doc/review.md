# Review findings and what closes them

The design review of the plan found the faults R1 to R9 before design. A second reading of the plan and the
specification added the case S1 below. The findings, their failing cases and fixes are recorded in the
design review record (doc/design_review.rst). This table names, for each, the bench row or test that shows it
closed, or says why it is still open. Rows are the sign-off configuration's (`signoff/tahr_kindle.toml`);
benches are in `benches/`.

| finding | closed by | status |
|---|---|---|
| R1 header and PMOS from 0.65 V | The header gates vdig into vaux. The wake bench raises ready at every corner (row ready_time, ss_0c and ss_70c included) and prints vaux_drop_mv, the header drop at run bias. | closed on the schematic |
| R2 DC seed seeds nothing | The wake seed is a source in series with the tank_n coil half that is 0 V in the operating point and steps to 0.1 mV when the gates reach the start-up bias, which the deck finds by bisecting a probe copy's bias with .op and .ac. The null bench runs the same start with the seed at 0 (row null_seed). | partly open: the comparison of the seeded growth with tau from gneg comes with the model |
| R3 bank coverage forces large steps | The trim bench prints the frequency of every code and the largest step at every corner (rows trim and monotonic). | open: the bank budget f(0) >= 2.52 GHz and f(15) <= 2.38 GHz is missed by about 0.3 % (signoff/pending, bank_coverage) |
| R4 sizing leaves out the coupling divider | gneg prints alpha and the ratio at boost and run (row gneg_margin); `tests/test_gmid.py` compares the tables' alpha with an .ac run. | closed on the schematic |
| R5 ready rows cannot see the trip point | The trip bench ramps the amplitude at lo_p/lo_n slower than the chain and reads it where ready rises (rows trip at every corner, trip_mismatch over 20 samples). | closed on the schematic |
| R6 re-wake from a stale envelope | In sleep env is tied to ref and the comparator output is clamped low. The wake bench runs two bursts 100 ns apart at every corner and over 20 mismatch samples (rows ready_not_early, ready_not_early_mismatch). | partly open: the case with vdd rising after en is not run yet |
| R7 bias ramp slew-limited | The boost current is 110 uA from a vdig mirror. The wake bench prints start_cond_ns, the time from en to the gates reaching the start-up bias. | closed on the schematic; the model's ramp comes with the model |
| R8 pair current follows the gate swing | The sense fingers hold the pair's average current (a change from the plan's fixed bias, see doc/failures.md). The wake bench prints power at run bias (row power); gneg prints ratio_run. | closed on the schematic |
| R9 CI time | One transient a corner for trim, two short bursts for wake, 5 ps only in trim. `.ci/run` prints its own time. | closed |
| S1 ready can power up high with en already high | The port table and the user guide require en to be held low until vdig is valid, for at least 100 ns. A scratch run of tk_ctrl alone at tt, with vdig ramped from 0 to 1.8 V in 100 ns and en tied to it, settled with ready low, but a simulator's power-up state of a register says nothing of the silicon's. | closed by the stated requirement; no power-on clear is built and no vdig-ramp bench is kept |
