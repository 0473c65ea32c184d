`timescale 1ps/1fs

module model_check;

    real        amplitude = 0.2;
    real        frequency = 1.0e9;
    logic [3:0] code = 4'd6;
    logic       hold4 = 1'b0;
    logic [3:0] sel = 4'd0;
    logic       divides;
    logic       pclk;
    logic       div32;
    logic       fout;

    terdiv_model model (.*);

    task automatic div32_hz(output real hz);
        real first;
        repeat (2) @(posedge div32);
        first = $realtime;
        repeat (4) @(posedge div32);
        hz = 4.0e12 / ($realtime - first);
    endtask

    task automatic input_periods_per_fout(output real periods);
        real first;
        repeat (2) @(posedge fout);
        first = $realtime;
        repeat (2) @(posedge fout);
        periods = ($realtime - first) / 2.0 * frequency * 1.0e-12;
    endtask

    task automatic div32_edges(input real span_ps, output int edges);
        edges = 0;
        fork
            forever begin
                @(posedge div32);
                edges++;
            end
            #(span_ps);
        join_any
        disable fork;
    endtask

    initial begin
        real value;
        int  edges;

        // a failing prescaler that stands still, from a parameter set with failing rates of 0
        if ($test$plusargs("still")) begin
            amplitude = 0.01;
            #1000.0;
            div32_edges(2.0e6, edges);
            $display("still_div32_edges = %0d", edges);
            $finish(0);
        end

        // released at code 6, below and above 3.286 GHz
        frequency = 3.2e9;
        input_periods_per_fout(value);
        $display("released_sel0 = %.6f", value);
        sel = 4'd15;
        input_periods_per_fout(value);
        $display("released_sel15 = %.6f", value);
        frequency = 3.4e9;
        div32_hz(value);
        $display("released_above_div32_hz = %.6e", value);

        // held and derated at code 6, below and above 3.0 GHz
        hold4 = 1'b1;
        frequency = 2.95e9;
        div32_hz(value);
        $display("held_below_ratio = %.6f", frequency / value);
        frequency = 3.05e9;
        div32_hz(value);
        $display("held_above_div32_hz = %.6e", value);

        // amplitude floor and lowest frequency
        hold4 = 1'b0;
        sel = 4'd0;
        frequency = 1.0e9;
        amplitude = 0.049;
        div32_hz(value);
        $display("floor_div32_hz = %.6e", value);
        amplitude = 0.051;
        div32_hz(value);
        $display("floor_ratio = %.6f", frequency / value);
        amplitude = 0.2;
        frequency = 0.09e9;
        div32_hz(value);
        $display("fmin_div32_hz = %.6e", value);

        // failing rate by code, below the floor; a code that stands still gives no edge in 2 us
        frequency = 1.0e9;
        amplitude = 0.049;
        for (int k = 0; k < 4; k++) begin
            code = 4'(k);
            #1000.0;
            div32_edges(2.0e6, edges);
            if (edges == 0) value = 0.0;
            else div32_hz(value);
            $display("fail_code_%0d_div32_hz = %.6e", k, value);
        end
        $finish(0);
    end

endmodule
