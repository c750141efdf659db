// =============================================================================
// ref_watchdog.sv    Missing-reference detector clocked by feedback
// =============================================================================

module ref_watchdog #(
    parameter int QUIET_CYCLES = 8,
    parameter int BACK_CYCLES  = 4
) (
    input  logic fb,
    input  logic fb_rst_n,
    input  logic ref_toggle,
    input  logic armed,

    output logic ref_lost
);

    logic [2:0] toggle_sync;
    logic [1:0] armed_sync;
    logic [3:0] quiet;
    logic [2:0] back;
    logic       seen;

    assign seen = toggle_sync[2] != toggle_sync[1];

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_sync <= '0;
            armed_sync  <= '0;
            quiet       <= '0;
            back        <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            armed_sync  <= {armed_sync[0], armed};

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
