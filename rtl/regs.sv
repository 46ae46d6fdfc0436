// Register block

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        relock_off,
    output logic        override_en,
    output logic        mon_keep,
    output logic [3:0]  override_band,
    output logic        restart,
    output logic        mon_start,

    input  logic        lock,
    input  logic        lol,
    input  logic        ref_lost,
    input  logic        dir_fault,
    input  logic        cal_fail,
    input  logic        dir,
    input  logic        trim_ready,
    input  logic        mon_busy,
    input  logic        mon_valid,
    input  logic [3:0]  band,
    input  logic [2:0]  tries,
    input  logic [6:0]  mon_mean,
    input  logic [6:0]  mon_low,
    input  logic [6:0]  mon_high,
    input  logic [11:0] count,
    input  logic        count_long,
    input  logic [3:0]  state_code,
    input  logic [2:0]  trips,
    input  logic        cp_hold
);

    // addresses
    localparam logic [3:0] CONTROL  = 4'd0;
    localparam logic [3:0] OVERRIDE = 4'd1;
    localparam logic [3:0] STATUS   = 4'd2;
    localparam logic [3:0] MONITOR  = 4'd3;
    localparam logic [3:0] MON_RAW  = 4'd4;
    localparam logic [3:0] COUNT    = 4'd5;
    localparam logic [3:0] SEQ      = 4'd6;

    // writable fields
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            relock_off    <= 1'b0;
            override_en   <= 1'b0;
            mon_keep      <= 1'b0;
            override_band <= 4'd0;
            restart       <= 1'b0;
            mon_start     <= 1'b0;
        end else begin
            // pulse restart and mon_start for one cycle
            restart   <= we && addr == CONTROL && wdata[8];
            mon_start <= we && addr == CONTROL && wdata[9];
            if (we && addr == CONTROL) begin
                relock_off  <= wdata[0];
                override_en <= wdata[1];
                mon_keep    <= wdata[2];
            end
            if (we && addr == OVERRIDE) override_band <= wdata[3:0];
        end
    end

    // read back one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:  rdata <= {13'd0, mon_keep, override_en, relock_off};
                OVERRIDE: rdata <= {12'd0, override_band};
                STATUS:   rdata <= {trim_ready, tries, band, mon_valid, mon_busy, dir, cal_fail,
                                    dir_fault, ref_lost, lol, lock};
                MONITOR:  rdata <= {mon_valid, 8'd0, mon_mean};
                MON_RAW:  rdata <= {1'b0, mon_high, 1'b0, mon_low};
                COUNT:    rdata <= {count_long, 3'd0, count};
                SEQ:      rdata <= {7'd0, cp_hold, 1'b0, trips, state_code};
                default:  rdata <= '0;
            endcase
        end
    end

endmodule
