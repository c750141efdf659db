// =============================================================================
// loop_close_drive.sv    Reference and aligned feedback for loop_close
// =============================================================================

`timescale 1ps/1ps

module loop_close_drive;

    logic        ref_clk = 1'b0;
    logic        fb      = 1'b0;
    logic [31:0] out;
    time         div_fall, pfd_fall, lock_rise;

    loop_close #(.BAND(5), .FINE(17), .NDIV(20)) lc (
        .in  ({2'b00, fb, ref_clk}),
        .out (out)
    );

    always #1600 ref_clk = !ref_clk;

    // Feedback 10 ps behind the reference once the divider runs
    always @(posedge ref_clk) if (!out[18]) fb <= #10 1'b1;
    always @(negedge ref_clk) fb <= 1'b0;

    initial begin
        div_fall  = 0;
        pfd_fall  = 0;
        lock_rise = 0;
        @(negedge out[18]) div_fall = $time;
        @(negedge out[17]) pfd_fall = $time;
        @(posedge out[30]) lock_rise = $time;
    end

    initial begin
        #2_000_000;
        $display("band %0d rc %0d fine %0d dir %0d p %0d s %0d cal_en %0d park %0d alarm %0d",
                 out[3:0], out[7:4], out[13:8], out[14], out[26:24], out[29:27], out[15], out[16],
                 out[31]);
        $display("div_fall %0t pfd_fall %0t lock_rise %0t", div_fall, pfd_fall, lock_rise);
        $finish;
    end

endmodule
