# Review findings and what closes them

The design review of the plan found the faults R1 to R9 before design. A second reading of the plan and the
specification added the case S1 below, a review of the built circuit added F1 to F6, and a review after the
release with two readings of the search's plan added G1 to G3, D1, D4, D5, D7 and D8. The findings, their failing cases and fixes are recorded in the
design review record (doc/design_review.rst). This table names, for each, the bench row or test that shows it
closed, or says why it is still open. Rows are the sign-off configuration's (`signoff/tahr_kindle.toml`);
benches are in `benches/`.

| finding | closed by | status |
|---|---|---|
| R1 header and PMOS from 0.65 V | The header gates vdig into vaux. The wake bench raises ready at every corner (row ready_time, ss_0c and ss_70c included) and prints vaux_drop_mv, the header drop at run bias. | closed on the extracted core |
| R2 DC seed seeds nothing | The wake seed is a source in series with the tank_n coil half that is 0 V in the operating point and steps to 0.1 mV when the gates reach the start-up bias, which the deck finds by bisecting a probe copy's bias with .op and .ac. The null bench runs the same start with the seed at 0 (row null_seed); on the extracted core it holds only because the drawn pair and bank extract mirror-symmetric. | partly open: the comparison of the seeded growth with tau from gneg comes with the model |
| R3 bank coverage forces large steps | The trim bench prints the frequency of every code and the largest step at every corner (rows trim and monotonic), on the extracted core. | open: the bank budget f(0) >= 2.52 GHz and f(15) <= 2.38 GHz is missed by about 0.5 % (signoff/pending, bank_coverage); the trim and monotonic rows are met |
| R4 sizing leaves out the coupling divider | gneg prints alpha and the ratio at boost and run (row gneg_margin); `tests/test_gmid.py` compares the tables' alpha with an .ac run. | closed on the extracted core |
| R5 ready rows cannot see the trip point | The trip bench ramps the amplitude at lo_p/lo_n at 0.35 mV/ns and reads it where ready rises (the chain's lag adds about 7 mV: a ramp twice as fast read 7 mV higher) (rows trip at every corner, trip_mismatch over 20 samples at tt, trip_mismatch_corners over 20 samples at ss_0c and ff_70c). | closed; the detector chain is not drawn |
| R6 re-wake from a stale envelope | In sleep env is tied to ref and the comparator output is clamped low, and the clamp engages at once. The rewake bench re-wakes after sleeps of 5, 10, 20 and 50 ns at every corner; the order bench runs vdd rising after en. | closed on the extracted core |
| R7 bias ramp slew-limited | The boost current is 120 uA from a vdig mirror. The wake bench prints start_cond_ns, the time from en to the gates reaching the start-up bias. | closed on the extracted core; the model takes the gates' ramp from its gate-charge block run (model/) |
| R8 pair current follows the gate swing | The sense fingers hold the pair's average current (a change from the plan's fixed bias, see doc/failures.md). The wake bench prints power at run bias (row power); gneg prints ratio_run. | closed on the extracted core |
| R9 CI time | One transient a corner for trim, one short burst for wake, 5 ps only in trim. `.ci/run` prints its own time. | see F6 |
| S1 ready can power up high with en already high | The port table and the user guide require en to be held low until vdig is valid, for at least 100 ns. A scratch run of tk_ctrl alone at tt, with vdig ramped from 0 to 1.8 V in 100 ns and en tied to it, settled with ready low, but a simulator's power-up state of a register says nothing of the silicon's. | closed by the stated requirement; no power-on clear is built and no vdig-ramp bench is kept |
| F1 bias loop's stability asserted, not shown | The step bench prints the envelope's decay ratio after the boost-to-run change, ibias +10 % for 30 ns and a 50 mV vdd step, at every corner for codes 0 and 15 (bias_step_decay) and over 20 samples at ss_0c and ff_70c (bias_step_decay_mismatch). Margin runs with C_c at 1.2x and 1.4x on the schematic, and the extracted runs that chose 7 x 7 um, are in doc/failures.md. The planted fault cc_oversized (C_c back at 8 x 8 um in schematic and layout) was caught by bias_step_decay until the run current rose to 60 uA; it now reads at most 0.44 and is a listed miss (signoff/pending). | closed on the extracted core: C_c at 7 x 7 um (doc/failures.md); the rows are met in the CI run named in the README |
| F2 detector reads common mode | The replica takes one coupling cap from each of lo_p and lo_n. The order bench runs vdd ramps of 1, 5 and 20 ns with en and 30 ns after it, and the mixer bias 30 ns late, at every corner (order_not_early, order_ready_time) and 20 samples at ss_0c and ff_70c (order_not_early_mismatch). | closed on the extracted core |
| F3 sleep clamp as slow to engage as to release | A diode from sleep engages the clamp at once. The rewake bench runs sleeps of 5 to 50 ns at every corner (rewake_5ns to rewake_50ns); the idle bench's re-wake ready level, after a sleep that follows a ready, and its idle comparator peak are max rows (trip_ready_low, trip_idle_cmp). | closed on the extracted core |
| F4 device voltages | The stress bench prints the largest gate-source, gate-bulk, drain-source and drain-gate voltage of the pair, sense fingers, bank switches and followers at ff_0c and ff_70c with vthr at 1.65 V (device_voltage). The bank drives each switch gate from inside over a raised channel level, and the switches sit in their own p-well, which rests at vdd while asleep; the bench reads each switch gate against its nodes, its well and its driver's low level. | closed on the extracted core: 1.910 V at ff_0c, code 15 (`signoff sim` of the stress bench on 3343b17 with the bank's well fix); the figure of the CI run is in the datasheet |
| F5 trim bench's load | The trim bench instantiates the whole top level. | closed on the extracted core |
| F6 CI time | Decks save only what they read; one-burst wake ending at 160 ns; isolated start-up probe; the drawn blocks simulated with their parallel fingers merged (`make extracted`); 20 ps steps where no frequency is read; the trip and order runs, and the wake bench's mismatch samples, stop once ready is up; the idle and re-wake checks in a short bench of their own. | closed: clean-clone runs took 1304 s (50a17af), 1608 s (aadbd53) and 1618 s (3742ee6) against 1800 s, about 10 % to spare in the later two |
| G1 short sleeps break the ready invariant | The control holds every sleep to its minimum (9 to 18 ns over the corners) with a latch and a timer of the kit's resistors and a MIM. The short bench re-wakes after en-lows of 0.3, 0.5, 1, 2, 3 and 4 ns after a ready and one of 3 ns in mid growth, at every corner (rewake_300ps to rewake_4ns, rewake_growth); the rewake bench keeps the 5 to 50 ns sleeps. | closed on the extracted core; the figures of the CI run are in the datasheet |
| G2 sleep power read during a recharge | The sleep bench reads the last 500 ns of a 2 us sleep after a burst at every corner (sleep_current, at most 1 uA at every corner; sleep_nw printed); the model takes its sleep power from a run of the same deck. | closed |
| G3 control outputs over vdig | The stress bench reads the control's outputs and the pair's boost line against both rails (control_voltage). No remedy is built. | open: 2.126 to 2.137 V at the fast corners (signoff/pending, control_voltage) |
| D1 one count was four LO cycles | tk_prescale divides by four on transistors, and its bits join the count. The count bench counts one window of five ref periods against the LO cycles at 2.1 and 2.5 GHz at every corner and at 2.8 GHz at tt and the fast corners (count_error, count_error_fast); the logic bench runs searches on every corner's frequency table. | closed for the count; the window plan misses the architecture's resolution budget (signoff/pending, search_budget) |
| D4 CI time | Sequence cases run in Icarus; the count bench drives the prescaler alone; `.ci/run` prints its CPU-seconds. | open: the prescaler doubles a wake run's cost in the top level, so the search is not yet there (signoff/pending, wakeup_search) |
| D5 held code without a reset | rst_n clears the valid flag; the logic bench's reset test starts from unknown inputs and fails on any X, and its rst_n cases check that the pins are used after it. | closed in the logic |
| D7 reading a running divider | The gate opens and shuts on ref_clk edges and is latched on the limiter's clock; the divider starts cleared; the count is read half a ref period after the gate shuts (count bench; logic bench). | closed for the prescaler and the logic; on the whole LO only in one scratch search at tt |
| D8 no clock for the end conditions | Flag timeout on ref_clk, missing-ref watchdog on LO/16, range check, re-arm after every search; the logic bench runs each case. | closed in the logic; the transistor run with ref_clk stuck waits for the top level |
