`timescale 1ns / 1ps

module logic_reset;

    localparam real REF_PERIOD = 50.0;
    localparam real DIV32_PERIOD = 11.852;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES = 50;

    logic       ref_clock = 1'b0;
    logic       rst_n;
    logic       div32 = 1'b0;
    logic [7:0] target = 8'd135;
    logic [3:0] code;
    logic       hold4;
    logic       done;
    logic       fail;
    bit         div32_running = 1'b0;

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

    initial begin
        #3.3;
        forever begin
            #(DIV32_PERIOD / 2);
            if (div32_running) div32 = ~div32;
        end
    end

    // every output bit that was ever unknown
    logic [6:0] unknown = '0;
    int         samples = 0;

    task automatic sample();
        logic [6:0] outputs;
        outputs = {code, hold4, done, fail};
        foreach (outputs[i])
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        samples++;
    endtask

    task automatic round(input bit running);
        div32_running = running;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            @(posedge ref_clock);
            #1.0;
            sample();
        end
        #11.0;
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(posedge ref_clock);
            #1.0;
            sample();
        end
    endtask

    // rst_n falls from unknown as at power-up; div32 stopped, then running
    initial begin
        #1.0;
        round(1'b0);
        round(1'b1);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
