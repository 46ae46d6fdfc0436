// Lock detector

module lock_det #(
    parameter int WIDTH       = 12,
    parameter int EXPECT      = 512,   // counts over 512 reference cycles
    parameter int LOCK_TOL    = 1,     // counts
    parameter int UNLOCK_TOL  = 2,     // counts
    parameter int MAX_WINDOWS = 8      // windows without lock
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             win_done,
    input  logic [WIDTH-1:0] win_count,
    input  logic             vwin_out,
    input  logic             trim_ready,
    input  logic             ref_lost,
    input  logic             clear,
    output logic             win_start,
    output logic             lock,
    output logic             lol,
    output logic             lost,
    output logic             stalled
);

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        WAIT
    } state_t;

    state_t      state;
    logic        out_last;
    logic        trim_last;
    logic [$clog2(MAX_WINDOWS + 1)-1:0] windows;
    logic signed [WIDTH:0] error;
    logic [WIDTH:0]        distance;

    // window error
    assign error    = $signed({1'b0, win_count}) - $signed((WIDTH + 1)'(EXPECT));
    assign distance = error < 0 ? -error : error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            out_last  <= 1'b0;
            trim_last <= 1'b0;
            windows   <= '0;
            win_start <= 1'b0;
            lock      <= 1'b0;
            lol       <= 1'b0;
            lost      <= 1'b0;
            stalled   <= 1'b0;
        end else if (clear) begin
            state     <= IDLE;
            out_last  <= 1'b0;
            trim_last <= 1'b0;
            windows   <= '0;
            lock     <= 1'b0;
            lol      <= 1'b0;
        end else begin
            win_start <= 1'b0;
            lost      <= 1'b0;
            stalled   <= 1'b0;
            // drop lock at once when the reference stops
            if (lock && ref_lost) begin
                lock <= 1'b0;
                lol  <= 1'b1;
                lost <= 1'b1;
            // stand down while the loop is open
            end else if (!enable) begin
                state     <= IDLE;
                out_last  <= 1'b0;
                trim_last <= 1'b0;
                windows   <= '0;
                lock      <= 1'b0;
            // drop a window toward lock when the trim leaves readiness, and start again once ready
            // Count only windows run wholly on a matched pump, because a mismatched one still
            // reads the right count.
            end else if (!lock && !trim_ready) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        win_start <= 1'b1;
                        state     <= ARM;
                    end

                    // skip a done left over from a window started before this one
                    ARM: state <= WAIT;

                    WAIT: begin
                        if (win_done) begin
                            state <= IDLE;
                            if (lock) begin
                                // hold lock through a 2-count window, drop it beyond
                                if (distance > (WIDTH + 1)'(UNLOCK_TOL) || (vwin_out && out_last)
                                        || (!trim_ready && trim_last)) begin
                                    lock <= 1'b0;
                                    lol  <= 1'b1;
                                    lost <= 1'b1;
                                end
                                out_last  <= vwin_out;
                                trim_last <= !trim_ready;
                            // declare lock, or count a window without it
                            end else if (distance <= (WIDTH + 1)'(LOCK_TOL) && !vwin_out) begin
                                lock      <= 1'b1;
                                lol       <= 1'b0;
                                out_last  <= 1'b0;
                                trim_last <= 1'b0;
                            end else if (windows == MAX_WINDOWS[$bits(windows)-1:0] - 1'b1) begin
                                stalled <= 1'b1;
                            end else begin
                                windows <= windows + 1'b1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
