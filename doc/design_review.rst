Design review
=============

The plan was reviewed before design by reading and hand calculation, against the requirements alone. Each
finding below has a failing case that the reviewers could show, the fix that went into the plan, and the
bench row or test that covers it. A second reading of the plan and the specification added S1. The change of
the gate bias to a current-held replica, made during design, was reviewed the same way (A1). A review of the
built circuit, after its first landing on the schematic at five corners, added F1 to F6. A review after the
release, on the extracted core, added G1 to G3, and two readings of the plan for the wake-up search added D1,
D4, D5, D7 and D8 (the quadrature version's D2, D3, D6, D9 and D10 come with that version). The status of each
finding on the current netlists is kept in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_0c a pfet_01v8 has V_SG = 0.65 V, about 0.2 V under its threshold, so a header or a PMOS load
       on vdd passes almost nothing and ready never rises.
     - high
     - The header gates vdig into vaux. Detector, replica and comparator run on vaux.
     - wake at every corner (ready_time); vaux_drop_mv printed
   * - R2
     - A 0.1 mV DC offset only moves the operating point. The tank then starts from ramp coupling or
       solver noise, 7 to 11 ns late, and the model cannot agree.
     - high
     - The seed is 0 V in the operating point and steps to 0.1 mV when the gates reach the start-up bias,
       which the deck finds itself.
     - null bench (null_seed), noref bench
   * - R3
     - Covering 2.23 to 2.67 GHz at every corner needs steps of 2.0 to 2.6 %, so the best code can lie
       1.15 % off at the cap-high corners.
     - high
     - Budget per corner: f(0) >= 2.52 GHz, f(15) <= 2.38 GHz, steps <= 1.5 %, units sized with the MIM
       edge term.
     - trim at every corner (trim, monotonic)
   * - R4
     - Sizing to (gm - g_o)/2 = 2.4 x loss without the coupling divider lands at a ratio of 1.7 to 2.1 at
       ss.
     - high
     - Size to (alpha gm - g_o)/2 >= 2.4 x loss with alpha from the tables.
     - gneg (gneg_margin, alpha printed); tests/test_gmid.py
   * - R5
     - Ready lags the amplitude by the chain's latency, so a trip at 150 mV still passes the
       amplitude-at-ready rows. A 5 fF coupling cap moves the trip by 50 mV over the cap corners.
     - high
     - A trip bench with a slow amplitude ramp and its own rows. Detector gain from large, ratio-matched
       capacitors.
     - trip at every corner (trip) and over 20 samples (trip_mismatch)
   * - R6
     - A re-wake after a short sleep finds the old envelope on the hold node and sets ready with no LO.
     - high
     - In sleep env is tied to ref and the comparator output is held low.
     - wake, two bursts, every corner and 20 samples
   * - R7
     - At ss_0c, 20 uA charges the 2 pF of gate nodes by 0.45 V in about 45 ns, so t90 reaches 50 to 70 ns.
     - medium
     - A boost current well above the run current while the gates charge.
     - wake prints start_cond_ns
   * - R8
     - With a fixed gate bias the pair's average current follows its gate swing, 1.5 to 2.5 mW at the
       start-up bias.
     - high
     - Boost bias for start-up, run bias after ready; power measured at run bias. See also A1.
     - wake (power); gneg prints ratio_run
   * - R9
     - The locked rows, run as planned, take 35 to 50 minutes of CI.
     - medium
     - Trim as one transient a corner, short wake bursts, 5 ps steps only where a frequency is read.
     - .ci/run prints its own time
   * - S1
     - vdig rises with en already high. The ready register is never cleared and can settle at 1 with no
       LO, and boost is then off, so the pair starts at run bias.
     - medium
     - en must be held low until vdig is valid, for at least 100 ns. The port table and the user guide say
       so.
     - none; no power-on clear is built
   * - A1
     - The current-held bias feeds the amplitude back into the gate bias. With C_c at 10.5 x 10.5 um the
       amplitude at ff_0c swings with a period of about 9 ns (squegging).
     - high
     - C_c of 8 x 8 um; 9.5 um was the last size that held.
     - wake at every corner (bias_loop_stable)
   * - F1
     - The current-held bias loop was shown only by a settled-ripple row with no step, no boost-to-run
       change and no samples, so a loop near squegging passed it. The onset (C_c of 10.5 um against 8 um)
       was a hand estimate.
     - high
     - C_c from 8 x 8 to 7 x 7 um. On the schematic the step bench showed the loop damped at every corner
       (worst decay ratio 0.45, ss_0c, code 0), with C_c at 1.2x in area giving 0.57 and 1.4x 0.79 at
       ff_0c, so its margin was under 1.2x; on the extracted core at 8 x 8 the ratio reached 0.89 at ff_0c,
       code 0. Scratch runs of the extracted step bench at ff_0c, code 0 settled the remedy: a capacitor on
       the bias node (0.3 to 3 pF) made the loop squeg, half R_b gave 0.33, C_c at 7 x 7 gave 0.21 and
       6 x 6 gave 0. With 7 x 7 drawn, the worst ratio is 0.20 over the five corners and 0.25 over 20
       samples at ss_0c (runs named in doc/review.md), and the gneg ratio stays at least 2.65.
     - step at every corner, codes 0 and 15 (bias_step_decay), 20 samples at ss_0c and ff_70c, code 0
       (bias_step_decay_mismatch); margin runs recorded in doc/failures.md
   * - F2
     - vdd ramped from 0 to 0.75 V in 2 ns, 30 ns after en, raised ready at 34.8 ns with 0.7 mV at the
       mixer gates (tt, code 15). The step reaches both detector gates through C_o and the coupling caps,
       and the replica gates, on a DC bias, do not see it.
     - high
     - The replica gate takes one coupling cap from lo_p and one from lo_n, the size of the detector's, and
       the replica copies the detector (two followers, equal sink current), so a common-mode step moves
       env and ref alike and only the swing can trip. The caps (4.5 um) add about 45 fF a side on lo_p and
       lo_n. The trip sigma is 17 mV over 10 samples at ss_0c and at ff_70c, over the 12 mV target.
     - order at every corner, vdd ramps of 1, 5 and 20 ns from en and 30 ns after it and the mixer bias
       30 ns late (order_not_early, order_ready_time), 20 samples at ss_0c and ff_70c
       (order_not_early_mismatch)
   * - F3
     - After an en-low of 10 to 35 ns the comparator output could be unclamped while vaux rises, because
       the clamp engages as slowly as it releases.
     - medium
     - The clamp engages at once: a diode from sleep charges its hold node within a ns, and the release
       stays slow. Without it, with the final detector at ff_70c, a 5 ns sleep left the comparator output
       high into the next wake, and after the next 10 ns sleep ready rose 0.6 ns after en with 3.3 mV at the
       gates.
     - rewake at every corner (rewake_5ns to rewake_50ns); the idle bench's re-wake ready level, after a
       sleep that follows a ready, and its idle comparator peak as max rows (trip_ready_low, trip_idle_cmp)
   * - F4
     - At boost amplitude with vthr at 1.65 V the detector follower gates reach about 2.0 V against vss,
       over the 1.8 V devices' rating. No row checked device voltages.
     - high
     - The followers sit in an isolated p-well with the bulk on the source, and the taps moved three string
       units below vthr. The bank's on switches reached 1.97 V (vdig on the gate, the switch nodes dipping
       below vss with the tank's common-mode ripple): each switch gate is now driven inside the bank, an on
       unit's plates sit at about 6 % of vdd while the LO is enabled, and the switches have their own
       p-well. They stayed within 1.933 V while the LO ran, but at the wake edge a gate at vdig over its
       well at vss read 1.950005 V; the well now rests at vdd while asleep (its divider's enable at the
       foot), and the stress bench reads 1.910 V at ff_0c, code 15.
     - stress at ff_0c and ff_70c, codes 0 and 15 (device_voltage)
   * - F5
     - The trim bench left out the detector's coupling on the mixer side of C_o, about -0.25 % in frequency
       by hand estimate, more with the common-mode-matched detector of F2.
     - medium
     - The trim bench instantiates the whole tahr_kindle with en held high, so the tank carries exactly the
       top level's load; the bank's fixed MIM was re-centred on that tank.
     - trim at every corner on the extracted core (trim, monotonic); bank_monotonic_mismatch over 20
       samples in the bank's own configuration
   * - F6
     - A clean-clone CI of the first landing took 1404 s before any layout or extraction, and the wake
       deck saved every node. On the extracted core a wake run costs four times the schematic's, because
       every drawn finger is a device.
     - medium
     - Every deck saves only the nodes it reads; the wake bench runs one burst and a sleep (301 ns in place
       of 551 ns, then 261 ns with the burst ending at 160 ns), its start-up probe has quiet supplies of
       its own so its devices are bypassed, and the trip and order runs, and the wake bench's mismatch
       samples, stop once ready is up; the idle and re-wake checks have a short bench of their own. The
       drawn blocks are simulated from Magic's extraction with the parallel fingers of each device merged
       into one (every wiring capacitor kept), and decks that read no frequency use 20 ps steps: a wake
       run fell from 208 s to 40 s with its figures within 0.6 %.
     - .ci/run prints its time; the figure is in the README
   * - G1
     - An en-low of 0.5 to 4 ns after a ready, or of 3 ns in mid growth, let ready rise again 0.5 to 2 ns
       after en with 50 to 147 mV at the gates: the tank decayed within the sleep while the detector's hold
       and the comparator's clamp were only partly reset.
     - high
     - The control holds every sleep to a minimum itself: a latch keeps the chain, the pair's bias and the
       header asleep until a timer of the kit's resistors and a MIM (9 to 18 ns over the corners) says the
       sleep was long enough, so no short en-low reaches the chain.
     - short at every corner (rewake_300ps to rewake_4ns, rewake_growth) beside rewake (5 to 50 ns)
   * - G2
     - The wake bench's sleep power averaged a recharge (374 nW falling to 136 nW at ff_70c), so the
       static sleep power was not known.
     - medium
     - A bench of its own sleeps 2 us after a burst and reads the last 500 ns; the model's energy per
       wake-up takes its sleep power from a run of that deck.
     - sleep at every corner (sleep_current at most 1 uA; sleep_nw printed)
   * - G3
     - The control's outputs overshoot vdig at their edges (1.985 V on bias_en_b at ff_0c) on 1.8 V gates.
     - medium
     - Not built. The cause is found: each hd output that rests at vdig is kicked 25 to 36 mV over it by its
       own input edge, and the pair's boost line, held by a minimum inverter, takes 187 mV from 3.4 fF of
       wiring to boost_b in the drawn pair.
     - stress at ff_0c and ff_70c (control_voltage, pending)
   * - D1
     - A count at LO/4 gave 1.3 % resolution, so codes 1 and 2 read alike at ss_70c and the search could end
       1.71 % off.
     - high
     - tk_prescale divides by four on transistors and its two bits join the count, so one count is one LO
       cycle; windows of five ref periods and two of seven.
     - count at every corner (count_error, count_error_fast); the logic bench's searches at every corner's
       frequency table
   * - D4
     - The additions as first planned would add about 14,000 CPU-seconds to CI.
     - medium
     - The search's cases run in Icarus around a behavioural LO; the count bench drives the prescaler alone;
       .ci/run prints its CPU-seconds.
     - .ci/run; the prescaler in the top level doubled the cost of a wake run, so the search is not yet
       in the top level (signoff/pending)
   * - D5
     - The held code had no reset: no vdig register has a known power-up state.
     - medium
     - rst_n clears the held code's valid flag; it is held low while vdig rises.
     - logic bench: the reset test from unknown inputs, and rst_n cases
   * - D7
     - Reading a running divider gave errors of four counts.
     - high
     - The gate is opened and shut on ref_clk edges and latched on the limiter's clock so only whole pulses
       pass; the divider starts cleared; the count is read half a ref period after the gate shuts.
     - count at every corner; logic bench
   * - D8
     - With ref_clk missing, ibias at 0 or an LO that dies, the search had no clock to end it, and a sticky
       flag could raise ready with no LO.
     - high
     - A 250 ns flag timeout on ref_clk, a missing-ref watchdog on LO/16, a range check on every count; every
       search ends with a re-arm of the ready chain, and ready waits for a fresh comparator rise.
     - logic bench (no flag, ref_clk stuck and stopping, LO dying, counts out of range); the transistor run
       with ref_clk stuck waits for the top level
