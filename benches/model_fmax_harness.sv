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

    // held and derated: div32 at fin / 32 over two periods, after two edges at the new setting
    task automatic check_held(output bit correct);
        real t_in_ps;
        real last;
        bit  finished;

        t_in_ps = 1.0e12 / frequency;
        correct = 1'b1;
        finished = 1'b0;
        fork
            begin
                repeat (2) @(posedge div32);
                last = $realtime;
                repeat (2) begin
                    @(posedge div32);
                    if ((($realtime - last) / t_in_ps - 32) ** 2 > 0.01) correct = 1'b0;
                    last = $realtime;
                end
                finished = 1'b1;
            end
            #(5 * 40 * t_in_ps);
        join_any
        disable fork;
        if (!finished) correct = 1'b0;
    endtask

    // released, divide by 4 (select 0) and by 4 and 5 (select 15); held, divide by 4
    task automatic check(input real hz, output bit correct);
        bit by4;
        bit by5;

        frequency = hz;
        if (hold4) begin
            check_held(correct);
        end else begin
            check_select(4'd0, by4);
            check_select(4'd15, by5);
            correct = by4 && by5;
        end
    endtask

    initial begin
        int  code_value;
        real pass_hz;
        real fail_hz;
        real top_hz;
        real middle;
        bit  correct;

        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
            $fatal(1, "missing or unreadable +code=N");
        if ($value$plusargs("amplitude=%f", amplitude) && amplitude <= 0.0)
            $fatal(1, "unreadable +amplitude=V");
        code = code_value;
        hold4 = $test$plusargs("held");

        // a passing point from 20 GHz down in steps of 2 %, since the model divides in a band
        fail_hz = 20.0e9;
        check(fail_hz, correct);
        if (correct) $fatal(1, "the model still divides %g Hz", fail_hz);
        pass_hz = 0.0;
        while (pass_hz == 0.0 && fail_hz > 0.01e9) begin
            check(fail_hz / 1.02, correct);
            if (correct) pass_hz = fail_hz / 1.02;
            else fail_hz = fail_hz / 1.02;
        end
        if (pass_hz == 0.0) begin
            $display("the model divides no frequency from 10 MHz to 20 GHz at code %0d", code_value);
            $display("fmax_model_hz = 0");
            $display("fmin_model_hz = 0");
            $finish(0);
        end

        // both edges by geometric bisection to a few parts per million
        top_hz = pass_hz;
        repeat (24) begin
            middle = $sqrt(pass_hz * fail_hz);
            check(middle, correct);
            if (correct) pass_hz = middle;
            else fail_hz = middle;
        end
        $display("fmax_model_hz = %.6e", pass_hz);
        $display("fail_model_hz = %.6e", fail_hz);

        pass_hz = top_hz;
        fail_hz = 0.01e9;
        check(fail_hz, correct);
        if (correct) begin
            $display("the model divides 10 MHz at code %0d", code_value);
            $display("fmin_model_hz = 0");
        end else begin
            repeat (24) begin
                middle = $sqrt(pass_hz * fail_hz);
                check(middle, correct);
                if (correct) pass_hz = middle;
                else fail_hz = middle;
            end
            $display("fmin_model_hz = %.6e", pass_hz);
        end
        $finish(0);
    end

endmodule
