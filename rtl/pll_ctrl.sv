// =============================================================================
// pll_ctrl.sv    Stravik control logic, top level
// =============================================================================

module pll_ctrl #(
    parameter int DAC_WAIT = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        cmp_q,
    input  logic        coincide,

    // Register port
    input  logic        reg_wr,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Analog core
    output logic [3:0]  band,
    output logic [3:0]  rc,
    output logic [5:0]  trim,
    output logic [5:0]  fine,
    output logic        dir,
    output logic        cal_en,
    output logic        park,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic        det_rst,
    output logic        det_en,
    output logic        ofs_en,
    output logic [1:0]  mode,
    output logic [1:0]  thr,
    output logic        thr_neg,
    output logic        int_rst,
    output logic        cmp_clk,
    output logic [2:0]  p,
    output logic [2:0]  s,

    output logic        locked,
    output logic        alarm
);

    localparam int BAND_WAIT = 3;

    localparam logic [1:0] OWNER_SEQ     = 2'd0;
    localparam logic [1:0] OWNER_SEARCH  = 2'd1;
    localparam logic [1:0] KIND_MONITOR  = 2'd1;

    // -------------------------------------------------------------------------
    // Resets, asserted at once and released on each clock
    // -------------------------------------------------------------------------

    logic [1:0] ref_rst_sync;
    logic [1:0] fb_rst_sync;
    logic       ref_rst_n;
    logic       fb_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_rst_sync <= '0;
        else        ref_rst_sync <= {ref_rst_sync[0], 1'b1};
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) fb_rst_sync <= '0;
        else        fb_rst_sync <= {fb_rst_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_rst_sync[1];
    assign fb_rst_n  = fb_rst_sync[1];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic       enable, auto_cal, monitor_en, force_band;
    logic [3:0] forced_band;
    logic [4:0] ndiv;
    logic       ndiv_written;
    logic [3:0] monper;
    logic       alarm_sticky, alarm_fast, err;
    logic       lock_lost, fail_event, ref_lost_event;
    logic       monitor_event, monitor_fast;
    logic       cal_done, cal_fail;
    logic       locked_raw;
    logic       ref_lost, ref_lost_seen;

    pll_regs u_regs (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .wr             (reg_wr),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .rdata          (reg_rdata),
        .enable         (enable),
        .auto_cal       (auto_cal),
        .monitor_en     (monitor_en),
        .force_band     (force_band),
        .forced_band    (forced_band),
        .ndiv           (ndiv),
        .ndiv_written   (ndiv_written),
        .monper         (monper),
        .locked         (locked),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost_seen),
        .band           (band),
        .dir            (dir),
        .rc             (rc),
        .trim           (trim),
        .fine           (fine),
        .lock_lost      (lock_lost),
        .fail_event     (fail_event),
        .ref_lost_event (ref_lost_event),
        .monitor_event  (monitor_event),
        .monitor_fast   (monitor_fast),
        .alarm          (alarm_sticky),
        .alarm_fast     (alarm_fast),
        .err            (err)
    );

    // Divider code, N = 4P + S
    always_comb begin
        if (ndiv <= 5'd20) begin
            p = 3'd4;
            s = 3'(ndiv - 5'd16);
        end else begin
            p = 3'd5;
            s = 3'(ndiv - 5'd20);
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer, band search and the shared comparison step
    // -------------------------------------------------------------------------

    logic       seq_start, search_start, monitor_start;
    logic [1:0] seq_kind, search_kind;
    logic [4:0] seq_wait, search_wait, monitor_wait;
    logic       search_short, step_short;
    logic [1:0] search_thr, monitor_thr;
    logic       search_thr_neg, monitor_thr_neg;
    logic       search_go, search_clear, search_closed, search_failed, search_busy;
    logic [1:0] owner;
    logic       hold_div, running;
    logic       park_seq;

    logic       step_start, step_busy, step_done, step_result;
    logic [7:0] fb_seen;
    logic [1:0] step_kind, step_thr;
    logic [4:0] step_wait;
    logic       step_thr_neg;

    pll_seq u_seq (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .auto_cal      (auto_cal),
        .ndiv_written  (ndiv_written),
        .lock_lost     (lock_lost),
        .ref_lost      (ref_lost_seen),
        .step_start    (seq_start),
        .step_kind     (seq_kind),
        .step_wait     (seq_wait),
        .step_done     (step_done),
        .step_result   (step_result),
        .search_go     (search_go),
        .search_clear  (search_clear),
        .search_closed (search_closed),
        .search_failed (search_failed),
        .owner         (owner),
        .hold_div      (hold_div),
        .running       (running),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .fail_event    (fail_event),
        .rc            (rc),
        .trim          (trim),
        .ofs_en        (ofs_en),
        .mode          (mode),
        .cal_en        (cal_en),
        .park          (park_seq),
        .pfd_rst       (pfd_rst)
    );

    band_search #(
        .BAND_WAIT (BAND_WAIT),
        .DAC_WAIT  (DAC_WAIT)
    ) u_search (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .go           (search_go),
        .clear        (search_clear),
        .force_band   (force_band),
        .forced_band  (forced_band),
        .step_start   (search_start),
        .step_kind    (search_kind),
        .step_wait    (search_wait),
        .step_short   (search_short),
        .step_thr     (search_thr),
        .step_thr_neg (search_thr_neg),
        .step_done    (step_done),
        .fast         (step_result),
        .band         (band),
        .fine         (fine),
        .dir          (dir),
        .closed       (search_closed),
        .failed       (search_failed),
        .busy         (search_busy)
    );

    always_comb begin
        case (owner)
            OWNER_SEQ: begin
                step_start   = seq_start;
                step_kind    = seq_kind;
                step_wait    = seq_wait;
                step_short   = 1'b0;
                step_thr     = '0;
                step_thr_neg = 1'b0;
            end
            OWNER_SEARCH: begin
                step_start   = search_start;
                step_kind    = search_kind;
                step_wait    = search_wait;
                step_short   = search_short;
                step_thr     = search_thr;
                step_thr_neg = search_thr_neg;
            end
            default: begin
                step_start   = monitor_start;
                step_kind    = KIND_MONITOR;
                step_wait    = monitor_wait;
                step_short   = 1'b0;
                step_thr     = monitor_thr;
                step_thr_neg = monitor_thr_neg;
            end
        endcase
    end

    compare_step u_step (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .abort       (hold_div),
        .start       (step_start),
        .kind        (step_kind),
        .wait_cycles (step_wait),
        .short_window (step_short),
        .thr_sel     (step_thr),
        .thr_neg_in  (step_thr_neg),
        .hold_div    (hold_div),
        .ofs_en      (ofs_en),
        .fb_count    (fb_seen),
        .cmp_q       (cmp_q),
        .busy        (step_busy),
        .done        (step_done),
        .result      (step_result),
        .div_rst     (div_rst),
        .det_rst     (det_rst),
        .det_en      (det_en),
        .int_rst     (int_rst),
        .cmp_clk     (cmp_clk),
        .thr         (thr),
        .thr_neg     (thr_neg)
    );

    // -------------------------------------------------------------------------
    // Lock detector, reference watchdog and monitor
    // -------------------------------------------------------------------------

    logic ever_locked;
    logic [1:0] ref_lost_sync;

    lock_detect u_lock (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .running  (running && !ref_lost_seen),
        .locked   (locked_raw),
        .lost     (lock_lost),
        .fb_seen  (fb_seen)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_lost_sync <= '0;
            ever_locked   <= 1'b0;
        end else begin
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
            if (!running)
                ever_locked <= 1'b0;
            else if (locked_raw)
                ever_locked <= 1'b1;
        end
    end

    assign ref_lost_seen  = ref_lost_sync[1];
    assign ref_lost_event = ref_lost_sync[0] && !ref_lost_sync[1];

    ref_watchdog u_watchdog (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb        (fb),
        .fb_rst_n  (fb_rst_n),
        .armed     (running),
        .ref_lost  (ref_lost)
    );

    monitor_sched u_monitor (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .active       (monitor_en && ever_locked && running && owner == 2'd2),
        .period_log2  (monper),
        .coincide     (coincide),
        .step_start   (monitor_start),
        .step_wait    (monitor_wait),
        .step_thr     (monitor_thr),
        .step_thr_neg (monitor_thr_neg),
        .step_busy    (step_busy),
        .step_done    (step_done),
        .fast         (step_result),
        .alarm_event  (monitor_event),
        .alarm_fast   (monitor_fast)
    );

    // Outputs that must act without the reference clock
    assign park   = park_seq || ref_lost;
    assign locked = locked_raw && !ref_lost;
    assign alarm  = alarm_sticky || ref_lost;

endmodule
