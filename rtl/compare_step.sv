// =============================================================================
// compare_step.sv    One detector, ramp or closing restart step
// =============================================================================

module compare_step #(
    parameter int MEASURE_CYCLES = 4,
    parameter int SHORT_CYCLES   = 3,
    parameter int RAMP_CYCLES    = 1
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       abort,
    input  logic       start,
    input  logic [1:0] kind,
    input  logic [4:0] wait_cycles,
    input  logic       short_window,
    input  logic [1:0] thr_sel,
    input  logic       thr_neg_in,
    input  logic       hold_div,
    input  logic       ofs_en,
    input  logic [7:0] fb_count,
    input  logic       cmp_q,

    output logic       busy,
    output logic       done,
    output logic       result,

    output logic       div_rst,
    output logic       det_rst,
    output logic       det_en,
    output logic       int_rst,
    output logic       cmp_clk,
    output logic [1:0] thr,
    output logic       thr_neg
);

    // Kinds
    localparam logic [1:0] KIND_DETECT  = 2'd0;   // divider and detector flops restarted
    localparam logic [1:0] KIND_MONITOR = 2'd1;   // detector flops only
    localparam logic [1:0] KIND_RAMP    = 2'd2;   // integrator ramp, no detector
    localparam logic [1:0] KIND_CLOSE   = 2'd3;   // divider restart, then left running

    // cmp_q is held by the comparator's latch from the edge after the strobe,
    // so one flop takes it there and the decision follows on the next edge.
    localparam int DECIDE_AFTER = 2;

    logic [5:0] count;
    logic [1:0] kind_q;
    logic [4:0] wait_q;
    logic       short_q;
    logic [1:0] thr_sel_q;
    logic       div_released;
    logic       cmp_sample;
    logic [7:0] fb_start;
    logic       fb_short;
    logic       det_rst_rise, det_en_rise;
    logic       det_rst_fall, det_en_fall;

    // Next step count and its decode
    logic       busy_next;
    logic [5:0] count_next;
    logic [1:0] kind_next;
    logic [4:0] wait_next;
    logic       short_next;
    logic [5:0] strobe_at;
    logic [5:0] finish_at;
    logic       detector_kind;
    logic       released_next;

    always_comb begin
        if (busy) begin
            kind_next  = kind_q;
            wait_next  = wait_q;
            short_next = short_q;
            count_next = count + 6'd1;
        end else begin
            kind_next  = kind;
            wait_next  = wait_cycles;
            short_next = short_window;
            count_next = 6'd1;
        end

        // The short window holds both divided clocks within one band step
        if (kind_next == KIND_RAMP)
            strobe_at = 6'(wait_next) + 6'(RAMP_CYCLES);
        else if (short_next)
            strobe_at = 6'(wait_next) + 6'(SHORT_CYCLES);
        else
            strobe_at = 6'(wait_next) + 6'(MEASURE_CYCLES);

        if (kind_next == KIND_CLOSE)
            finish_at = 6'(wait_next);
        else
            finish_at = strobe_at + 6'(DECIDE_AFTER);

        if (abort)
            busy_next = 1'b0;
        else
            busy_next = busy ? (count_next != finish_at) : start;
        detector_kind = (kind_next == KIND_DETECT) || (kind_next == KIND_MONITOR);

        if (hold_div)
            released_next = 1'b0;
        else if (busy_next && (kind_next == KIND_DETECT || kind_next == KIND_RAMP))
            released_next = 1'b0;
        else if (busy && kind_q == KIND_CLOSE && count_next == finish_at)
            released_next = 1'b1;
        else
            released_next = div_released;
    end

    // Step counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            count     <= '0;
            kind_q    <= KIND_DETECT;
            wait_q    <= '0;
            short_q   <= 1'b0;
            thr_sel_q <= '0;
            thr_neg   <= 1'b0;
        end else begin
            busy  <= busy_next;
            count <= busy_next ? count_next : '0;
            if (!busy && start) begin
                kind_q    <= kind;
                wait_q    <= wait_cycles;
                short_q   <= short_window;
                thr_sel_q <= thr_sel;
                thr_neg   <= thr_neg_in;
            end
        end
    end

    // Pins, registered from the next count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_released <= 1'b0;
            div_rst      <= 1'b1;
            det_rst_rise <= 1'b1;
            det_en_rise  <= 1'b0;
            int_rst      <= 1'b1;
            cmp_clk      <= 1'b0;
            thr          <= '0;
            done         <= 1'b0;
        end else begin
            div_released <= released_next;

            if (busy_next && kind_next == KIND_DETECT)
                div_rst <= count_next < 6'(wait_next);
            else
                div_rst <= !released_next;

            det_rst_rise <= !(busy_next && detector_kind && count_next >= 6'(wait_next));
            det_en_rise  <= busy_next && detector_kind && count_next >= 6'(wait_next)
                            && count_next <= strobe_at;
            int_rst <= !(busy_next && kind_next != KIND_CLOSE && count_next >= 6'(wait_next));
            cmp_clk <= busy_next && kind_next != KIND_CLOSE && count_next == strobe_at;

            // Threshold legs on for exactly one reference period
            if (busy_next && detector_kind && count_next == 6'(wait_next) + 6'd1)
                thr <= busy ? thr_sel_q : thr_sel;
            else
                thr <= '0;

            done <= busy_next && count_next + 6'd1 == finish_at;
        end
    end

    // A monitor step restarts at a phase coincidence, where a feedback edge
    // lagging the reference edge would reach the flops first and pair with
    // the wrong reference edge. Its detector release moves to the falling
    // edge, half a period from both. The two copies are equal whenever the
    // kind changes, so the selection does not glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_rst_fall <= 1'b1;
            det_en_fall  <= 1'b0;
        end else begin
            det_rst_fall <= det_rst_rise;
            det_en_fall  <= det_en_rise;
        end
    end

    assign det_rst = (kind_q == KIND_MONITOR) ? det_rst_fall : det_rst_rise;
    assign det_en  = (kind_q == KIND_MONITOR) ? det_en_fall : det_en_rise;

    // Comparator sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sample <= 1'b0;
        else
            cmp_sample <= cmp_q;
    end

    // A divided clock with fewer than two edges in the window leaves the
    // detector's pairs incomplete, and both missing read as fast. The divider
    // ran slower than the window, so such a comparison reads slow.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fb_start <= '0;
        else if (busy_next && kind_next == KIND_DETECT && count_next == 6'(wait_next))
            fb_start <= fb_count;
    end

    assign fb_short = kind_q == KIND_DETECT && !ofs_en && (fb_count - fb_start) < 8'd2;
    assign result   = cmp_sample && !fb_short;

endmodule
