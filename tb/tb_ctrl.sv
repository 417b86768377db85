// tk_ctrl self-checking testbench
`timescale 1ns / 1ps

module tb_ctrl;

    // settle time after each input change: longer than the hand netlist's minimum sleep (10 ns in
    // its logic model) and the unit delay of each cell, so both views settle alike
    localparam int SETTLE = 20;
    localparam int RANDOM_STEPS = 4000;

    logic en;
    logic cmp;
    logic busy;
    logic rearm;
    wire  ready, flag, hdr_b, bias_en, bias_en_b, boost_b, sleep;

    int failures = 0;
    int checks = 0;
    integer seed = 32'h7a41;

    // reference state: the flag set by the first rising cmp since en rose, and ready, set by a
    // rising cmp while en is high and busy low
    logic expect_flag;
    logic expect_ready;

    tk_ctrl dut (
        .en(en), .cmp(cmp), .busy(busy), .rearm(rearm), .ready(ready), .flag(flag), .hdr_b(hdr_b),
        .bias_en(bias_en), .bias_en_b(bias_en_b), .boost_b(boost_b), .sleep(sleep)
    );

    // compare one output with the reference
    task automatic expect_pin(input string name, input logic got, input logic want, input string step);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s: %s = %b, expected %b (en %b cmp %b busy %b rearm %b)",
                         $time, step, name, got, want, en, cmp, busy, rearm);
        end
    endtask

    // check every output against the reference
    task automatic check(input string step);
        #SETTLE;
        expect_pin("ready", ready, expect_ready, step);
        expect_pin("flag", flag, expect_flag, step);
        expect_pin("hdr_b", hdr_b, ~en, step);
        expect_pin("sleep", sleep, ~en | rearm, step);
        expect_pin("bias_en", bias_en, en, step);
        expect_pin("bias_en_b", bias_en_b, ~en, step);
        expect_pin("boost_b", boost_b, ~(en & ~expect_flag), step);
    endtask

    // drive en; flag and ready are cleared while en is low
    task automatic drive_en(input logic value, input string step);
        if (!value) begin
            expect_flag = 1'b0;
            expect_ready = 1'b0;
        end
        en = value;
        check(step);
    endtask

    // drive cmp; a rising edge with en high sets the flag, and ready too unless busy
    task automatic drive_cmp(input logic value, input string step);
        if (value && !cmp && en) begin
            expect_flag = 1'b1;
            if (!busy) expect_ready = 1'b1;
        end
        cmp = value;
        check(step);
    endtask

    // drive busy; ready is held clear while it is high
    task automatic drive_busy(input logic value, input string step);
        if (value) expect_ready = 1'b0;
        busy = value;
        check(step);
    endtask

    // drive rearm; it moves sleep alone
    task automatic drive_rearm(input logic value, input string step);
        rearm = value;
        check(step);
    endtask

    // fail on any unknown or floating output; Icarus 13 gives $isunknown of a concatenation as 1
    // even when every bit is known, so the reduction XOR carries the test
    task automatic expect_known(input string step);
        checks++;
        if ((^{ready, flag, hdr_b, bias_en, bias_en_b, boost_b, sleep}) === 1'bx) begin
            failures++;
            $display("FAIL %0t %s: unknown output ready %b flag %b hdr_b %b bias_en %b bias_en_b %b boost_b %b sleep %b",
                     $time, step, ready, flag, hdr_b, bias_en, bias_en_b, boost_b, sleep);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset: en low from power-up with cmp, busy and rearm left unknown, then driven low
        en = 1'b0;
        cmp = 1'bx;
        busy = 1'bx;
        rearm = 1'b0;
        expect_flag = 1'b0;
        expect_ready = 1'b0;
        #SETTLE;
        expect_known("reset, inputs unknown");
        check("reset, inputs unknown");
        cmp = 1'b0;
        busy = 1'b0;
        #SETTLE;
        expect_known("reset");
        check("reset");
        $display("reset test done: %0d failures", failures);

        // wake, then cmp toggling keeps flag and ready
        drive_en(1'b1, "wake");
        drive_cmp(1'b1, "wake, cmp rises");
        repeat (5) begin
            drive_cmp(1'b0, "cmp toggling, low");
            drive_cmp(1'b1, "cmp toggling, high");
        end

        // sleep clears both, cmp toggling while asleep leaves them clear
        drive_en(1'b0, "sleep");
        repeat (3) begin
            drive_cmp(1'b0, "asleep, cmp low");
            drive_cmp(1'b1, "asleep, cmp high");
        end

        // cmp high before en: no edge, so nothing until cmp falls and rises again
        drive_en(1'b1, "cmp high before en");
        drive_cmp(1'b0, "cmp high before en, cmp falls");
        drive_cmp(1'b1, "cmp high before en, cmp rises");

        // en glitch low while ready: cleared, and cmp still high does not set them again
        en = 1'b0;
        expect_flag = 1'b0;
        expect_ready = 1'b0;
        #1 en = 1'b1;
        check("en glitch low");
        drive_cmp(1'b0, "after glitch, cmp falls");
        drive_cmp(1'b1, "after glitch, cmp rises");

        // en glitch high with no cmp edge leaves both clear
        drive_en(1'b0, "sleep before high glitch");
        drive_cmp(1'b0, "cmp low before high glitch");
        en = 1'b1;
        #1 en = 1'b0;
        check("en glitch high");

        // cmp edge inside a short en pulse sets both, and en falling clears them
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

        // search: busy from the wake, the flag ends boost, ready stays clear, rearm pulses the
        // chain's reset inside busy, and ready waits for a fresh rise once busy has fallen
        drive_busy(1'b1, "search wake, busy");
        drive_en(1'b1, "search wake");
        drive_cmp(1'b1, "search, flag");
        drive_rearm(1'b1, "search, rearm");
        drive_cmp(1'b0, "search, rearm clamps cmp");
        drive_cmp(1'b1, "search, cmp rises inside rearm");
        drive_cmp(1'b0, "search, cmp falls inside rearm");
        drive_rearm(1'b0, "search, rearm ends");
        drive_busy(1'b0, "search, busy ends");
        drive_cmp(1'b1, "after search, fresh cmp rise");

        // a rise after rearm but before busy falls is not enough
        drive_en(1'b0, "sleep before second search");
        drive_busy(1'b1, "second search, busy");
        drive_en(1'b1, "second search wake");
        drive_cmp(1'b1, "second search, flag");
        drive_rearm(1'b1, "second search, rearm");
        drive_cmp(1'b0, "second search, rearm clamps cmp");
        drive_rearm(1'b0, "second search, rearm ends");
        drive_cmp(1'b1, "second search, cmp rises while busy");
        drive_busy(1'b0, "second search, busy ends");
        drive_cmp(1'b0, "second search, cmp falls");
        drive_cmp(1'b1, "second search, fresh cmp rise");

        // busy rising clears a ready that stands, and a sleep during a search clears the flag
        drive_busy(1'b1, "busy over a ready");
        drive_en(1'b0, "sleep during busy");
        drive_busy(1'b0, "busy ends asleep");
        $display("directed cases done: %0d checks, %0d failures", checks, failures);

`ifdef FUNCTIONAL
        // minimum sleep of the hand netlist: a 1 ns en-low is stretched, so bias_en stays low
        // for several ns after en is back, then rises without a new en edge
        drive_en(1'b1, "before short sleep");
        en = 1'b0;
        #1 en = 1'b1;
        #4;
        expect_pin("bias_en", bias_en, 1'b0, "short sleep held");
        expect_pin("sleep", sleep, 1'b1, "short sleep held");
        check("short sleep over");
        $display("minimum sleep done: %0d checks, %0d failures", checks, failures);
`endif

        // seeded random sequences of en, cmp, busy and rearm
        repeat (RANDOM_STEPS) begin
            #($unsigned($random(seed)) % 20);
            case ($unsigned($random(seed)) % 4)
                0: drive_en(~en, "random");
                1: drive_cmp(~cmp, "random");
                2: drive_busy(~busy, "random");
                default: drive_rearm(~rearm, "random");
            endcase
            expect_known("random");
        end
        $display("random sequence done: %0d checks, %0d failures", checks, failures);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
