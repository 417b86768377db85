// tk_search wake-up code search
`timescale 1ps / 1ps

module tk_search #(
    parameter int SHORT = 5,          // ref periods of the first three windows
    parameter int LONG = 7,           // ref periods of the last two windows
    parameter int REF_MHZ = 32,       // ref_clk
    parameter int TARGET_MHZ = 2450,  // LO frequency searched for
    parameter int LOW_MHZ = 1900,     // plausible count range, as LO frequency
    parameter int HIGH_MHZ = 3100,
    parameter int FLAG_EDGES = 8,     // ref_clk rises after en that the flag may take: 250 ns
    parameter int WATCH_Q3 = 16,      // LO/16 cycles with no ref_clk edge that end a search
    parameter int REARM_Q3 = 8        // LO/16 cycles of re-arm once ref_clk is lost
) (
    input  logic       en,
    input  logic       search,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       flag,
    input  logic       q0,
    input  logic       q1,
    input  logic [3:0] code_pin,
    output logic [3:0] code,
    output logic       busy,
    output logic       rearm,
    output logic       pre_en_b,
    output logic       gate,
    output logic       clr,
    output logic       search_ok
);

    // phases of the search on ref_clk
    localparam logic [1:0] WAIT = 2'd0;  // for the amplitude flag
    localparam logic [1:0] RUN = 2'd1;   // windows and their decisions
    localparam logic [1:0] ARM = 2'd2;   // re-arm of the ready chain, one ref period
    localparam logic [1:0] OVER = 2'd3;  // search ended, prescaler off

    // ---- wake: search is sampled on en's rise ----

    logic search_q;   // search at the last wake
    logic started;    // differs from finished from each wake with search high
    logic finished;   // copies started when a search completes
    logic run;

    always_ff @(posedge en or negedge rst_n) begin
        if (!rst_n) begin
            search_q <= 1'b0;
            started <= 1'b0;
        end else begin
            search_q <= search;
            if (search) started <= ~finished;
        end
    end

    // search must stay high while the search runs; its fall ends the search as a sleep does
    assign run = en & rst_n & search & search_q;

    // ---- the LO counter and the watchdog on LO/16 ----

    logic [6:0] count_high;
    logic [10:0] count;
    logic lost;       // no ref_clk edge within WATCH_Q3 cycles of q3
    logic lost_over;  // re-arm after the loss done
    logic ended;      // search over by either clock
    logic active;     // prescaler powered and its divider free to run

    // At the slow Liberty corner a flop's clock to output alone takes 0.93 ns of q1's 1.44 ns, so
    // the divider goes on as two ripple stages and the counter and watchdog run at LO/16. The first
    // stage toggles on q1's rise, on a rising-edge flop whose setup is a third of a falling-edge
    // one's; while q1 is high, the bits above it are then one q1 period ahead. Each stage has an
    // inverted copy that the count reads, so no reader loads a stage's toggle loop.
    logic divide_q2;
    logic divide_q3;
    logic copy_q2_n;
    logic copy_q3_n;

    always_ff @(posedge q1 or posedge clr) begin
        if (clr) begin
            divide_q2 <= 1'b0;
            copy_q2_n <= 1'b1;
        end else begin
            divide_q2 <= ~divide_q2;
            copy_q2_n <= divide_q2;
        end
    end

    always_ff @(negedge divide_q2 or posedge clr) begin
        if (clr) begin
            divide_q3 <= 1'b0;
            copy_q3_n <= 1'b1;
        end else begin
            divide_q3 <= ~divide_q3;
            copy_q3_n <= divide_q3;
        end
    end

    tk_lo_count #(.WIDTH(7)) lo_counter (.q1(divide_q3), .clr(clr), .count(count_high));

    // read only while the gate is shut and the ripple has stopped; bit 1 is q1
    assign count = {count_high, ~copy_q3_n, ~copy_q2_n, q1, q0};

    logic ref_toggle;
    logic [2:0] ref_seen;  // ref_toggle through two synchroniser stages, then its last value
    logic [4:0] watch;

    always_ff @(posedge divide_q3 or negedge run) begin
        if (!run) begin
            ref_seen <= '0;
            watch <= '0;
            lost <= 1'b0;
            lost_over <= 1'b0;
        end else begin
            ref_seen <= {ref_seen[1:0], ref_toggle};
            if (!lost) begin
                if (ref_seen[2] != ref_seen[1]) watch <= '0;
                else if (watch == 5'(WATCH_Q3 - 1)) begin
                    lost <= 1'b1;
                    watch <= '0;
                end else watch <= watch + 1'b1;
            end else if (!lost_over) begin
                if (watch == 5'(REARM_Q3 - 1)) lost_over <= 1'b1;
                else watch <= watch + 1'b1;
            end
        end
    end

    // ---- the search on ref_clk ----

    // the search's registers on ref_clk run while ref_clk is not lost
    logic ref_live;
    assign ref_live = run & ~lost;

    logic [1:0] phase;
    logic [3:0] tick;        // ref periods in the wait or the window
    logic [2:0] step;        // window: bits 3 to 0, then the neighbour
    logic [3:0] trial;
    logic shut_request;
    logic clear_toggle;

    // negedge side: flag synchroniser, gate and the end of each clear pulse
    logic flag_seen;
    logic shut;
    logic clear_done;

    always_ff @(negedge ref_clk or negedge ref_live) begin
        if (!ref_live) begin
            flag_seen <= 1'b0;
            shut <= 1'b0;
            clear_done <= 1'b0;
        end else begin
            flag_seen <= flag;
            shut <= shut_request;
            clear_done <= clear_toggle;
        end
    end

    // Thresholds in counts: above the target keeps a SAR bit; outside the range ends the search. The
    // count read is four more than the LO cycles while q1 is high, so each test has a second constant
    // four higher, which keeps the subtraction off the path to the next code.
    localparam int OVER_SHORT = TARGET_MHZ * SHORT / REF_MHZ;
    localparam int OVER_LONG = TARGET_MHZ * LONG / REF_MHZ;
    localparam int LOW_SHORT = (LOW_MHZ * SHORT + REF_MHZ - 1) / REF_MHZ;
    localparam int LOW_LONG = (LOW_MHZ * LONG + REF_MHZ - 1) / REF_MHZ;
    localparam int HIGH_SHORT = HIGH_MHZ * SHORT / REF_MHZ;
    localparam int HIGH_LONG = HIGH_MHZ * LONG / REF_MHZ;

    logic long_window;
    logic [3:0] periods;
    logic [10:0] over_at;
    logic [10:0] low_at;
    logic [10:0] high_at;
    logic over_target;
    logic in_range;

    assign long_window = step >= 3'd3;
    assign periods = long_window ? 4'(LONG) : 4'(SHORT);
    assign over_at = (long_window ? 11'(OVER_LONG) : 11'(OVER_SHORT)) + {8'd0, count[1], 2'd0};
    assign low_at = (long_window ? 11'(LOW_LONG) : 11'(LOW_SHORT)) + {8'd0, count[1], 2'd0};
    assign high_at = (long_window ? 11'(HIGH_LONG) : 11'(HIGH_SHORT)) + {8'd0, count[1], 2'd0};
    assign over_target = count > over_at;
    assign in_range = count >= low_at && count <= high_at;

    // The nearer of the last two counts, from registers a ref period after the last window: code r
    // runs faster than code r + 1, and r is nearer when the two cycle counts sum to less than twice
    // the target.
    logic [10:0] count_last;   // count of the LSB trial
    logic [10:0] count_final;  // count of the neighbour
    logic kept_last;           // the LSB trial kept its bit
    logic [10:0] cycles_last;
    logic [10:0] cycles_final;
    logic [10:0] cycles_r;
    logic [10:0] cycles_r1;
    logic [16:0] scaled_sum;
    logic take_r;
    logic [3:0] code_r;

    assign cycles_last = count_last - {8'd0, count_last[1], 2'd0};
    assign cycles_final = count_final - {8'd0, count_final[1], 2'd0};
    assign cycles_r = kept_last ? cycles_last : cycles_final;
    assign cycles_r1 = kept_last ? cycles_final : cycles_last;
    assign code_r = kept_last ? trial - 4'd1 : trial;
    assign scaled_sum = 17'({1'b0, cycles_r} + {1'b0, cycles_r1}) * 17'(REF_MHZ);
    assign take_r = (cycles_r >= cycles_r1) ? (scaled_sum < 17'(2 * TARGET_MHZ * LONG))
                                            : (scaled_sum > 17'(2 * TARGET_MHZ * LONG));

    // the decision at the end of each window; the result is taken as the re-arm ends
    logic deciding;
    logic completes;
    logic completing;
    logic [3:0] result;

    assign deciding = (phase == RUN) && (tick == periods);
    assign completes = in_range && (step == 3'd4 || (step == 3'd3 && over_target && trial == 4'd15));
    assign result = (step == 3'd5) ? (take_r ? code_r : code_r + 4'd1) : 4'd15;

    always_ff @(posedge ref_clk or negedge ref_live) begin
        if (!ref_live) begin
            phase <= WAIT;
            tick <= '0;
            step <= '0;
            trial <= 4'd8;
            kept_last <= 1'b0;
            count_last <= '0;
            count_final <= '0;
            completing <= 1'b0;
            shut_request <= 1'b0;
            clear_toggle <= 1'b0;
            ref_toggle <= 1'b0;
        end else begin
            ref_toggle <= ~ref_toggle;
            case (phase)

                // the flag, then a clear pulse to the next fall, where window 1 opens
                WAIT: begin
                    tick <= tick + 1'b1;
                    if (flag_seen) begin
                        phase <= RUN;
                        tick <= '0;
                        clear_toggle <= ~clear_toggle;
                    end else if (tick == 4'(FLAG_EDGES - 1)) phase <= ARM;
                end

                // A window opens on the fall that ends a clear pulse and shuts periods later; the
                // rise after that decides, with the count frozen for half a period.
                RUN: begin
                    tick <= tick + 1'b1;
                    if (tick == periods - 4'd1) shut_request <= 1'b1;
                    if (deciding) begin
                        tick <= '0;
                        shut_request <= 1'b0;
                        clear_toggle <= ~clear_toggle;
                        step <= step + 1'b1;
                        if (!in_range || completes) begin
                            phase <= ARM;
                            completing <= completes;
                            count_final <= count;
                        end else if (step < 3'd3) begin
                            // SAR: a count above the target keeps the bit; then try the next bit
                            trial <= (over_target ? trial : trial & ~(4'd8 >> step)) | (4'd4 >> step);
                        end else begin
                            // LSB: keep its count and measure the neighbour not yet measured
                            kept_last <= over_target;
                            count_last <= count;
                            trial <= over_target ? trial + 4'd1 : trial - 4'd1;
                        end
                    end
                end

                ARM: phase <= OVER;

                default: phase <= OVER;
            endcase
        end
    end

    // held code: kept while vdig is up; only rst_n clears it
    logic [3:0] held;
    logic valid;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            valid <= 1'b0;
            finished <= 1'b0;
        end else if (ref_live && phase == ARM && completing) begin
            held <= result;
            valid <= 1'b1;
            finished <= started;
        end
    end

    // ---- outputs ----

    assign ended = (phase == OVER) | lost_over;
    assign active = run & ~ended;
    assign busy = active;
    assign rearm = run & (((phase == ARM) & ~lost) | (lost & ~lost_over));
    assign pre_en_b = ~active;
    assign gate = active & ~shut;
    // The divider is cleared while asleep and once a search is over on ref_clk; after a loss of
    // ref_clk the gate alone stops it, so that no register on the divider's clocks clears it.
    assign clr = ~run | (phase == OVER) | (clear_toggle ^ clear_done);
    assign search_ok = valid & (started == finished);
    assign code = (active & ~lost & (phase == WAIT || phase == RUN || completing)) ? trial
                : (valid ? held : code_pin);

endmodule
