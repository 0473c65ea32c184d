`timescale 1ns / 1ps

module calibration_harness;

    localparam real REF_PERIOD = 50.0;
    localparam int  TIMEOUT = 2000;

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
    real        amplitude = 0.2;
    real        frequency = 2.7e9;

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

    initial begin
        int cycles;

        if (!$value$plusargs("target=%d", target) || (^target) === 1'bx || target == 0)
            $fatal(1, "missing or unreadable +target=N");
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));

        // rst_n falls from unknown, as at power-up, so that the asynchronous resets act
        // even where div32 has not started
        #1.0;
        rst_n = 1'b0;
        #(3 * REF_PERIOD + 6.0);
        @(posedge ref_clock);
        #12.0;
        rst_n = 1'b1;

        cycles = 0;
        while (!done && cycles < TIMEOUT) begin
            @(posedge ref_clock);
            #1.0;
            cycles++;
        end
        if (!done)
            $fatal(1, "done did not rise within %0d reference cycles", TIMEOUT);

        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("search_cycles = %0d", cycles);
        $finish(0);
    end

endmodule
