`timescale 1ns / 1ps

module calibration_check;

    localparam real REF_PERIOD = 50.0;
    localparam real WINDOW_TIME = 32 * REF_PERIOD;
    localparam int  TARGET = 135;
    localparam int  WRONG = 108;
    localparam int  NO_PASS = 16;
    localparam int  LIMIT = 600;

    logic       ref_clock = 1'b0;
    logic       rst_n = 1'b0;
    logic       div32 = 1'b0;
    logic [7:0] target = 8'(TARGET);
    logic [3:0] code;
    logic       hold4;
    logic       done;
    logic       fail;

    calibration dut (
        .ref_clk (ref_clock),
        .rst_n   (rst_n),
        .div32   (div32),
        .target  (target),
        .code    (code),
        .hold4   (hold4),
        .done    (done),
        .fail    (fail)
    );

    always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

    // core model: codes from first_pass upwards divide correctly, and the
    // marginal code stops dividing one window after it is applied
    int  first_pass = NO_PASS;
    int  marginal = -1;
    real pass_count = TARGET;
    real code_time = 0.0;

    always @(code) code_time = $realtime;

    function automatic bit core_divides();
        if (code < first_pass) return 1'b0;
        if (code == marginal && $realtime - code_time > WINDOW_TIME + 2 * REF_PERIOD) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        #3.3;
        forever begin
            if (core_divides()) #(WINDOW_TIME / pass_count / 2);
            else                #(WINDOW_TIME / WRONG / 2);
            div32 = ~div32;
        end
    end

    int passed = 0;
    int failed = 0;

    // Icarus returns 1 from $isunknown on a concatenation, so reduce instead
    function automatic bit outputs_known();
        return (^{code, hold4, done, fail}) !== 1'bx;
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s (code %0d, hold4 %b, done %b, fail %b)", what, code, hold4, done, fail);
        end
    endtask

    task automatic run_case(input string name, input int first, input int margin, input real rate,
                            input int want_code, input bit want_fail, input int want_cycles);
        int  cycles;
        bit  hold_dropped;

        // reset, also from the state the previous case left
        rst_n = 1'b0;
        #(3 * REF_PERIOD + 7.0);
        first_pass = first;
        marginal = margin;
        pass_count = rate;
        check(outputs_known(), {name, ": known outputs in reset"});
        check(code == 0 && hold4 && !done && !fail, {name, ": reset values"});
        @(posedge ref_clock);
        #12.0;
        rst_n = 1'b1;

        cycles = 0;
        hold_dropped = 1'b0;
        while (!done && cycles < 2000) begin
            @(posedge ref_clock);
            #1.0;
            cycles++;
            if (!outputs_known()) hold_dropped = 1'b1;
            if (!done && !hold4) hold_dropped = 1'b1;
        end

        check(done, {name, ": done"});
        check(!hold_dropped, {name, ": hold4 high and outputs known until done"});
        check(code == want_code, $sformatf("%s: code %0d, expected %0d", name, code, want_code));
        check(fail == want_fail, $sformatf("%s: fail %b, expected %b", name, fail, want_fail));
        check(!hold4, {name, ": hold4 low at done"});
        check(cycles == want_cycles, $sformatf("%s: %0d cycles, expected %0d", name, cycles, want_cycles));
        check(cycles <= LIMIT, $sformatf("%s: %0d cycles within %0d", name, cycles, LIMIT));

        // outputs hold after the search
        repeat (100) @(posedge ref_clock);
        #1.0;
        check(done && !hold4 && code == want_code && fail == want_fail, {name, ": outputs hold"});
        $display("%s: code = %0d, fail = %b, search_cycles = %0d", name, code, fail, cycles);
    endtask

    // cycle counts: first window read at cycle 5, 35 a failing code,
    // 64 for two passes, 2 to done; a failing end takes 32 + 2
    initial begin
        run_case("first pass at 0", 0, -1, TARGET, 1, 1'b0, 71);
        run_case("first pass at 7", 7, -1, TARGET, 8, 1'b0, 71 + 7 * 35);
        run_case("first pass at 14", 14, -1, TARGET, 15, 1'b0, 71 + 14 * 35);
        run_case("first pass at 15", 15, -1, TARGET, 15, 1'b1, 5 + 15 * 35 + 34);
        run_case("no pass", NO_PASS, -1, TARGET, 15, 1'b1, 5 + 15 * 35 + 34);
        run_case("pass then fail at 4", 4, 4, TARGET, 6, 1'b0, 5 + 4 * 35 + 32 + 35 + 66);

        // edges of the one-count tolerance
        run_case("count one low at 3", 3, -1, TARGET - 0.9, 4, 1'b0, 71 + 3 * 35);
        run_case("count one high at 3", 3, -1, TARGET + 0.9, 4, 1'b0, 71 + 3 * 35);
        run_case("count two high", 0, -1, TARGET + 2.2, 15, 1'b1, 5 + 15 * 35 + 34);
        run_case("count two low", 0, -1, TARGET - 2.4, 15, 1'b1, 5 + 15 * 35 + 34);
        if (failed == 0) begin
            $display("%0d passed, %0d failed", passed, failed);
            $finish(0);
        end
        $fatal(1, "%0d passed, %0d failed", passed, failed);
    end

endmodule
