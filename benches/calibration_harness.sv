`timescale 1ns / 1ps

module calibration_harness;

    localparam real REF_PERIOD = 50.0;
    localparam real WINDOW_TIME = 32 * REF_PERIOD;
    localparam int  TIMEOUT = 2000;

    logic        ref_clock = 1'b0;
    logic        rst_n = 1'b0;
    logic        div32 = 1'b0;
    logic [7:0]  target = '0;
    logic [3:0]  code;
    logic        hold4;
    logic        done;
    logic        fail;
    logic [15:0] pass_mask = '0;
    bit          started = 1'b0;

    calibration dut (
        .\ref   (ref_clock),
        .rst_n  (rst_n),
        .div32  (div32),
        .target (target),
        .code   (code),
        .hold4  (hold4),
        .done   (done),
        .fail   (fail)
    );

    always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

    // div32 at fin/32 where the code divides, at the divide-by-5 rate (fin/40) elsewhere
    initial begin
        wait (started);
        #3.3;
        forever begin
            if (pass_mask[code]) #(WINDOW_TIME / target / 2);
            else                 #(WINDOW_TIME / (target * 0.8) / 2);
            div32 = ~div32;
        end
    end

    initial begin
        int cycles;

        if (!$value$plusargs("pass=%h", pass_mask) || (^pass_mask) === 1'bx)
            $fatal(1, "missing or unreadable +pass=HHHH");
        if (!$value$plusargs("target=%d", target) || (^target) === 1'bx || target == 0)
            $fatal(1, "missing or unreadable +target=N");
        started = 1'b1;

        #(3 * REF_PERIOD + 7.0);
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
