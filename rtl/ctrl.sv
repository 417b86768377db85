// tk_ctrl wake control

module tk_ctrl (
    input  logic en,
    input  logic cmp,
    output logic ready,
    output logic hdr_b,
    output logic bias_en,
    output logic bias_en_b,
    output logic boost_b,
    output logic sleep
);

    logic ready_q;

    // sleep controls and pair bias enable
    assign hdr_b     = ~en;
    assign sleep     = ~en;
    assign bias_en   = en;
    assign bias_en_b = ~en;

    // sticky ready: the comparator output is the register's clock, and the register is held clear
    // while en is low, so a level left on cmp from an earlier burst cannot set it
    always_ff @(posedge cmp or negedge en) begin
        if (!en) ready_q <= 1'b0;
        else     ready_q <= 1'b1;
    end

    assign ready = ready_q;

    // boost from enable until ready
    assign boost_b = ~(en & ~ready_q);

endmodule
