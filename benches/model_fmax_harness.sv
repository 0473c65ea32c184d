`timescale 1ps/1fs

module model_fmax_harness;

    real        amplitude = 0.2;
    real        frequency = 1.0e9;
    logic [3:0] code = '0;
    logic       hold4 = 1'b0;
    logic [3:0] sel = '0;
    logic       divides;
    logic       pclk;
    logic       div32;
    logic       fout;

    terdiv_model model (.*);

    // two output periods of 256 + S input periods, after two edges at the new setting;
    // a free-running prescaler gives too few edges within the limit or periods of another length
    task automatic check_select(input logic [3:0] select, output bit correct);
        real t_in_ps;
        real last;
        bit  finished;

        sel = select;
        t_in_ps = 1.0e12 / frequency;
        correct = 1'b1;
        finished = 1'b0;
        fork
            begin
                repeat (2) @(posedge fout);
                last = $realtime;
                repeat (2) begin
                    @(posedge fout);
                    if ((($realtime - last) / t_in_ps - (256 + select)) ** 2 > 0.01) correct = 1'b0;
                    last = $realtime;
                end
                finished = 1'b1;
            end
            #(5 * 300 * t_in_ps);
        join_any
        disable fork;
        if (!finished) correct = 1'b0;
    endtask

    // divide by 4 (select 0) and by 4 and 5 (select 15) at one frequency
    task automatic check(input real hz, output bit correct);
        bit by4;
        bit by5;

        frequency = hz;
        check_select(4'd0, by4);
        check_select(4'd15, by5);
        correct = by4 && by5;
    endtask

    initial begin
        int  code_value;
        real pass_hz;
        real fail_hz;
        real middle;
        bit  correct;

        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
            $fatal(1, "missing or unreadable +code=N");
        if ($value$plusargs("amplitude=%f", amplitude) && amplitude <= 0.0)
            $fatal(1, "unreadable +amplitude=V");
        code = code_value;

        pass_hz = 0.5e9;
        fail_hz = 20.0e9;
        check(pass_hz, correct);
        if (!correct) $fatal(1, "the model does not divide %g Hz", pass_hz);
        check(fail_hz, correct);
        if (correct) $fatal(1, "the model still divides %g Hz", fail_hz);

        // geometric bisection to a few parts per million
        repeat (24) begin
            middle = $sqrt(pass_hz * fail_hz);
            check(middle, correct);
            if (correct) pass_hz = middle;
            else fail_hz = middle;
        end

        $display("fmax_model_hz = %.6e", pass_hz);
        $display("fail_model_hz = %.6e", fail_hz);
        $finish(0);
    end

endmodule
