// =============================================================================
// loop_close.sv    pll_ctrl for a mixed ngspice run, started parked
// =============================================================================

`timescale 1ps/1ps

module loop_close #(
    parameter int BAND        = 8,
    parameter int RC          = 8,
    parameter int TRIM        = 32,
    parameter int FINE        = 0,
    parameter int DIR         = 0,
    parameter int NDIV        = 24,
    parameter int HOLD_CYCLES = 8,
    parameter int AUTO_CAL    = 0
) (
    input  logic [3:0]  in,
    output logic [31:0] out
);

    // Inputs: in[0] ref, in[1] fb, in[2] cmp_q, in[3] coincide. An input bridge
    // passes through the unknown state between its thresholds, which Verilog
    // takes as a second edge, so a bit counts as 1 only when it is 1.
    logic ref_clk, fb, cmp_q, coincide;

    assign ref_clk  = in[0] === 1'b1;
    assign fb       = in[1] === 1'b1;
    assign cmp_q    = in[2] === 1'b1;
    assign coincide = in[3] === 1'b1;

    logic        rst_n = 1'b1;
    logic [15:0] reg_rdata;
    logic [3:0]  band, rc;
    logic [5:0]  trim, fine;
    logic [1:0]  mode, thr;
    logic [2:0]  p, s;
    logic        dir, cal_en, park, pfd_rst, div_rst, det_rst, det_en, ofs_en;
    logic        thr_neg, int_rst, cmp_clk, locked, alarm;

    pll_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .fb        (fb),
        .cmp_q     (cmp_q),
        .coincide  (coincide),
        .reg_wr    (1'b0),
        .reg_addr  (3'd0),
        .reg_wdata (16'd0),
        .reg_rdata (reg_rdata),
        .band      (band),
        .rc        (rc),
        .trim      (trim),
        .fine      (fine),
        .dir       (dir),
        .cal_en    (cal_en),
        .park      (park),
        .pfd_rst   (pfd_rst),
        .div_rst   (div_rst),
        .det_rst   (det_rst),
        .det_en    (det_en),
        .ofs_en    (ofs_en),
        .mode      (mode),
        .thr       (thr),
        .thr_neg   (thr_neg),
        .int_rst   (int_rst),
        .cmp_clk   (cmp_clk),
        .p         (p),
        .s         (s),
        .locked    (locked),
        .alarm     (alarm)
    );

    // -------------------------------------------------------------------------
    // Start-up: reset, then the calibrated state is loaded into the sequencer
    // and the band search's closing step, as the calibration leaves it
    // -------------------------------------------------------------------------

    int band_code, rc_code, trim_code, fine_code, dir_code, n_div, hold, auto_cal;

    // The calibrated codes stand on the outputs from the start, as the
    // calibration left them, and the registers take them over at the load.
    // A code switch in the parked wait stopped the settling run at its 20 ps
    // step (timestep too small).
    logic       loaded = 1'b0;
    logic [3:0] band_out, rc_out;
    logic [5:0] fine_out;
    logic       dir_out;

    assign band_out = loaded ? band : 4'(band_code);
    assign rc_out   = loaded ? rc   : 4'(rc_code);
    assign fine_out = loaded ? fine : 6'(fine_code);
    assign dir_out  = loaded ? dir  : 1'(dir_code);

    // Outputs, bit 0 first. ivlng stalls on a port wider than 32 bits, so trim,
    // mode, thr and thr_neg stay off the vector: with the monitor off they hold
    // the loaded trim, mode 1 and no threshold through the run.
    assign out = {alarm, locked, s, p, cmp_clk, int_rst, ofs_en, det_en, det_rst, div_rst,
                  pfd_rst, park, cal_en, dir_out, fine_out, rc_out, band_out};

    initial begin
        band_code  = BAND;
        rc_code    = RC;
        trim_code  = TRIM;
        fine_code  = FINE;
        dir_code   = DIR;
        n_div      = NDIV;
        hold       = HOLD_CYCLES;
        auto_cal   = AUTO_CAL;
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("rc=%d", rc_code));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("fine=%d", fine_code));
        void'($value$plusargs("dir=%d", dir_code));
        void'($value$plusargs("ndiv=%d", n_div));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("auto_cal=%d", auto_cal));
        $display("loop_close: band %0d rc %0d trim %0d fine %0d dir %0d N %0d, closing after %0d cycles",
                 band_code, rc_code, trim_code, fine_code, dir_code, n_div, hold);

        // Reset over the first reference edge, then the parked wait. The codes
        // are loaded once the reset synchroniser has let go, three edges on.
        #1 rst_n = 1'b0;
        @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk);
        load();
        repeat (hold) @(posedge ref_clk);

        // The closing step: divider restart with the PFD held, release midway
        @(negedge ref_clk);
        dut.u_search.state      = 3'd5;
        dut.u_search.step_kind  = 2'd3;
        dut.u_search.step_wait  = 5'd3;
        dut.u_search.step_start = 1'b1;
    end

    // Calibrated codes and register fields, held in the parked state
    task automatic load();
        loaded                = 1'b1;
        dut.u_regs.ndiv       = 5'(n_div);
        dut.u_regs.auto_cal   = auto_cal[0];
        dut.u_regs.monitor_en = 1'b0;
        dut.u_regs.enable     = 1'b1;
        dut.u_seq.rc          = 4'(rc_code);
        dut.u_seq.trim        = 6'(trim_code);
        dut.u_seq.trims_done  = 1'b1;
        dut.u_seq.state       = 3'd5;
        dut.u_seq.owner       = 2'd1;
        dut.u_search.band     = 4'(band_code);
        dut.u_search.fine     = 6'(fine_code);
        dut.u_search.dir      = 1'(dir_code);
    endtask

endmodule
