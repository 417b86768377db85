// tk_search self-checking testbench
`timescale 1ps / 1fs

module tb_search;

    localparam real PERIOD = 31250.0;     // ref_clk, 32 MHz
    localparam real TARGET = 2.45;        // GHz
    localparam real TIME_LIMIT = 1.2e6;   // search time row, en to busy low
    localparam real FLAG_LIMIT = 250.0e3; // no flag within this ends the search
    localparam real LO_START = 8.0e3;     // LO oscillating after en
    localparam real PRESCALE_DELAY = 60.0;  // each divider stage, after its clock
    localparam int SHORT = 5;
    localparam int LONG = 7;

    // LO_CORNERS, corner_name[], corner_freq[][] and load_table(), written from the frequency table
    `include "lo_freq.svh"

    // every input unknown until vdig is up, so the register clears see their edge
    logic en;
    logic search;
    logic ref_clk;
    logic rst_n;
    logic flag;
    logic q0;
    logic q1;
    logic [3:0] code_pin;
    wire [3:0] code;
    wire busy, rearm, pre_en_b, gate, clr, search_ok;

    tk_search dut (
        .en(en), .search(search), .ref_clk(ref_clk), .rst_n(rst_n), .flag(flag), .q0(q0), .q1(q1),
        .code_pin(code_pin), .code(code), .busy(busy), .rearm(rearm), .pre_en_b(pre_en_b), .gate(gate),
        .clr(clr), .search_ok(search_ok)
    );

    int failures = 0;
    int checks = 0;
    int case_failures;

    task automatic expect_true(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            if (failures <= 40) $display("FAIL %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    // ---- ref_clk: free running, stopped at its level on demand ----

    bit ref_running = 1'b1;
    always #(PERIOD / 2) if (ref_running) ref_clk = ~ref_clk;

    // ---- LO: frequency of the code on the bank, from the table in use ----

    real lo_freq [0:15];
    real lo_scale = 1.0;
    bit lo_alive = 1'b1;
    logic lo = 1'b0;
    int seed = 32'h5eac;

    function automatic real lo_half_period();
        real f;
        if ((^code) === 1'bx) f = lo_freq[0];
        else f = lo_freq[code];
        return 500.0 / (f * lo_scale);
    endfunction

    always begin
        if (!(en && lo_alive)) begin
            lo = 1'b0;
            wait (en && lo_alive);
            #(LO_START + 1.0 * ($unsigned($random(seed)) % 400));
        end else begin
            #(lo_half_period());
            lo = ~lo;
        end
    end

    // ---- tk_prescale: gate, clear, q0 on each passed LO rise, q1 on each fall of q0 ----

    int passed = 0;

    always @(posedge lo) begin
        if (gate === 1'b1 && clr === 1'b0 && pre_en_b === 1'b0) begin
            passed++;
            #(PRESCALE_DELAY);
            if (clr === 1'b0 && pre_en_b === 1'b0) q0 = ~q0;
        end
    end

    always @(negedge q0) begin
        if (clr === 1'b0 && pre_en_b === 1'b0) begin
            #(PRESCALE_DELAY);
            if (clr === 1'b0 && pre_en_b === 1'b0) q1 = ~q1;
        end
    end

    always @(clr or pre_en_b) begin
        if (clr !== 1'b0 || pre_en_b !== 1'b0) begin
            q0 = 1'b0;
            q1 = 1'b0;
        end
    end

    // ---- amplitude flag from tk_ctrl: a delay after en, cleared while en is low ----

    real flag_delay = 25.0e3;  // negative: the flag never rises
    int wake_number = 0;

    always @(posedge en) begin : raise_flag
        int this_wake;
        wake_number++;
        this_wake = wake_number;
        if (flag_delay >= 0.0) begin
            #(flag_delay);
            if (en && wake_number == this_wake) flag = 1'b1;
        end
    end

    always @(negedge en) flag = 1'b0;

    // ---- monitors: times of the outputs' edges, windows, X, rearm inside busy ----

    real t_en, t_busy_rise, t_busy_fall, t_rearm_rise, t_rearm_fall, t_ok_rise;
    real window_start;
    real windows [$];
    int passed_start;
    int window_passed [$];
    int window_code [$];
    int window_count = 0;
    bit open_window = 1'b0;
    bit watch_x = 1'b0;
    int x_reports = 0;

    always @(posedge en) t_en = $realtime;
    always @(posedge busy) t_busy_rise = $realtime;
    always @(negedge busy) t_busy_fall = $realtime;
    always @(posedge rearm) t_rearm_rise = $realtime;
    always @(negedge rearm) t_rearm_fall = $realtime;
    always @(posedge search_ok) t_ok_rise = $realtime;

    // a window is the divider free to count that ends by the gate shutting
    wire counting = gate === 1'b1 && clr === 1'b0 && pre_en_b === 1'b0;
    always @(counting) begin
        if (counting) begin
            open_window = 1'b1;
            window_start = $realtime;
            passed_start = passed;
        end else if (open_window) begin
            open_window = 1'b0;
            if (gate === 1'b0 && clr === 1'b0 && pre_en_b === 1'b0) begin
                windows.push_back($realtime - window_start);
                window_passed.push_back(passed - passed_start);
                window_code.push_back(code);
                window_count++;
            end
        end
    end

    always @(rearm or busy) begin
        #1.0;
        if (watch_x && rearm === 1'b1) expect_true(busy === 1'b1, "rearm high outside busy");
    end

    always @(code or busy or rearm or pre_en_b or gate or clr or search_ok) begin
        if (watch_x && (^{code, busy, rearm, pre_en_b, gate, clr, search_ok}) === 1'bx) begin
            x_reports++;
            if (x_reports <= 5) expect_true(1'b0, "unknown output");
        end
    end

    // ---- steps of a case ----

    // en rises this far after a ref_clk rise (or now, with ref_clk stopped)
    task automatic wake(input bit with_search, input real offset);
        search = with_search;
        windows.delete();
        window_passed.delete();
        window_code.delete();
        window_count = 0;
        t_busy_rise = -1.0;
        t_busy_fall = -1.0;
        t_rearm_rise = -1.0;
        t_rearm_fall = -1.0;
        t_ok_rise = -1.0;
        if (ref_running) @(posedge ref_clk);
        #(offset);
        en = 1'b1;
    endtask

    task automatic sleep(input real length);
        en = 1'b0;
        #(length);
    endtask

    // wait for busy to fall, at most limit after en; true if it fell
    task automatic wait_search_end(input real limit);
        fork
            begin : waiting
                #1.0;
                wait (busy === 1'b0);
            end
            begin
                #(limit);
            end
        join_any
        disable fork;
        #1.0;
    endtask

    function automatic int nearest_code();
        int best = 0;
        for (int c = 1; c < 16; c++)
            if ((lo_freq[c] - TARGET) ** 2 < (lo_freq[best] - TARGET) ** 2) best = c;
        return best;
    endfunction

    function automatic real abs_real(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // outputs after a search that ended without a result
    task automatic expect_failed(input string name, input int held_code, input bit held_valid);
        expect_true(busy === 1'b0, {name, ": busy still high"});
        expect_true(search_ok === 1'b0, {name, ": search_ok high"});
        expect_true(code === (held_valid ? 4'(held_code) : code_pin), {name, ": code not the held code or pins"});
        // after a loss of ref_clk the gate alone stops the divider
        expect_true(pre_en_b === 1'b1 && gate === 1'b0 && (clr === 1'b1 || !ref_running),
                    {name, ": prescaler left on"});
        expect_true(t_rearm_rise > 0.0 && t_rearm_fall - t_rearm_rise >= PERIOD - 1.0,
                    {name, ": no re-arm of at least one ref period"});
        expect_true(abs_real(t_rearm_fall - t_busy_fall) < 5.0, {name, ": busy does not end with the re-arm"});
    endtask

    // a wake with search low: the held code where valid, else the pins; nothing else moves
    task automatic check_plain_wake(input string name, input int held_code, input bit held_valid);
        logic ok_before;
        ok_before = search_ok;
        wake(1'b0, 3000.0);
        #(400.0e3);
        expect_true(code === (held_valid ? 4'(held_code) : code_pin), {name, ": code not the held code or pins"});
        expect_true(t_busy_rise < 0.0 && busy === 1'b0 && t_rearm_rise < 0.0, {name, ": busy or rearm moved"});
        expect_true(pre_en_b === 1'b1 && gate === 1'b0 && clr === 1'b1, {name, ": prescaler on"});
        expect_true(search_ok === ok_before, {name, ": search_ok changed"});
        sleep(200.0e3);
    endtask

    // ---- the held code as the bench expects it ----

    int held = 0;
    bit held_valid = 1'b0;
    bit last_ok = 1'b0;

    // The search replayed on the LO cycles that each window passed: the code of every window and the
    // result, so a count one off near a threshold or a wrong decision fails even where the result holds.
    task automatic check_decisions(input string name, input int got);
        int trial = 8;
        int last_code = 0;
        int last_count = 0;
        int want = -1;
        foreach (windows[k]) begin
            real target = TARGET * (k < 3 ? SHORT : LONG) * PERIOD / 1000.0;
            bit over = window_passed[k] > target;
            expect_true(window_code[k] == trial, $sformatf("%s: window %0d on code %0d, expected %0d", name,
                                                           k + 1, window_code[k], trial));
            if (k < 3) begin
                trial = (over ? trial : trial & ~(8 >> k)) | (4 >> k);
            end else if (k == 3) begin
                last_code = trial;
                last_count = window_passed[k];
                if (over && trial == 15) want = 15;
                trial = over ? trial + 1 : trial - 1;
            end else begin
                want = abs_real(last_count - target) < abs_real(window_passed[k] - target) ? last_code : trial;
            end
        end
        expect_true(got == want, $sformatf("%s: result %0d, the counts give %0d", name, got, want));
    endtask

    // a full search on the table in use; accept either of two codes when the target lies between them
    task automatic full_search(input string name, input real offset, input int want_a, input int want_b);
        real t_done;
        int got;
        case_failures = 0;
        wake(1'b1, offset);
        #(20.0e3);
        expect_true(busy === 1'b1 && search_ok === 1'b0, {name, ": busy low or search_ok high at the wake"});
        expect_true(pre_en_b === 1'b0, {name, ": prescaler off during the search"});
        wait_search_end(TIME_LIMIT + 200.0e3);
        got = code;
        t_done = t_busy_fall - t_en;
        expect_true(busy === 1'b0, {name, ": search did not end"});
        expect_true(got == want_a || got == want_b, $sformatf("%s: code %0d, expected %0d or %0d", name, got,
                                                              want_a, want_b));
        expect_true(search_ok === 1'b1, {name, ": search_ok low"});
        expect_true(t_ok_rise > t_en && abs_real(t_ok_rise - t_busy_fall) < 5.0,
                    {name, ": search_ok not set as busy falls"});
        expect_true(t_done > 0.0 && t_done <= TIME_LIMIT, $sformatf("%s: done %0.1f ns after en", name,
                                                                      t_done / 1000.0));
        expect_true(t_rearm_fall - t_rearm_rise >= PERIOD - 1.0 && abs_real(t_rearm_fall - t_busy_fall) < 5.0,
                    {name, ": re-arm not one ref period at the end"});
        expect_true(pre_en_b === 1'b1 && gate === 1'b0 && clr === 1'b1, {name, ": prescaler left on"});
        expect_true(windows.size() == (got == 15 ? 4 : 5), $sformatf("%s: %0d windows", name, windows.size()));
        check_decisions(name, got);
        foreach (windows[i]) begin
            int periods = i < 3 ? SHORT : LONG;
            expect_true(abs_real(windows[i] - periods * PERIOD) < 5.0,
                        $sformatf("%s: window %0d of %0.3f ns", name, i + 1, windows[i] / 1000.0));
        end
        $display("search %s: code %0d at %0.3f GHz (%+0.2f %%), result at %0.1f ns, busy low at %0.1f ns, %0s",
                 name, got, lo_freq[got], 100.0 * (lo_freq[got] / TARGET - 1.0), (t_ok_rise - t_en) / 1000.0,
                 t_done / 1000.0, case_failures == 0 ? "pass" : "FAIL");
        if (search_ok === 1'b1) begin
            held = got;
            held_valid = 1'b1;
        end
        #(100.0e3);
        sleep(200.0e3);
    endtask

    // a search that must end without a result; en stays high until the end of the case
    task automatic report_failed(input string name);
        expect_failed(name, held, held_valid);
        $display("case %s: ended %0.1f ns after en, re-arm %0.1f ns, code %0d, %0s", name,
                 (t_busy_fall - t_en) / 1000.0, (t_rearm_fall - t_rearm_rise) / 1000.0, code,
                 case_failures == 0 ? "pass" : "FAIL");
    endtask

    task automatic use_corner(input int corner);
        for (int c = 0; c < 16; c++) lo_freq[c] = corner_freq[corner][c];
    endtask

    // en this far after a ref_clk rise puts the flag just after a fall (latest window) and early
    function automatic real phase(input int which);
        return which == 0 ? 21.9e3 : (which == 1 ? 6.0e3 : 14.0e3);
    endfunction
    real longest = 0.0;
    string longest_at;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        load_table();
        use_corner(0);
        #(1.0);
        rst_n = 1'b0;
        en = 1'b0;
        search = 1'b0;
        flag = 1'b0;
        q0 = 1'b0;
        q1 = 1'b0;
        ref_clk = 1'b0;
        code_pin = 4'd10;

        // reset: rst_n low while vdig rises, en low
        #(100.0e3);
        case_failures = 0;
        expect_true((^{code, busy, rearm, pre_en_b, gate, clr, search_ok}) !== 1'bx, "unknown output in reset");
        expect_true(code === code_pin && busy === 1'b0 && rearm === 1'b0 && search_ok === 1'b0,
                    "outputs in reset");
        expect_true(pre_en_b === 1'b1 && gate === 1'b0 && clr === 1'b1, "prescaler on in reset");
        rst_n = 1'b1;
        #(100.0e3);
        expect_true((^{code, busy, rearm, pre_en_b, gate, clr, search_ok}) !== 1'bx, "unknown output after reset");
        watch_x = 1'b1;
        $display("reset test done: %0d failures", failures);

        // a wake with search low before any search: the pins
        case_failures = 0;
        check_plain_wake("plain wake before any search", 0, 1'b0);
        $display("case plain wake before any search: %0s", case_failures == 0 ? "pass" : "FAIL");

        // every corner at three phases of en against ref_clk, each followed by a plain wake
        for (int corner = 0; corner < LO_CORNERS; corner++) begin
            use_corner(corner);
            for (int p = 0; p < 3; p++) begin
                string name;
                int want;
                name = $sformatf("%s phase %0.1f ns", corner_name[corner], phase(p) / 1000.0);
                want = nearest_code();
                code_pin = 4'(want ^ 4'd5);
                full_search(name, phase(p), want, want);
                expect_true(abs_real(lo_freq[code] / TARGET - 1.0) <= 0.01, {name, ": more than 1 % off"});
                if (t_busy_fall - t_en > longest) begin
                    longest = t_busy_fall - t_en;
                    longest_at = name;
                end
            end
            case_failures = 0;
            check_plain_wake({corner_name[corner], " held code at a plain wake"}, held, held_valid);
            $display("case %s held code at a plain wake: code %0d, %0s", corner_name[corner], code,
                     case_failures == 0 ? "pass" : "FAIL");
        end
        $display("search_time_ns = %0.1f (%s)", longest / 1000.0, longest_at);

        // the target midway between codes 5 and 6
        use_corner(0);
        begin
            real scale;
            scale = TARGET / ((corner_freq[0][5] + corner_freq[0][6]) / 2.0);
            for (int c = 0; c < 16; c++) lo_freq[c] = corner_freq[0][c] * scale;
            for (int p = 0; p < 3; p++) full_search($sformatf("target midway, phase %0d", p), phase(p), 5, 6);
        end

        // the ends: every code above the target, every code below
        use_corner(3);
        for (int c = 0; c < 16; c++) lo_freq[c] = corner_freq[3][c] * 1.03;
        full_search("every code above the target", phase(0), 15, 15);
        use_corner(2);
        for (int c = 0; c < 16; c++) lo_freq[c] = corner_freq[2][c] * 0.98;
        full_search("every code below the target", phase(0), 0, 0);

        // a settled code for the failure cases: tt
        use_corner(0);
        full_search("tt before the failure cases", phase(1), nearest_code(), nearest_code());

        // no amplitude flag: ends within 250 ns of en
        case_failures = 0;
        flag_delay = -1.0;
        wake(1'b1, phase(0));
        #(10.0e3);
        wait_search_end(600.0e3);
        expect_true(t_rearm_rise - t_en <= FLAG_LIMIT, $sformatf("no flag: search ended %0.1f ns after en",
                                                                 (t_rearm_rise - t_en) / 1000.0));
        expect_true(windows.size() == 0, "no flag: a window opened");
        report_failed("no flag");
        sleep(200.0e3);
        flag_delay = 25.0e3;

        // ref_clk stuck low, then stuck high, from before en
        for (int level = 0; level < 2; level++) begin
            case_failures = 0;
            wait (ref_clk === 1'(level));
            ref_running = 1'b0;
            wake(1'b1, 0.0);
            wait_search_end(2.0e6);
            report_failed($sformatf("ref_clk stuck %0s from the start", level ? "high" : "low"));
            sleep(200.0e3);
            ref_running = 1'b1;
            #(200.0e3);
        end

        // ref_clk stops inside the second window
        case_failures = 0;
        wake(1'b1, phase(1));
        wait (window_count == 1);
        wait (open_window);
        #(2.3 * PERIOD);
        ref_running = 1'b0;
        wait_search_end(2.0e6);
        report_failed("ref_clk stops inside a window");
        sleep(200.0e3);
        ref_running = 1'b1;
        #(200.0e3);

        // ref_clk stops inside a read gap: the divider is stopped, and the search waits for en to fall
        case_failures = 0;
        wake(1'b1, phase(1));
        wait (window_count == 2);
        #(0.2 * PERIOD);
        ref_running = 1'b0;
        #(2.0e6);
        expect_true(busy === 1'b1 && rearm === 1'b0 && gate === 1'b0, "ref_clk stops in a gap: not waiting");
        en = 1'b0;
        #(1.0e3);
        expect_true(busy === 1'b0 && search_ok === 1'b0 && pre_en_b === 1'b1,
                    "ref_clk stops in a gap: en low did not end the search");
        expect_true(code === 4'(held), "ref_clk stops in a gap: held code changed");
        $display("case ref_clk stops inside a read gap: waits until en falls, %0s",
                 case_failures == 0 ? "pass" : "FAIL");
        #(200.0e3);
        ref_running = 1'b1;
        #(200.0e3);

        // an LO that dies inside the second window, and one that dies in the third gap
        for (int where = 0; where < 2; where++) begin
            case_failures = 0;
            wake(1'b1, phase(2));
            if (where == 0) begin
                wait (window_count == 1);
                wait (open_window);
                #(2.0 * PERIOD);
            end else begin
                wait (window_count == 3);
                #(0.3 * PERIOD);
            end
            lo_alive = 1'b0;
            wait_search_end(2.0e6);
            report_failed(where == 0 ? "LO dies inside a window" : "LO dies in a gap");
            sleep(200.0e3);
            lo_alive = 1'b1;
        end

        // counts out of range: an LO far too slow, and one far too fast
        for (int which = 0; which < 2; which++) begin
            case_failures = 0;
            lo_scale = which == 0 ? 0.75 : 1.4;
            wake(1'b1, phase(0));
            wait_search_end(2.0e6);
            expect_true(windows.size() == 1, "count out of range: more than one window");
            report_failed(which == 0 ? "count below the range" : "count above the range");
            sleep(200.0e3);
            lo_scale = 1.0;
        end
        case_failures = 0;
        check_plain_wake("held code after the failures", held, held_valid);
        $display("case held code after the failures: code %0d, %0s", code, case_failures == 0 ? "pass" : "FAIL");

        // a sleep during a search: ends at once, the held code as it was
        use_corner(3);
        case_failures = 0;
        wake(1'b1, phase(1));
        wait (window_count == 2);
        #(PERIOD);
        en = 1'b0;
        #(1.0e3);
        expect_true(busy === 1'b0 && rearm === 1'b0 && pre_en_b === 1'b1 && gate === 1'b0 && clr === 1'b1,
                    "sleep during a search: not ended at once");
        expect_true(search_ok === 1'b0, "sleep during a search: search_ok high");
        expect_true(code === 4'(held), "sleep during a search: held code changed");
        $display("case sleep during a search: %0s", case_failures == 0 ? "pass" : "FAIL");
        #(200.0e3);
        case_failures = 0;
        check_plain_wake("held code after a sleep during a search", held, held_valid);
        $display("case held code after a sleep during a search: code %0d, %0s", code,
                 case_failures == 0 ? "pass" : "FAIL");

        // rst_n clears the held code's valid flag: the pins at the next plain wake
        case_failures = 0;
        use_corner(3);
        full_search("ff_0c before rst_n", phase(2), nearest_code(), nearest_code());
        rst_n = 1'b0;
        #(50.0e3);
        rst_n = 1'b1;
        #(50.0e3);
        held_valid = 1'b0;
        case_failures = 0;
        expect_true(search_ok === 1'b0, "rst_n: search_ok high");
        check_plain_wake("pins after rst_n", held, held_valid);
        $display("case pins after rst_n: code %0d, %0s", code, case_failures == 0 ? "pass" : "FAIL");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs fails
    initial begin
        #(200.0e6);
        $display("FAIL bench timed out");
        $finish;
    end

endmodule
