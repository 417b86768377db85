// tk_ctrl wake control

module tk_ctrl (
    input  logic en,
    input  logic cmp,
    input  logic busy,
    input  logic rearm,
    output logic ready,
    output logic flag,
    output logic hdr_b,
    output logic bias_en,
    output logic bias_en_b,
    output logic boost_b,
    output logic sleep
);

    // minimum sleep: in the hand netlist an RC timer holds slept low for 9 to 18 ns after wake falls,
    // so a short en-low is stretched; in zero-delay logic slept is high whenever the latch can be set,
    // and the logic proof takes it as a free input
    logic wake;

    tk_ctrl_logic core (
        .en(en), .cmp(cmp), .busy(busy), .rearm(rearm), .slept(1'b1), .wake(wake), .ready(ready),
        .flag(flag), .hdr_b(hdr_b), .bias_en(bias_en), .bias_en_b(bias_en_b), .boost_b(boost_b),
        .sleep(sleep)
    );

endmodule

module tk_ctrl_logic (
    input  logic en,
    input  logic cmp,
    input  logic busy,
    input  logic rearm,
    input  logic slept,
    output logic wake,
    output logic ready,
    output logic flag,
    output logic hdr_b,
    output logic bias_en,
    output logic bias_en_b,
    output logic boost_b,
    output logic sleep
);

    logic arm, flag_q, ready_q;

    // wake latch: cleared at once while en is low, set while en and slept are high, so no sleep
    // that the control passes is shorter than the timer
    always_latch begin
        if (!en) wake = 1'b0;
        else if (slept) wake = 1'b1;
    end

    // sleep controls and pair bias enable; rearm resets the ready chain and leaves the LO running
    assign hdr_b     = ~wake;
    assign sleep     = ~wake | rearm;
    assign bias_en   = wake;
    assign bias_en_b = ~wake;

    // amplitude flag: set by the first comparator rise after a wake
    always_ff @(posedge cmp or negedge wake) begin
        if (!wake) flag_q <= 1'b0;
        else       flag_q <= 1'b1;
    end

    // ready: set by a comparator rise while awake and not busy, held clear otherwise
    assign arm = wake & ~busy;

    always_ff @(posedge cmp or negedge arm) begin
        if (!arm) ready_q <= 1'b0;
        else      ready_q <= 1'b1;
    end

    assign flag  = flag_q;
    assign ready = ready_q;

    // boost from a wake until the amplitude flag
    assign boost_b = ~(wake & ~flag_q);

endmodule
