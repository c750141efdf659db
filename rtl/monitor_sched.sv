// =============================================================================
// monitor_sched.sv    Frequency monitor schedule and alarm
// =============================================================================

module monitor_sched #(
    parameter int MONITOR_WAIT = 1
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       active,
    input  logic [3:0] period_log2,
    input  logic       coincide,

    // Comparison step
    output logic       step_start,
    output logic [4:0] step_wait,
    output logic [1:0] step_thr,
    output logic       step_thr_neg,
    input  logic       step_busy,
    input  logic       step_done,
    input  logic       fast,

    output logic       alarm_event,
    output logic       alarm_fast
);

    logic [15:0] timer;
    logic        armed;
    logic        measuring;
    logic        negative;
    logic        fast_flagged;
    logic        slow_flagged;
    logic        flag;

    // The comparison starts on the edge that samples a coincidence, so the
    // detector flops are released with the least drift since the short pulse.
    assign step_start   = active && armed && coincide && !step_busy;
    assign step_wait    = 5'(MONITOR_WAIT);
    assign step_thr     = 2'b01;
    assign step_thr_neg = negative;

    // A flag reads fast at +theta, or slow at -theta
    assign flag = negative ? !fast : fast;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            armed        <= 1'b0;
            measuring    <= 1'b0;
            negative     <= 1'b0;
            fast_flagged <= 1'b0;
            slow_flagged <= 1'b0;
            alarm_event  <= 1'b0;
            alarm_fast   <= 1'b0;
        end else begin
            alarm_event <= 1'b0;

            if (!active) begin
                timer        <= '0;
                armed        <= 1'b0;
                measuring    <= 1'b0;
                negative     <= 1'b0;
                fast_flagged <= 1'b0;
                slow_flagged <= 1'b0;
            end else begin
                timer <= timer + 16'd1;
                if (!armed && !measuring && timer >= (16'd1 << period_log2) - 16'd1)
                    armed <= 1'b1;

                if (step_start) begin
                    armed     <= 1'b0;
                    measuring <= 1'b1;
                    timer     <= '0;
                end

                // Two consecutive flags of one sign raise the alarm
                if (measuring && step_done) begin
                    measuring <= 1'b0;
                    negative  <= !negative;
                    if (negative) begin
                        slow_flagged <= flag;
                        if (flag && slow_flagged) begin
                            alarm_event <= 1'b1;
                            alarm_fast  <= 1'b0;
                        end
                    end else begin
                        fast_flagged <= flag;
                        if (flag && fast_flagged) begin
                            alarm_event <= 1'b1;
                            alarm_fast  <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
