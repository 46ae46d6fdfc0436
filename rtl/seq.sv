// Start-up and lock sequencer

module seq #(
    parameter int BIAS_WAIT   = 74,    // clk_q cycles
    parameter int RING_WAIT   = 12,    // clk_q cycles
    parameter int RING_OFF    = 4,     // clk_q cycles
    parameter int START_TRIES = 4,
    parameter int SETTLE      = 96,    // clk_q cycles, covers the model's slowest pull-in
    parameter int MAX_TRIPS   = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dir,
    input  logic       vwin_lo,
    input  logic       vwin_hi,
    input  logic       ref_lost,
    input  logic       relock_off,
    input  logic       restart,
    input  logic [3:0] band,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       lock,
    input  logic       lost,
    input  logic       stalled,
    output logic       ring_en,
    output logic       ring_alt,
    output logic       cp_hold,
    output logic       search_start,
    output logic       step_up,
    output logic       step_down,
    output logic       track_en,
    output logic       dir_fault,
    output logic       cal_fail,
    output logic [2:0] tries,
    output logic [2:0] trips,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        S_BIAS,
        S_RING,
        S_DIR,
        S_RING_OFF,
        S_SEARCH,
        S_SETTLE,
        S_TRACK,
        S_LOST,
        S_FAIL,
        S_DIR_FAULT
    } state_t;

    // size the timer for the longest wait
    localparam int LONGEST = BIAS_WAIT > RING_WAIT && BIAS_WAIT > RING_OFF && BIAS_WAIT > SETTLE ? BIAS_WAIT
                           : RING_WAIT > RING_OFF && RING_WAIT > SETTLE ? RING_WAIT
                           : RING_OFF > SETTLE ? RING_OFF : SETTLE;
    localparam int TIMER_W = LONGEST > 1 ? $clog2(LONGEST) : 1;

    // check the parameters
    // Stop elaboration on a bad value, because a timer loaded with WAIT - 1 wraps on a wait of zero
    // and tries and trips are 3-bit counts.
    if (BIAS_WAIT < 1) begin : g_bad_bias_wait
        $error("seq: BIAS_WAIT must be at least 1 clk_q cycle");
    end
    if (RING_WAIT < 1) begin : g_bad_ring_wait
        $error("seq: RING_WAIT must be at least 1 clk_q cycle");
    end
    if (RING_OFF < 1) begin : g_bad_ring_off
        $error("seq: RING_OFF must be at least 1 clk_q cycle");
    end
    if (SETTLE < 1) begin : g_bad_settle
        $error("seq: SETTLE must be at least 1 clk_q cycle");
    end
    if (START_TRIES < 1 || START_TRIES > 7) begin : g_bad_start_tries
        $error("seq: START_TRIES must be 1 to 7");
    end
    if (MAX_TRIPS < 0 || MAX_TRIPS > 7) begin : g_bad_max_trips
        $error("seq: MAX_TRIPS must be 0 to 7");
    end

    state_t             state;
    state_t             next;
    logic [TIMER_W-1:0] timer;
    logic [TIMER_W-1:0] timer_next;
    logic               ref_lost_last;
    logic               ref_lost_rise;
    logic               closed;
    logic               go_search;
    logic               go_settle;
    logic               go_up;
    logic               go_down;
    logic               go_restart;

    assign ref_lost_rise = ref_lost && !ref_lost_last;
    assign closed        = state == S_SEARCH || state == S_SETTLE || state == S_TRACK;
    assign state_code    = state;

    // next state
    always_comb begin
        next       = state;
        timer_next = timer == '0 ? '0 : timer - 1'b1;
        go_search  = 1'b0;
        go_settle  = 1'b0;
        go_up      = 1'b0;
        go_down    = 1'b0;
        go_restart = 1'b0;

        case (state)
            S_BIAS: if (timer == '0) begin
                next       = S_RING;
                timer_next = TIMER_W'(RING_WAIT - 1);
            end

            S_RING: if (timer == '0) next = S_DIR;

            // go on when forward, else restart the ring
            S_DIR: begin
                if (dir) begin
                    go_search = 1'b1;
                end else if (tries == 3'(START_TRIES)) begin
                    next = S_DIR_FAULT;
                end else begin
                    next       = S_RING_OFF;
                    timer_next = TIMER_W'(RING_OFF - 1);
                end
            end

            S_RING_OFF: if (timer == '0) begin
                next       = S_RING;
                timer_next = TIMER_W'(RING_WAIT - 1);
                go_restart = 1'b1;
            end

            S_SEARCH: if (search_done) begin
                if (search_fail) next = S_FAIL;
                else             go_settle = 1'b1;
            end

            // settling and tracking
            // Ignore the vctrl window for SETTLE after each closing, because a closing from an
            // arbitrary phase can drive vctrl to its rail for a while. The lock windows run throughout.
            S_SETTLE, S_TRACK: begin
                if (lost) begin
                    if (relock_off) next = S_LOST;
                    else            go_search = 1'b1;
                end else if (stalled) begin
                    next = S_FAIL;
                end else if (state == S_SETTLE) begin
                    if (timer == '0) next = S_TRACK;
                end else if (!lock && (vwin_hi || vwin_lo)) begin
                    // step the band toward the target on a trip
                    if (trips == 3'(MAX_TRIPS) || (vwin_hi && band == 4'd15)
                            || (!vwin_hi && band == 4'd0)) begin
                        next = S_FAIL;
                    end else begin
                        go_up     = vwin_hi;
                        go_down   = !vwin_hi;
                        go_settle = 1'b1;
                    end
                end
            end

            default: ;
        endcase

        // search again when the reference stops
        if (closed && ref_lost_rise) begin
            go_search = !(lock && relock_off);
            go_settle = 1'b0;
            go_up     = 1'b0;
            go_down   = 1'b0;
            if (lock && relock_off) next = S_LOST;
        end

        if (go_search) next = S_SEARCH;
        if (go_settle) begin
            next       = S_SETTLE;
            timer_next = TIMER_W'(SETTLE - 1);
        end
    end

    // registers and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_BIAS;
            timer         <= TIMER_W'(BIAS_WAIT - 1);
            ref_lost_last <= 1'b0;
            ring_en       <= 1'b0;
            ring_alt      <= 1'b0;
            cp_hold       <= 1'b1;
            search_start  <= 1'b0;
            step_up       <= 1'b0;
            step_down     <= 1'b0;
            track_en      <= 1'b0;
            dir_fault     <= 1'b0;
            cal_fail      <= 1'b0;
            tries         <= '0;
            trips         <= '0;
        // start again from the bias wait
        end else if (restart) begin
            state        <= S_BIAS;
            timer        <= TIMER_W'(BIAS_WAIT - 1);
            ring_en      <= 1'b0;
            ring_alt     <= 1'b0;
            cp_hold      <= 1'b1;
            search_start <= 1'b0;
            step_up      <= 1'b0;
            step_down    <= 1'b0;
            track_en     <= 1'b0;
            dir_fault    <= 1'b0;
            cal_fail     <= 1'b0;
            tries        <= '0;
            trips        <= '0;
        end else begin
            state         <= next;
            timer         <= timer_next;
            ref_lost_last <= ref_lost;

            ring_en      <= !(next == S_BIAS || next == S_RING_OFF || next == S_DIR_FAULT);
            cp_hold      <= !(next == S_SETTLE || next == S_TRACK || next == S_LOST);
            track_en     <= (next == S_SETTLE || next == S_TRACK) && !go_up && !go_down;
            search_start <= go_search;
            step_up      <= go_up;
            step_down    <= go_down;

            if (next == S_RING && state != S_RING) tries <= tries + 1'b1;
            if (go_restart) ring_alt <= ~ring_alt;
            if (go_search) trips <= '0;
            else if (go_up || go_down) trips <= trips + 1'b1;

            if (next == S_DIR_FAULT) dir_fault <= 1'b1;
            if (next == S_FAIL) cal_fail <= 1'b1;
        end
    end

endmodule
