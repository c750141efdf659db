// =============================================================================
// watchdog_drive.sv    Reference and jittered feedback for ref_watchdog
// =============================================================================

`timescale 1ps/1fs

module watchdog_drive;

    localparam real PERIOD = 3200.0;

    real    ratio, phase, jitter;
    integer seed, cycles, stop, arm;

    logic ref_clk   = 1'b0;
    logic fb        = 1'b0;
    logic ref_rst_n;
    logic fb_rst_n;
    logic armed     = 1'b0;
    logic ref_lost;

    integer ref_edges  = 0;
    integer fb_edges   = 0;
    integer lost_rises = 0;
    integer lost_fb    = -1;
    integer stop_fb    = -1;
    integer unknown    = 0;

    ref_watchdog dut (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb        (fb),
        .fb_rst_n  (fb_rst_n),
        .armed     (armed),
        .ref_lost  (ref_lost)
    );

    // Settings
    initial begin
        if (!$value$plusargs("ratio=%f", ratio))   ratio  = 1.0;
        if (!$value$plusargs("phase=%f", phase))   phase  = 0.0;
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.0;
        if (!$value$plusargs("seed=%d", seed))     seed   = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
        if (!$value$plusargs("stop=%d", stop))     stop   = 0;
        if (!$value$plusargs("arm=%d", arm))       arm    = 8;
    end

    // Reference, held low from cycle stop on
    initial begin
        #1;
        forever begin
            if (stop != 0 && ref_edges >= stop) begin
                if (stop_fb < 0)
                    stop_fb = fb_edges;
                #(PERIOD);
            end else begin
                ref_clk = 1'b1;
                ref_edges = ref_edges + 1;
                #(PERIOD / 2);
                ref_clk = 1'b0;
                #(PERIOD / 2);
            end
        end
    end

    // Feedback edges at phase + k * ratio periods, each moved by up to jitter
    real    edge_time, offset;
    integer k;

    initial begin
        #1;
        for (k = 1; ; k = k + 1) begin
            offset    = jitter * $dist_uniform(seed, -1000, 1000) / 1000.0;
            edge_time = 1.0 + PERIOD * (phase + k * ratio) + offset;
            #(edge_time - $realtime);
            fb = 1'b1;
            fb_edges = fb_edges + 1;
            #(PERIOD * ratio / 2);
            fb = 1'b0;
        end
    end

    // Resets asserted and released, then the loop closed at cycle arm
    initial begin
        ref_rst_n = 1'b0;
        fb_rst_n  = 1'b0;
        #(4 * PERIOD);
        ref_rst_n = 1'b1;
        fb_rst_n  = 1'b1;
        if (arm > 0) begin
            #((arm - 4) * PERIOD);
            armed = 1'b1;
        end
    end

    always @(negedge fb)
        if ($isunknown(ref_lost))
            unknown = unknown + 1;

    always @(posedge ref_lost) begin
        lost_rises = lost_rises + 1;
        if (lost_fb < 0)
            lost_fb = fb_edges;
    end

    initial begin
        #(cycles * PERIOD);
        $display("lost_rises %0d lost_fb %0d stop_fb %0d ref_edges %0d fb_edges %0d unknown %0d",
                 lost_rises, lost_fb, stop_fb, ref_edges, fb_edges, unknown);
        $finish;
    end

endmodule
