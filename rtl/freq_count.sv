// Divided-clock counter and reference watchdog

module freq_count #(
    parameter int WIDTH        = 12,
    parameter int SHORT_CYCLES = 32,    // clk_q cycles, 128 reference cycles
    parameter int LONG_CYCLES  = 128,   // clk_q cycles, 512 reference cycles
    parameter int GAP_CYCLES   = 2,     // clk_q cycles before a window
    parameter int WATCHDOG     = 32,    // div_clk edges with no clk_q activity
    parameter int REARM        = 16     // clk_q toggles before ref_lost clears
) (
    input  logic             clk_q,
    input  logic             rst_q_n,
    input  logic             div_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             long_window,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic             count_long,
    output logic             ref_lost
);

    localparam int TIMER_W = $clog2(LONG_CYCLES + GAP_CYCLES + 1);

    logic             rst_div_n;
    logic [WIDTH-1:0] div_bin;
    logic [WIDTH-1:0] div_gray;
    logic [WIDTH-1:0] next_bin;
    logic             q_toggle;
    logic             toggle_s;
    logic             toggle_last;
    logic [$clog2(WATCHDOG + 1)-1:0] idle;
    logic [$clog2(REARM + 1)-1:0]    alive;

    reset_sync u_rst_div (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .rst_n_sync(rst_div_n)
    );

    // count div_clk edges in Gray code
    assign next_bin = div_bin + 1'b1;

    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_bin  <= '0;
            div_gray <= '0;
        end else begin
            div_bin  <= next_bin;
            div_gray <= next_bin ^ (next_bin >> 1);
        end
    end

    // show clk_q activity to the div_clk domain
    always_ff @(posedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) q_toggle <= 1'b0;
        else          q_toggle <= ~q_toggle;
    end

    sync u_toggle (
        .clk  (div_clk),
        .rst_n(rst_div_n),
        .d    (q_toggle),
        .q    (toggle_s)
    );

    // flag a stopped reference from the divided clock
    // Clear ref_lost only after REARM toggles, so that the clk_q domain has seen it by then.
    always_ff @(posedge div_clk or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle_last <= 1'b0;
            idle        <= '0;
            alive       <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_last <= toggle_s;
            if (toggle_s != toggle_last) begin
                idle <= '0;
                if (alive == REARM[$bits(alive)-1:0]) ref_lost <= 1'b0;
                else                                   alive    <= alive + 1'b1;
            end else if (idle != WATCHDOG[$bits(idle)-1:0]) begin
                idle <= idle + 1'b1;
            end else begin
                ref_lost <= 1'b1;
                alive    <= '0;
            end
        end
    end

    // bring the count into clk_q
    logic [WIDTH-1:0] gray_s;
    logic [WIDTH-1:0] bin_s;
    logic [WIDTH-1:0] bin_d;

    sync #(.WIDTH(WIDTH)) u_gray (
        .clk  (clk_q),
        .rst_n(rst_q_n),
        .d    (div_gray),
        .q    (gray_s)
    );

    // convert Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : g_bin
        assign bin_d[i] = ^(gray_s >> i);
    end

    always_ff @(posedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) bin_s <= '0;
        else          bin_s <= bin_d;
    end

    // measure one window
    typedef enum logic [1:0] {
        IDLE,
        GAP,
        RUN
    } state_t;

    state_t           state;
    logic [TIMER_W-1:0] timer;
    logic [TIMER_W-1:0] length;
    logic [WIDTH-1:0] snapshot;

    always_ff @(posedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) begin
            state    <= IDLE;
            timer    <= '0;
            length   <= '0;
            snapshot <= '0;
            count    <= '0;
            count_long <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            // wait out the gap, then count from a snapshot
            if (start) begin
                state  <= GAP;
                timer  <= TIMER_W'(GAP_CYCLES - 1);
                length <= long_window ? TIMER_W'(LONG_CYCLES - 1) : TIMER_W'(SHORT_CYCLES - 1);
            end else begin
                case (state)
                    GAP: begin
                        if (timer == '0) begin
                            snapshot <= bin_s;
                            timer    <= length;
                            state    <= RUN;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end
                    RUN: begin
                        if (timer == '0) begin
                            count      <= bin_s - snapshot;
                            count_long <= length == TIMER_W'(LONG_CYCLES - 1);
                            done       <= 1'b1;
                            state <= IDLE;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
