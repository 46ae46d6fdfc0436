// Monitor SAR and chop

module mon_ctrl #(
    parameter int WARM_CYCLES = 32      // clk_q cycles for the XOR average to settle
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       keep_on,
    input  logic       cmp,
    output logic       mon_en,
    output logic       mon_chop,
    output logic [6:0] ladder_code,
    output logic       cmp_strobe,
    output logic       busy,
    output logic       valid,
    output logic [6:0] code_low,
    output logic [6:0] code_high,
    output logic [6:0] mean
);

    typedef enum logic [2:0] {
        IDLE,
        WARM,
        SET,
        EVAL,
        WAIT,
        DECIDE
    } state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [5:0] timer;
    logic       above;
    logic [6:0] decided;
    logic [7:0] sum;        // two codes and a half, for rounding

    // Invert the decision while mon_chop is high, because the chop swaps the comparator's inputs.
    assign above   = mon_chop ? !cmp : cmp;
    assign decided = above ? ladder_code : ladder_code & ~(7'd1 << bit_index);
    assign sum     = {1'b0, code_low} + {1'b0, decided} + 8'd1;
    assign mon_en  = busy || keep_on;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 3'd6;
            timer       <= '0;
            mon_chop    <= 1'b0;
            ladder_code <= 7'd64;
            cmp_strobe  <= 1'b0;
            busy        <= 1'b0;
            valid       <= 1'b0;
            code_low    <= '0;
            code_high   <= '0;
            mean        <= '0;
        end else begin
            case (state)
                // warm-up
                IDLE: if (start) begin
                    busy     <= 1'b1;
                    valid    <= 1'b0;
                    mon_chop <= 1'b0;
                    timer    <= 6'(WARM_CYCLES - 1);
                    state    <= WARM;
                end

                WARM: begin
                    if (timer == '0) begin
                        ladder_code <= 7'd64;
                        bit_index   <= 3'd6;
                        state       <= SET;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // strobe for one cycle, then wait two for the synchroniser
                SET: begin
                    cmp_strobe <= 1'b1;
                    state      <= EVAL;
                end

                EVAL: begin
                    cmp_strobe <= 1'b0;
                    state      <= WAIT;
                end

                WAIT: state <= DECIDE;

                // next bit, second conversion or result
                DECIDE: begin
                    state <= SET;
                    if (bit_index != 3'd0) begin
                        ladder_code <= decided | (7'd1 << (bit_index - 1'b1));
                        bit_index   <= bit_index - 1'b1;
                    end else if (!mon_chop) begin
                        code_low    <= decided;
                        mon_chop    <= 1'b1;
                        ladder_code <= 7'd64;
                        bit_index   <= 3'd6;
                    end else begin
                        code_high   <= decided;
                        mean        <= sum[7:1];
                        mon_chop    <= 1'b0;
                        ladder_code <= 7'd64;
                        busy        <= 1'b0;
                        valid       <= 1'b1;
                        state       <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
