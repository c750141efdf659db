// =============================================================================
// pll_seq.sv    Start-up, trims and calibration sequencer
// =============================================================================

module pll_seq #(
    parameter int STARTUP_CYCLES = 64,
    parameter int PRESET_CYCLES  = 16,
    parameter int BAND_WAIT      = 3
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       auto_cal,
    input  logic       ndiv_written,
    input  logic       lock_lost,
    input  logic       ref_lost,

    // Comparison step
    output logic       step_start,
    output logic [1:0] step_kind,
    output logic [4:0] step_wait,
    input  logic       step_done,
    input  logic       step_result,

    // Band search
    output logic       search_go,
    output logic       search_clear,
    input  logic       search_closed,
    input  logic       search_failed,

    output logic [1:0] owner,
    output logic       hold_div,
    output logic       running,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       fail_event,

    output logic [3:0] rc,
    output logic [5:0] trim,
    output logic       ofs_en,
    output logic [1:0] mode,
    output logic       cal_en,
    output logic       park,
    output logic       pfd_rst
);

    localparam logic [1:0] KIND_DETECT = 2'd0;
    localparam logic [1:0] KIND_RAMP   = 2'd2;

    localparam logic [1:0] OWNER_SEQ     = 2'd0;
    localparam logic [1:0] OWNER_SEARCH  = 2'd1;
    localparam logic [1:0] OWNER_MONITOR = 2'd2;

    localparam logic [1:0] MODE_CAL     = 2'd0;
    localparam logic [1:0] MODE_MONITOR = 2'd1;
    localparam logic [1:0] MODE_RAMP    = 2'd2;

    // States
    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] STARTUP = 3'd1;
    localparam logic [2:0] OFFSET  = 3'd2;
    localparam logic [2:0] RCTRIM  = 3'd3;
    localparam logic [2:0] PRESET  = 3'd4;
    localparam logic [2:0] SEARCH  = 3'd5;
    localparam logic [2:0] RUN     = 3'd6;
    localparam logic [2:0] FAIL    = 3'd7;

    logic [2:0] state;
    logic [2:0] state_next;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic [5:0] trim_code;
    logic [3:0] rc_code;
    logic       trims_done;
    logic       ref_lost_seen;
    logic       loop_closed;

    // A fast offset reading, or a ramp above vmid, means the trial code is high
    logic [5:0] trim_kept;
    logic [5:0] trim_trial;
    logic [3:0] rc_kept;
    logic [3:0] rc_trial;

    always_comb begin
        trim_kept  = step_result ? trim_code : trim;
        rc_kept    = step_result ? rc_code : rc;
        trim_trial = bit_index != 0 ? 6'd1 << (bit_index - 3'd1) : 6'd0;
        rc_trial   = bit_index != 0 ? 4'd1 << (bit_index - 3'd1) : 4'd0;
    end

    // Next state
    always_comb begin
        state_next = state;
        if (!enable) begin
            state_next = IDLE;
        end else begin
            case (state)
                IDLE:    state_next = trims_done ? PRESET : STARTUP;
                STARTUP: if (count == 0) state_next = OFFSET;
                OFFSET:  if (step_done && bit_index == 0) state_next = RCTRIM;
                RCTRIM:  if (step_done && bit_index == 0) state_next = SEARCH;
                PRESET:  if (ndiv_written) state_next = PRESET;
                         else if (count == 0) state_next = SEARCH;
                SEARCH:  if (ndiv_written) state_next = PRESET;
                         else if (search_closed) state_next = RUN;
                         else if (search_failed) state_next = FAIL;
                RUN:     if (ndiv_written || ref_lost_seen || (lock_lost && auto_cal))
                             state_next = PRESET;
                FAIL:    if (ndiv_written) state_next = PRESET;
                default: state_next = IDLE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            bit_index     <= '0;
            trim_code     <= '0;
            rc_code       <= '0;
            trim          <= 6'd32;
            rc            <= 4'd8;
            trims_done    <= 1'b0;
            ref_lost_seen <= 1'b0;
            step_start    <= 1'b0;
            step_kind     <= KIND_DETECT;
            step_wait     <= 5'(BAND_WAIT);
            search_go     <= 1'b0;
            owner         <= OWNER_SEQ;
            ofs_en        <= 1'b0;
            mode          <= MODE_CAL;
            loop_closed   <= 1'b0;
            fail_event    <= 1'b0;
        end else begin
            state         <= state_next;
            step_start    <= 1'b0;
            search_go     <= 1'b0;
            fail_event    <= 1'b0;
            ref_lost_seen <= ref_lost;
            if (count != 0)
                count <= count - 8'd1;

            // Successive approximation steps of the trims
            if (state == OFFSET && step_done) begin
                trim_code <= trim_kept;
                trim      <= trim_kept | trim_trial;
                if (bit_index != 0) begin
                    bit_index  <= bit_index - 3'd1;
                    step_start <= 1'b1;
                end
            end

            if (state == RCTRIM && step_done) begin
                rc_code <= rc_kept;
                rc      <= rc_kept | rc_trial;
                if (bit_index != 0) begin
                    bit_index  <= bit_index - 3'd1;
                    step_start <= 1'b1;
                end
            end

            // Entry actions
            if (state_next != state) begin
                case (state_next)
                    IDLE: begin
                        owner <= OWNER_SEQ;
                        mode  <= MODE_CAL;
                        ofs_en <= 1'b0;
                    end
                    STARTUP: count <= 8'(STARTUP_CYCLES - 1);
                    OFFSET: begin
                        ofs_en     <= 1'b1;
                        mode       <= MODE_CAL;
                        trim_code  <= '0;
                        trim       <= 6'b100000;
                        bit_index  <= 3'd5;
                        step_kind  <= KIND_DETECT;
                        step_wait  <= 5'(BAND_WAIT);
                        step_start <= 1'b1;
                    end
                    RCTRIM: begin
                        ofs_en     <= 1'b0;
                        mode       <= MODE_RAMP;
                        rc_code    <= '0;
                        rc         <= 4'b1000;
                        bit_index  <= 3'd3;
                        step_kind  <= KIND_RAMP;
                        step_wait  <= 5'(BAND_WAIT);
                        step_start <= 1'b1;
                    end
                    PRESET: begin
                        owner <= OWNER_SEQ;
                        mode  <= MODE_CAL;
                        count <= 8'(PRESET_CYCLES - 1);
                    end
                    SEARCH: begin
                        if (state == RCTRIM)
                            trims_done <= 1'b1;
                        owner     <= OWNER_SEARCH;
                        mode      <= MODE_CAL;
                        search_go <= 1'b1;
                    end
                    RUN: begin
                        owner <= OWNER_MONITOR;
                        mode  <= MODE_MONITOR;
                    end
                    FAIL: begin
                        owner      <= OWNER_SEQ;
                        fail_event <= 1'b1;
                    end
                    default: ;
                endcase
            end
            if (state == PRESET && ndiv_written)
                count <= 8'(PRESET_CYCLES - 1);

            loop_closed <= state_next == RUN;
        end
    end

    assign search_clear = state != SEARCH && state != RUN && state != FAIL;
    assign hold_div     = state == IDLE || state == STARTUP || state == PRESET || state == FAIL;
    assign running      = loop_closed;
    assign cal_done     = state == RUN;
    assign cal_fail     = state == FAIL;

    // The PFD and the pump are released on the falling edge, midway between
    // the divider restart edge and the first aligned pair.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_en  <= 1'b1;
            park    <= 1'b1;
            pfd_rst <= 1'b1;
        end else begin
            cal_en  <= !loop_closed;
            park    <= !loop_closed;
            pfd_rst <= !loop_closed;
        end
    end

endmodule
