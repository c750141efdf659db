// =============================================================================
// pll_regs.sv    Control and status registers
// =============================================================================

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    // Register port
    input  logic        wr,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // Control fields
    output logic        enable,
    output logic        auto_cal,
    output logic        monitor_en,
    output logic        force_band,
    output logic [3:0]  forced_band,
    output logic [4:0]  ndiv,
    output logic        ndiv_written,
    output logic [3:0]  monper,

    // Status
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [3:0]  band,
    input  logic        dir,
    input  logic [3:0]  rc,
    input  logic [5:0]  trim,
    input  logic [5:0]  fine,

    // Alarm events
    input  logic        lock_lost,
    input  logic        fail_event,
    input  logic        ref_lost_event,
    input  logic        monitor_event,
    input  logic        monitor_fast,
    output logic        alarm,
    output logic        alarm_fast,
    output logic        err
);

    // Addresses
    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] TRIM   = 3'd3;
    localparam logic [2:0] MONPER = 3'd4;
    localparam logic [2:0] STATUS = 3'd5;
    localparam logic [2:0] ALARM  = 3'd6;

    // Reset values
    localparam logic [4:0] NDIV_RESET   = 5'd24;
    localparam logic [3:0] MONPER_RESET = 4'd8;

    logic ndiv_valid;

    assign ndiv_valid = wdata >= 16'd16 && wdata <= 16'd24;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            auto_cal     <= 1'b1;
            monitor_en   <= 1'b1;
            force_band   <= 1'b0;
            forced_band  <= 4'd8;
            ndiv         <= NDIV_RESET;
            ndiv_written <= 1'b0;
            monper       <= MONPER_RESET;
            err          <= 1'b0;
            alarm        <= 1'b0;
            alarm_fast   <= 1'b0;
        end else begin
            ndiv_written <= 1'b0;

            if (wr) begin
                case (addr)
                    CTRL: begin
                        enable     <= wdata[0];
                        auto_cal   <= wdata[1];
                        monitor_en <= wdata[2];
                        force_band <= wdata[3];
                    end
                    // Values outside 16 to 24 are refused and the old N kept
                    NDIV: begin
                        if (ndiv_valid) begin
                            ndiv         <= wdata[4:0];
                            ndiv_written <= enable;
                            err          <= 1'b0;
                        end else begin
                            err <= 1'b1;
                        end
                    end
                    BAND:   forced_band <= wdata[3:0];
                    MONPER: monper      <= wdata[3:0];
                    default: ;
                endcase
            end

            // Sticky alarm, write 1 to clear; a new event wins
            if (wr && addr == ALARM && wdata[0]) begin
                alarm      <= 1'b0;
                alarm_fast <= 1'b0;
            end
            if (lock_lost || fail_event || ref_lost_event)
                alarm <= 1'b1;
            if (monitor_event) begin
                alarm      <= 1'b1;
                alarm_fast <= monitor_fast;
            end
        end
    end

    // Read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL:    rdata <= {12'd0, force_band, monitor_en, auto_cal, enable};
                NDIV:    rdata <= {11'd0, ndiv};
                BAND:    rdata <= {11'd0, dir, band};
                TRIM:    rdata <= {fine, trim, rc};
                MONPER:  rdata <= {12'd0, monper};
                STATUS:  rdata <= {9'd0, err, ref_lost, alarm_fast, alarm, cal_fail, cal_done, locked};
                ALARM:   rdata <= {14'd0, alarm_fast, alarm};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
