`timescale 1ns / 1ps

module logic_bench;

    localparam real REF_PERIOD = 50.0;
    localparam real FIN = 2.7e9;
    localparam int  LIMIT = 600;
    localparam int  TIMEOUT = 2000;
    localparam int  DROP_DELAY = 40;
    localparam int  RESET_DELAY = 10;

    logic       ref_clock = 1'b0;
    logic       rst_n;
    logic [7:0] target = '0;
    logic [3:0] code;
    logic       hold4;
    logic       done;
    logic       fail;
    logic       divides;
    logic       pclk;
    logic       div32;
    logic       fout;
    real        amplitude = 0.0;
    real        frequency = FIN;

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

    terdiv_model core (
        .amplitude (amplitude),
        .frequency (frequency),
        .code      (code),
        .hold4     (hold4),
        .sel       (4'd0),
        .divides   (divides),
        .pclk      (pclk),
        .div32     (div32),
        .fout      (fout)
    );

    always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

    string name;
    int    failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (code %0d, hold4 %b, done %b, fail %b)", name, what, code, hold4, done, fail);
        end
    endtask

    // Icarus returns 1 from $isunknown on a concatenation, so reduce instead
    function automatic bit outputs_known();
        return (^{code, hold4, done, fail}) !== 1'bx;
    endfunction

    function automatic bit reset_values();
        return code == 4'd0 && hold4 && !done && !fail;
    endfunction

    task automatic release_reset();
        @(posedge ref_clock);
        #12.0;
        rst_n = 1'b1;
    endtask

    // case settings
    real drop_amplitude = 0.0;
    int  drop_code = -1;
    int  reset_code = -1;
    int  still_codes = 0;
    int  still_edges = 0;
    int  want_code;
    int  want_fail;
    int  want_cycles;

    // a case that starts with the prescaler stopped sees no div32 edge below still_codes
    always @(posedge div32)
        if (rst_n && code < still_codes) still_edges++;

    task automatic search(output int cycles, output int last_step, output int hold_fall, output bit reset_taken);
        int         at_code = 0;
        logic [3:0] previous = code;

        cycles = 0;
        last_step = -1;
        hold_fall = -1;
        reset_taken = 1'b0;
        while (!done && cycles < TIMEOUT) begin
            @(posedge ref_clock);
            #1.0;
            cycles++;

            check(outputs_known(), $sformatf("outputs known at cycle %0d", cycles));
            if (code != previous) begin
                check(int'(code) == int'(previous) + 1, $sformatf("code steps by one at cycle %0d", cycles));
                last_step = cycles;
                at_code = 0;
            end
            previous = code;
            at_code++;
            if (!hold4 && hold_fall < 0) hold_fall = cycles;
            if (!done) check(hold4, $sformatf("hold4 high before done at cycle %0d", cycles));

            // the marginal code stops dividing one window after it first passes
            if (code == drop_code && at_code == DROP_DELAY) amplitude = drop_amplitude;

            if (code == reset_code && at_code == RESET_DELAY && !reset_taken) begin
                #11.0;
                rst_n = 1'b0;
                #1.0;
                check(reset_values(), "reset in mid-search clears the outputs at once");
                repeat (3) @(posedge ref_clock);
                #1.0;
                check(reset_values(), "outputs held at reset values while rst_n is low");
                release_reset();
                reset_taken = 1'b1;
                cycles = 0;
                last_step = -1;
                hold_fall = -1;
                at_code = 0;
                previous = code;
            end
        end
    endtask

    initial begin
        int  cycles;
        int  last_step;
        int  hold_fall;
        bit  reset_taken;
        int  number;

        if (!$value$plusargs("case=%s", name))
            $fatal(1, "missing +case=NAME");
        if (!$value$plusargs("amplitude=%f", amplitude))
            $fatal(1, "missing +amplitude=V");
        if (!$value$plusargs("target=%d", number) || number < 1 || number > 255)
            $fatal(1, "missing or unusable +target=N");
        target = 8'(number);
        if (!$value$plusargs("code=%d", want_code) || !$value$plusargs("fail=%d", want_fail) ||
            !$value$plusargs("cycles=%d", want_cycles))
            $fatal(1, "missing +code, +fail or +cycles");
        if ($value$plusargs("drop_code=%d", drop_code) && !$value$plusargs("drop_amplitude=%f", drop_amplitude))
            $fatal(1, "+drop_code needs +drop_amplitude");
        void'($value$plusargs("reset_code=%d", reset_code));
        void'($value$plusargs("still_codes=%d", still_codes));

        // reset; rst_n falls from unknown, as at power-up, because an initial low value gives the
        // asynchronous resets no edge and a stopped prescaler gives div32 none either
        #1.0;
        rst_n = 1'b0;
        #(3 * REF_PERIOD + 6.0);
        check(outputs_known(), "outputs known in reset");
        check(reset_values(), "reset values");
        release_reset();

        search(cycles, last_step, hold_fall, reset_taken);

        // result and hand-over
        check(done, $sformatf("done within %0d cycles", TIMEOUT));
        check(reset_code < 0 || reset_taken, "reset in mid-search taken");
        check(code == want_code, $sformatf("code %0d, expected %0d", code, want_code));
        check(fail == want_fail, $sformatf("fail %b, expected %0d", fail, want_fail));
        check(cycles == want_cycles, $sformatf("%0d cycles, expected %0d", cycles, want_cycles));
        check(still_edges == 0, $sformatf("%0d div32 edges below code %0d", still_edges, still_codes));
        check(cycles <= LIMIT, $sformatf("%0d cycles within %0d", cycles, LIMIT));
        check(!hold4 && hold_fall == cycles, "hold4 falls with done");
        if (want_fail == 0) begin
            check(last_step == cycles - 2, $sformatf("done two cycles after the last step (step at %0d, done at %0d)",
                                                    last_step, cycles));
        end

        // outputs hold after the search
        repeat (100) @(posedge ref_clock);
        #1.0;
        check(done && !hold4 && code == want_code && fail == want_fail, "outputs hold after done");
        if (want_fail == 0)
            check(divides === 1'b1, "the model divides at the chosen code after release");

        $display("%s: code = %0d, fail = %b, search_cycles = %0d", name, code, fail, cycles);
        $display("case_failures = %0d", failures);
        $finish(0);
    end

endmodule
