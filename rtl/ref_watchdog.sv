// =============================================================================
// ref_watchdog.sv    Missing-reference detector clocked by feedback
// =============================================================================

module ref_watchdog #(
    parameter int QUIET_CYCLES = 8,
    parameter int BACK_CYCLES  = 4
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic armed,

    output logic ref_lost
);

    // Reference count, Gray coded on the falling edge. In lock the feedback
    // edge sits at the rising reference edge, so the count changes half a
    // period away from the sample. With three bits a change is seen within
    // eight samples at feedback-to-reference period ratios from 0.15 to 7.5,
    // where a single toggle stands still at a ratio of 2.
    logic [2:0] ref_count;
    logic [2:0] ref_gray;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 3'd1;
            ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
        end
    end

    // Count synchronised on fb
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] gray_last;
    logic [1:0] armed_sync;
    logic [3:0] quiet;
    logic [2:0] back;
    logic       seen;

    assign seen = gray_sync != gray_last;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            gray_last  <= '0;
            armed_sync <= '0;
            quiet      <= '0;
            back       <= '0;
            ref_lost   <= 1'b0;
        end else begin
            gray_meta  <= ref_gray;
            gray_sync  <= gray_meta;
            gray_last  <= gray_sync;
            armed_sync <= {armed_sync[0], armed};

            if (seen)
                quiet <= '0;
            else if (quiet != 4'hf)
                quiet <= quiet + 4'd1;

            // Set after a run of feedback cycles with no reference edge, and
            // cleared once the reference is seen again for a few cycles
            if (!ref_lost) begin
                back <= '0;
                if (armed_sync[1] && quiet >= 4'(QUIET_CYCLES - 1) && !seen)
                    ref_lost <= 1'b1;
            end else if (seen) begin
                back <= back + 3'd1;
                if (back == 3'(BACK_CYCLES - 1))
                    ref_lost <= 1'b0;
            end
        end
    end

endmodule
