// tk_lo_count LO counter above the prescaler
`timescale 1ps / 1ps

module tk_lo_count #(
    parameter int WIDTH = 9
) (
    input  logic             q1,
    input  logic             clr,
    output logic [WIDTH-1:0] count
);

    // q1 is the prescaler's second bit, so each falling edge is four LO cycles; the count of a window
    // is {count, q1, q0} once the gate has closed
    always_ff @(negedge q1 or posedge clr) begin
        if (clr) count <= '0;
        else     count <= count + 1'b1;
    end

endmodule
