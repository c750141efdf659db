// =============================================================================
// lock_detect.sv    Running feedback-minus-reference edge count
// =============================================================================

module lock_detect #(
    parameter int WINDOW_CYCLES   = 64,
    parameter int LOCK_WINDOWS    = 4,
    parameter int ACQUIRE_WINDOWS = 8,
    parameter int COUNT_BITS      = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic running,

    output logic locked,
    output logic lost,
    output logic [COUNT_BITS-1:0] fb_seen
);

    localparam int WINDOW_BITS    = $clog2(WINDOW_CYCLES);
    localparam int ACQUIRE_CYCLES = WINDOW_CYCLES * ACQUIRE_WINDOWS;
    localparam int ACQUIRE_BITS   = $clog2(ACQUIRE_CYCLES);

    // Feedback count, Gray coded on fb and never cleared by a window
    logic [COUNT_BITS-1:0] fb_count;
    logic [COUNT_BITS-1:0] fb_gray;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 1'b1;
            fb_gray  <= (fb_count + 1'b1) ^ ((fb_count + 1'b1) >> 1);
        end
    end

    // In lock the feedback edge sits within picoseconds of the rising
    // reference edge, so the count is taken on the falling edge, half a
    // period away from it.
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary

    always_comb begin
        for (int i = 0; i < COUNT_BITS; i++)
            fb_seen[i] = ^(gray_sync >> i);
    end

    // Difference against the reference count
    logic [COUNT_BITS-1:0]   ref_count;
    logic [COUNT_BITS-1:0]   anchor;
    logic [COUNT_BITS-1:0]   difference;
    logic [COUNT_BITS-1:0]   moved;
    logic [WINDOW_BITS-1:0]  window_count;
    logic [2:0]              windows;
    logic [ACQUIRE_BITS-1:0] acquire_count;
    logic                    acquiring;
    logic                    moved_one;
    logic                    moved_two;

    always_comb begin
        difference = fb_seen - ref_count;
        moved      = difference - anchor;
        moved_one  = moved != '0;
        moved_two  = moved_one && moved != 1 && moved != {COUNT_BITS{1'b1}};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count     <= '0;
            anchor        <= '0;
            window_count  <= '0;
            windows       <= '0;
            acquire_count <= '0;
            acquiring     <= 1'b0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            lost      <= 1'b0;

            if (!running) begin
                anchor       <= difference;
                window_count <= '0;
                windows      <= '0;
                locked       <= 1'b0;
            end else if (locked) begin
                // Cleared when the difference moves by two either way
                if (moved_two) begin
                    locked       <= 1'b0;
                    lost         <= 1'b1;
                    anchor       <= difference;
                    window_count <= '0;
                    windows      <= '0;
                end
            end else begin
                window_count <= window_count + 1'b1;
                if (moved_one) begin
                    anchor       <= difference;
                    window_count <= '0;
                    windows      <= '0;
                end else if (window_count == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
                    windows <= windows + 3'd1;
                    if (windows == 3'(LOCK_WINDOWS - 1))
                        locked <= 1'b1;
                end
            end

            // Acquisition timeout, reported as a loss. It runs once from
            // each release, so a loop left unlocked after a loss of lock
            // raises no second alarm.
            if (!running) begin
                acquire_count <= '0;
                acquiring     <= 1'b1;
            end else if (locked) begin
                acquiring <= 1'b0;
            end else if (acquiring) begin
                if (acquire_count != ACQUIRE_BITS'(ACQUIRE_CYCLES - 1)) begin
                    acquire_count <= acquire_count + 1'b1;
                end else begin
                    acquiring <= 1'b0;
                    lost      <= 1'b1;
                end
            end
        end
    end

endmodule
