// Band search

module band_search #(
    parameter int WIDTH        = 12,
    parameter int SHORT_EXPECT = 128,   // counts over 128 reference cycles
    parameter int LONG_EXPECT  = 512,   // counts over 512 reference cycles
    parameter int FINE_MOVE    = 3      // counts, about half a band step over 512 cycles
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             override_en,
    input  logic [3:0]       override_band,
    input  logic             step_up,
    input  logic             step_down,
    input  logic             win_done,
    input  logic [WIDTH-1:0] win_count,
    output logic             win_start,
    output logic             win_long,
    output logic [3:0]       band,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        WAIT
    } state_t;

    state_t      state;
    logic [1:0]  bit_index;
    logic        fine;
    logic signed [WIDTH:0] error;
    logic signed [WIDTH:0] move;

    // fine count error
    assign error = $signed({1'b0, win_count}) - $signed((WIDTH + 1)'(LONG_EXPECT));
    assign move  = $signed((WIDTH + 1)'(FINE_MOVE));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 2'd3;
            fine      <= 1'b0;
            band      <= 4'd0;
            win_start <= 1'b0;
            win_long  <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            win_start <= 1'b0;
            done      <= 1'b0;
            // start from band 8, or take the override
            if (start) begin
                fail <= 1'b0;
                if (override_en) begin
                    band  <= override_band;
                    done  <= 1'b1;
                    state <= IDLE;
                end else begin
                    band      <= 4'b1000;
                    bit_index <= 2'd3;
                    fine      <= 1'b0;
                    win_start <= 1'b1;
                    win_long  <= 1'b0;
                    state     <= ARM;
                end
            end else begin
                case (state)
                    // step one band on the sequencer's request
                    IDLE: begin
                        if (step_up && band != 4'd15)     band <= band + 1'b1;
                        else if (step_down && band != '0) band <= band - 1'b1;
                    end

                    // skip a done left over from a window started before this one
                    ARM: state <= WAIT;

                    WAIT: begin
                        // coarse step
                        if (win_done && !fine) begin
                            // keep the trial bit only while the band runs slow
                            if (win_count >= WIDTH'(SHORT_EXPECT)) band[bit_index] <= 1'b0;
                            if (bit_index == 2'd0) begin
                                fine     <= 1'b1;
                                win_long <= 1'b1;
                            end else begin
                                band[bit_index-1] <= 1'b1;
                                bit_index         <= bit_index - 1'b1;
                            end
                            win_start <= 1'b1;
                            state     <= ARM;
                        // fine step
                        end else if (win_done) begin
                            // move one band when the target is over half a step away
                            if (error <= -move) begin
                                if (band == 4'd15) fail <= 1'b1;
                                else               band <= band + 1'b1;
                            end else if (error >= move) begin
                                if (band == 4'd0) fail <= 1'b1;
                                else              band <= band - 1'b1;
                            end
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
