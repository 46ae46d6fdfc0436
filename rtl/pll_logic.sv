// PLL logic top

module pll_logic #(
    // 1.5 us at 48.75 MHz of clk_q (fref 195 MHz), from the power-on runs of design review E9
    // (vvar within about 10 mV 1 us after the supply), until the power-on bench's figure replaces it
    parameter int BIAS_WAIT   = 74,     // clk_q cycles
    parameter int RING_WAIT   = 12,     // clk_q cycles
    parameter int RING_OFF    = 4,      // clk_q cycles
    parameter int START_TRIES = 4,
    parameter int SETTLE      = 96,     // clk_q cycles
    parameter int MAX_TRIPS   = 4,
    parameter int FINE_MOVE   = 3,      // counts over 512 reference cycles
    parameter int LOCK_TOL    = 1,
    parameter int UNLOCK_TOL  = 2,
    parameter int MAX_WINDOWS = 8,
    parameter int WATCHDOG    = 32,     // div_clk edges
    parameter int WARM_CYCLES = 32      // clk_q cycles
) (
    input  logic        clk_q,
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [3:0]  band,
    output logic        cp_hold,
    output logic        ring_en,
    output logic        ring_alt,
    input  logic        dir,
    input  logic        vwin_lo,
    input  logic        vwin_hi,
    input  logic        trim_lo,
    input  logic        trim_hi,

    output logic        mon_en,
    output logic        mon_chop,
    output logic [6:0]  ladder_code,
    output logic        cmp_strobe,
    input  logic        cmp_out,

    output logic        lock,
    output logic        lol
);

    localparam int WIDTH = 12;

    logic             rst_q_n;
    logic             dir_s;
    logic             vwin_lo_s;
    logic             vwin_hi_s;
    logic             trim_lo_s;
    logic             trim_hi_s;
    logic             trim_ready;
    logic             cmp_s;
    logic             ref_lost;
    logic             ref_lost_s;
    logic             win_start;
    logic             win_long;
    logic             win_done;
    logic [WIDTH-1:0] win_count;
    logic             count_long;
    logic             search_win_start;
    logic             search_win_long;
    logic             lock_win_start;
    logic             search_start;
    logic             search_done;
    logic             search_fail;
    logic             step_up;
    logic             step_down;
    logic             track_en;
    logic             lock_q;
    logic             lost;
    logic             stalled;
    logic             lol_q;
    logic             dir_fault;
    logic             cal_fail;
    logic [2:0]       tries;
    logic [2:0]       trips;
    logic [3:0]       state_code;
    logic             relock_off;
    logic             override_en;
    logic             mon_keep;
    logic [3:0]       override_band;
    logic             restart;
    logic             mon_start;
    logic             mon_busy;
    logic             mon_valid;
    logic [6:0]       mon_low;
    logic [6:0]       mon_high;
    logic [6:0]       mon_mean;
    logic             status_lock;
    logic             status_lol;

    // clk_q reset
    reset_sync u_rst_q (
        .clk       (clk_q),
        .rst_n     (rst_n),
        .rst_n_sync(rst_q_n)
    );

    // synchronise the analog blocks' outputs
    sync #(.WIDTH(7)) u_inputs (
        .clk  (clk_q),
        .rst_n(rst_q_n),
        .d    ({dir, vwin_lo, vwin_hi, trim_lo, trim_hi, cmp_out, ref_lost}),
        .q    ({dir_s, vwin_lo_s, vwin_hi_s, trim_lo_s, trim_hi_s, cmp_s, ref_lost_s})
    );

    // the pump's trim is ready with its replica's midpoint at vctrl
    assign trim_ready = !(trim_lo_s || trim_hi_s);

    // one counter for the search and the lock detector
    assign win_start = search_win_start || lock_win_start;
    assign win_long  = track_en || search_win_long;

    freq_count #(
        .WIDTH   (WIDTH),
        .WATCHDOG(WATCHDOG)
    ) u_freq_count (
        .clk_q      (clk_q),
        .rst_q_n    (rst_q_n),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .start      (win_start),
        .long_window(win_long),
        .done       (win_done),
        .count      (win_count),
        .count_long (count_long),
        .ref_lost   (ref_lost)
    );

    band_search #(
        .WIDTH    (WIDTH),
        .FINE_MOVE(FINE_MOVE)
    ) u_band_search (
        .clk          (clk_q),
        .rst_n        (rst_q_n),
        .start        (search_start),
        .override_en  (override_en),
        .override_band(override_band),
        .step_up      (step_up),
        .step_down    (step_down),
        .win_done     (win_done),
        .win_count    (win_count),
        .win_start    (search_win_start),
        .win_long     (search_win_long),
        .band         (band),
        .done         (search_done),
        .fail         (search_fail)
    );

    lock_det #(
        .WIDTH      (WIDTH),
        .LOCK_TOL   (LOCK_TOL),
        .UNLOCK_TOL (UNLOCK_TOL),
        .MAX_WINDOWS(MAX_WINDOWS)
    ) u_lock_det (
        .clk      (clk_q),
        .rst_n    (rst_q_n),
        .enable   (track_en),
        .win_done (win_done),
        .win_count(win_count),
        .vwin_out (vwin_lo_s || vwin_hi_s),
        .trim_ready(trim_ready),
        .ref_lost (ref_lost_s),
        .clear    (restart),
        .win_start(lock_win_start),
        .lock     (lock_q),
        .lol      (lol_q),
        .lost     (lost),
        .stalled  (stalled)
    );

    seq #(
        .BIAS_WAIT  (BIAS_WAIT),
        .RING_WAIT  (RING_WAIT),
        .RING_OFF   (RING_OFF),
        .START_TRIES(START_TRIES),
        .SETTLE     (SETTLE),
        .MAX_TRIPS  (MAX_TRIPS)
    ) u_seq (
        .clk         (clk_q),
        .rst_n       (rst_q_n),
        .dir         (dir_s),
        .vwin_lo     (vwin_lo_s),
        .vwin_hi     (vwin_hi_s),
        .ref_lost    (ref_lost_s),
        .relock_off  (relock_off),
        .restart     (restart),
        .band        (band),
        .search_done (search_done),
        .search_fail (search_fail),
        .lock        (lock_q),
        .lost        (lost),
        .stalled     (stalled),
        .ring_en     (ring_en),
        .ring_alt    (ring_alt),
        .cp_hold     (cp_hold),
        .search_start(search_start),
        .step_up     (step_up),
        .step_down   (step_down),
        .track_en    (track_en),
        .dir_fault   (dir_fault),
        .cal_fail    (cal_fail),
        .tries       (tries),
        .trips       (trips),
        .state_code  (state_code)
    );

    mon_ctrl #(
        .WARM_CYCLES(WARM_CYCLES)
    ) u_mon_ctrl (
        .clk        (clk_q),
        .rst_n      (rst_q_n),
        .start      (mon_start),
        .keep_on    (mon_keep),
        .cmp        (cmp_s),
        .mon_en     (mon_en),
        .mon_chop   (mon_chop),
        .ladder_code(ladder_code),
        .cmp_strobe (cmp_strobe),
        .busy       (mon_busy),
        .valid      (mon_valid),
        .code_low   (mon_low),
        .code_high  (mon_high),
        .mean       (mon_mean)
    );

    regs u_regs (
        .clk          (clk_q),
        .rst_n        (rst_q_n),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .we           (reg_we),
        .rdata        (reg_rdata),
        .relock_off   (relock_off),
        .override_en  (override_en),
        .mon_keep     (mon_keep),
        .override_band(override_band),
        .restart      (restart),
        .mon_start    (mon_start),
        .lock         (status_lock),
        .lol          (status_lol),
        .ref_lost     (ref_lost_s),
        .dir_fault    (dir_fault),
        .cal_fail     (cal_fail),
        .dir          (dir_s),
        .trim_ready   (trim_ready),
        .mon_busy     (mon_busy),
        .mon_valid    (mon_valid),
        .band         (band),
        .tries        (tries),
        .mon_mean     (mon_mean),
        .mon_low      (mon_low),
        .mon_high     (mon_high),
        .count        (win_count),
        .count_long   (count_long),
        .state_code   (state_code),
        .trips        (trips),
        .cp_hold      (cp_hold)
    );

    // outputs
    // Clear lock from the div_clk domain when the reference stops, because clk_q stops with it.
    assign lock = lock_q && !ref_lost;
    assign lol  = lol_q || ref_lost;

    // Read them into STATUS through the synchronised ref_lost, because the register is clocked by clk_q.
    assign status_lock = lock_q && !ref_lost_s;
    assign status_lol  = lol_q || ref_lost_s;

endmodule
