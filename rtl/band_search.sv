// =============================================================================
// band_search.sv    Band search, end-band check, fine preset, closing
// =============================================================================

module band_search #(
    parameter int BAND_WAIT = 3,
    parameter int DAC_WAIT  = 8
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       go,
    input  logic       clear,
    input  logic       force_band,
    input  logic [3:0] forced_band,

    // Comparison step
    output logic       step_start,
    output logic [1:0] step_kind,
    output logic [4:0] step_wait,
    output logic       step_short,
    output logic [1:0] step_thr,
    output logic       step_thr_neg,
    input  logic       step_done,
    input  logic       fast,

    output logic [3:0] band,
    output logic [5:0] fine,
    output logic       dir,
    output logic       closed,
    output logic       failed,
    output logic       busy
);

    localparam logic [1:0] KIND_DETECT = 2'd0;
    localparam logic [1:0] KIND_CLOSE  = 2'd3;

    // States
    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] SEARCH    = 3'd1;
    localparam logic [2:0] END_PLAIN = 3'd2;
    localparam logic [2:0] END_THR   = 3'd3;
    localparam logic [2:0] FINE      = 3'd4;
    localparam logic [2:0] CLOSE     = 3'd5;

    logic [2:0] state;
    logic [3:0] code;
    logic [5:0] fine_code;
    logic [2:0] bit_index;
    logic       forced;

    assign busy = state != IDLE;

    // Fine steps are within one band step of the target
    assign step_short = state == FINE;

    // The loop is released on the restart edge itself
    assign closed = state == CLOSE && step_done;

    // The preset DAC settles from a step of 2**bit codes; each halving of the
    // step takes about one reference period off the wait (ln 2 of a 4.6 ns
    // time constant), down to the band wait.
    function automatic logic [4:0] fine_wait(input logic [2:0] bit_number);
        int cycles;
        cycles = DAC_WAIT - (5 - int'(bit_number));
        return (cycles < BAND_WAIT) ? 5'(BAND_WAIT) : 5'(cycles);
    endfunction

    // Successive approximation decisions
    logic [3:0] band_kept;
    logic [5:0] fine_kept;
    logic       fine_keep;

    always_comb begin
        band_kept = fast ? band : code;
        fine_keep = dir ? !fast : fast;
        fine_kept = fine_keep ? fine : fine_code;
    end

    always_ff @(posedge clk or negedge rst_n) begin : steps
        logic fine_enter;
        logic fine_up;

        fine_enter = 1'b0;
        fine_up    = 1'b0;

        if (!rst_n) begin
            state        <= IDLE;
            code         <= '0;
            fine_code    <= '0;
            bit_index    <= '0;
            forced       <= 1'b0;
            band         <= 4'd8;
            fine         <= '0;
            dir          <= 1'b0;
            failed       <= 1'b0;
            step_start   <= 1'b0;
            step_kind    <= KIND_DETECT;
            step_wait    <= 5'(BAND_WAIT);
            step_thr     <= '0;
            step_thr_neg <= 1'b0;
        end else begin
            step_start <= 1'b0;

            if (clear) begin
                state  <= IDLE;
                fine   <= '0;
                dir    <= 1'b0;
                failed <= 1'b0;
            end else begin
                case (state)
                    IDLE: if (go) begin
                        failed       <= 1'b0;
                        fine         <= '0;
                        dir          <= 1'b0;
                        step_kind    <= KIND_DETECT;
                        step_wait    <= 5'(BAND_WAIT);
                        step_thr     <= '0;
                        step_thr_neg <= 1'b0;
                        step_start   <= 1'b1;
                        forced       <= force_band;
                        if (force_band) begin
                            band  <= forced_band;
                            state <= END_PLAIN;
                        end else begin
                            code      <= '0;
                            band      <= 4'b1000;
                            bit_index <= 3'd3;
                            state     <= SEARCH;
                        end
                    end

                    // MSB first at vmid; a fast reading keeps the bit
                    SEARCH: if (step_done) begin
                        code       <= band_kept;
                        step_start <= 1'b1;
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 3'd1;
                            band      <= band_kept | (4'b0001 << (bit_index - 3'd1));
                        end else begin
                            band <= band_kept;
                            if (band_kept == 4'd0 || band_kept == 4'd15)
                                state <= END_PLAIN;
                            else
                                fine_enter = 1'b1;
                        end
                    end

                    // Plain comparison at an end band gives the preset direction
                    END_PLAIN: if (step_done) begin
                        dir <= !fast;
                        if (forced) begin
                            fine_enter = 1'b1;
                            fine_up    = !fast;
                        end else begin
                            step_thr     <= 2'b10;
                            step_thr_neg <= band == 4'd0;
                            step_start   <= 1'b1;
                            state        <= END_THR;
                        end
                    end

                    // Outward threshold of one band step
                    END_THR: if (step_done) begin
                        step_thr     <= '0;
                        step_thr_neg <= 1'b0;
                        if ((band == 4'd0 && !fast) || (band == 4'd15 && fast)) begin
                            failed <= 1'b1;
                            state  <= IDLE;
                        end else begin
                            fine_enter = 1'b1;
                            fine_up    = dir;
                        end
                    end

                    // Fine preset, down from vmid or up when dir is set
                    FINE: if (step_done) begin
                        fine_code  <= fine_kept;
                        step_start <= 1'b1;
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 3'd1;
                            fine      <= fine_kept | (6'b000001 << (bit_index - 3'd1));
                            step_wait <= fine_wait(bit_index - 3'd1);
                        end else begin
                            fine      <= fine_kept;
                            step_kind <= KIND_CLOSE;
                            step_wait <= 5'(BAND_WAIT);
                            state     <= CLOSE;
                        end
                    end

                    // Divider restart with the PFD held, then the loop runs
                    CLOSE: if (step_done) begin
                        step_kind <= KIND_DETECT;
                        state     <= IDLE;
                    end

                    default: state <= IDLE;
                endcase

                if (fine_enter) begin
                    dir        <= fine_up;
                    fine_code  <= '0;
                    fine       <= 6'b100000;
                    bit_index  <= 3'd5;
                    step_kind  <= KIND_DETECT;
                    step_wait  <= fine_wait(3'd5);
                    step_thr   <= '0;
                    step_start <= 1'b1;
                    state      <= FINE;
                end
            end
        end
    end

endmodule
