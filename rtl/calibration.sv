`timescale 1ns / 1ps

module calibration (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div32,
    input  logic [7:0] target,
    output logic [3:0] code,
    output logic       hold4,
    output logic       done,
    output logic       fail
);

    localparam int WINDOW = 32;
    localparam int GAP = 3;

    typedef enum logic [1:0] {
        GAP_WAIT,
        COUNTING,
        FINISHING,
        FINISHED
    } state_t;

    // reset release, one synchroniser per clock
    logic [1:0] ref_reset_chain;
    logic [1:0] div_reset_chain;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_chain <= 2'b00;
        else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};

    always_ff @(posedge div32 or negedge rst_n)
        if (!rst_n) div_reset_chain <= 2'b00;
        else        div_reset_chain <= {div_reset_chain[0], 1'b1};

    assign ref_rst_n = ref_reset_chain[1];
    assign div_rst_n = div_reset_chain[1];

    function automatic logic [8:0] to_binary(input logic [8:0] value);
        for (int i = 0; i < 9; i++)
            to_binary[i] = ^(value >> i);
    endfunction

    // gray counter on div32
    logic [8:0] gray;
    logic [8:0] gray_count;
    logic [8:0] gray_next;

    assign gray_count  = to_binary(gray) + 9'd1;
    assign gray_next   = gray_count ^ (gray_count >> 1);

    always_ff @(posedge div32 or negedge div_rst_n)
        if (!div_rst_n) gray <= '0;
        else            gray <= gray_next;

    // count crossing into ref
    logic [8:0] gray_meta;
    logic [8:0] gray_sync;
    logic [8:0] count_now;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    assign count_now = to_binary(gray_sync);

    // window check
    logic [8:0] window_start;
    logic [8:0] window_count;
    logic       window_pass;

    assign window_count = count_now - window_start;
    assign window_pass  = ({1'b0, window_count} + 10'd1 >= {2'b00, target})
                       && ({1'b0, window_count} <= {2'b00, target} + 10'd1);

    // search
    state_t     state;
    logic [4:0] timer;
    logic       passed_once;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state        <= GAP_WAIT;
            timer        <= 5'(GAP - 1);
            window_start <= '0;
            passed_once  <= 1'b0;
            code         <= 4'd0;
            hold4        <= 1'b1;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (timer != 0) begin
            timer <= timer - 5'd1;
        end else begin
            case (state)
                GAP_WAIT: begin
                    window_start <= count_now;
                    timer        <= 5'(WINDOW - 1);
                    state        <= COUNTING;
                end

                COUNTING: begin
                    if (window_pass && passed_once) begin
                        code  <= (code == 4'd15) ? code : code + 4'd1;
                        timer <= 5'd1;
                        state <= FINISHING;
                    end else if (window_pass && code == 4'd15) begin
                        // a first pass at the top code leaves no margin code
                        fail  <= 1'b1;
                        timer <= 5'd1;
                        state <= FINISHING;
                    end else if (window_pass) begin
                        passed_once  <= 1'b1;
                        window_start <= count_now;
                        timer        <= 5'(WINDOW - 1);
                    end else if (code == 4'd15) begin
                        fail  <= 1'b1;
                        timer <= 5'd1;
                        state <= FINISHING;
                    end else begin
                        passed_once <= 1'b0;
                        code        <= code + 4'd1;
                        timer       <= 5'(GAP - 1);
                        state       <= GAP_WAIT;
                    end
                end

                FINISHING: begin
                    hold4 <= 1'b0;
                    done  <= 1'b1;
                    state <= FINISHED;
                end

                default: ;
            endcase
        end

endmodule
