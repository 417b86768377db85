// tk_ctrl self-checking testbench
`timescale 1ns / 1ps

module tb_ctrl;

    // settle time after each input change; the kit's cell models take one unit delay per cell
    localparam int SETTLE = 5;
    localparam int RANDOM_STEPS = 4000;

    logic en;
    logic cmp;
    wire  ready, hdr_b, bias_en, bias_en_b, boost_b, sleep;

    int failures = 0;
    int checks = 0;
    integer seed = 32'h7a41;

    // reference state: the flag a rising cmp has set since en last rose
    logic expect_ready;

    tk_ctrl dut (
        .en(en), .cmp(cmp), .ready(ready), .hdr_b(hdr_b), .bias_en(bias_en),
        .bias_en_b(bias_en_b), .boost_b(boost_b), .sleep(sleep)
    );

    // compare one output with the reference
    task automatic expect_pin(input string name, input logic got, input logic want, input string step);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s: %s = %b, expected %b (en %b cmp %b)",
                         $time, step, name, got, want, en, cmp);
        end
    endtask

    // check every output against the reference
    task automatic check(input string step);
        #SETTLE;
        expect_pin("ready", ready, expect_ready, step);
        expect_pin("hdr_b", hdr_b, ~en, step);
        expect_pin("sleep", sleep, ~en, step);
        expect_pin("bias_en", bias_en, en, step);
        expect_pin("bias_en_b", bias_en_b, ~en, step);
        expect_pin("boost_b", boost_b, ~(en & ~expect_ready), step);
    endtask

    // drive en; the flag is cleared while en is low
    task automatic drive_en(input logic value, input string step);
        if (!value) expect_ready = 1'b0;
        en = value;
        check(step);
    endtask

    // drive cmp; only a rising edge with en high sets the flag
    task automatic drive_cmp(input logic value, input string step);
        if (value && !cmp && en) expect_ready = 1'b1;
        cmp = value;
        check(step);
    endtask

    // fail on any unknown or floating output; Icarus 13 gives $isunknown of a concatenation as 1
    // even when every bit is known, so the reduction XOR carries the test
    task automatic expect_known(input string step);
        checks++;
        if ((^{ready, hdr_b, bias_en, bias_en_b, boost_b, sleep}) === 1'bx) begin
            failures++;
            $display("FAIL %0t %s: unknown output ready %b hdr_b %b bias_en %b bias_en_b %b boost_b %b sleep %b",
                     $time, step, ready, hdr_b, bias_en, bias_en_b, boost_b, sleep);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset: en low from power-up with cmp left unknown, then driven low
        en = 1'b0;
        cmp = 1'bx;
        expect_ready = 1'b0;
        #SETTLE;
        expect_known("reset, cmp unknown");
        check("reset, cmp unknown");
        cmp = 1'b0;
        #SETTLE;
        expect_known("reset");
        check("reset");
        $display("reset test done: %0d failures", failures);

        // wake, then cmp toggling keeps the flag
        drive_en(1'b1, "wake");
        drive_cmp(1'b1, "wake, cmp rises");
        repeat (5) begin
            drive_cmp(1'b0, "cmp toggling, low");
            drive_cmp(1'b1, "cmp toggling, high");
        end

        // sleep clears the flag, cmp toggling while asleep leaves it clear
        drive_en(1'b0, "sleep");
        repeat (3) begin
            drive_cmp(1'b0, "asleep, cmp low");
            drive_cmp(1'b1, "asleep, cmp high");
        end

        // cmp high before en: no edge, so no flag until cmp falls and rises again
        drive_en(1'b1, "cmp high before en");
        drive_cmp(1'b0, "cmp high before en, cmp falls");
        drive_cmp(1'b1, "cmp high before en, cmp rises");

        // en glitch low while ready: cleared, and cmp still high does not set it again
        en = 1'b0;
        expect_ready = 1'b0;
        #1 en = 1'b1;
        check("en glitch low");
        drive_cmp(1'b0, "after glitch, cmp falls");
        drive_cmp(1'b1, "after glitch, cmp rises");

        // en glitch high with no cmp edge leaves the flag clear
        drive_en(1'b0, "sleep before high glitch");
        drive_cmp(1'b0, "cmp low before high glitch");
        en = 1'b1;
        #1 en = 1'b0;
        check("en glitch high");

        // cmp edge inside a short en pulse sets the flag, and en falling clears it
        drive_en(1'b1, "short burst");
        drive_cmp(1'b1, "short burst, cmp rises");
        drive_en(1'b0, "short burst ends");
        drive_cmp(1'b0, "short burst, cmp low");

        // re-wake: a few bursts in a row
        repeat (4) begin
            drive_en(1'b1, "re-wake");
            drive_cmp(1'b1, "re-wake, cmp rises");
            drive_cmp(1'b0, "re-wake, cmp falls");
            drive_en(1'b0, "re-wake, sleep");
        end
        $display("directed cases done: %0d checks, %0d failures", checks, failures);

        // seeded random sequences of en and cmp
        repeat (RANDOM_STEPS) begin
            #($unsigned($random(seed)) % 20);
            if ($random(seed) & 1)
                drive_en(~en, "random");
            else
                drive_cmp(~cmp, "random");
            expect_known("random");
        end
        $display("random sequence done: %0d checks, %0d failures", checks, failures);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
