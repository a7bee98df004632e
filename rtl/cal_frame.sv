// Calibration frame of 64 ck312 counts, two periods of calclk (ck312 / 32, 24 counts high).
// The phases are flops loaded from the next count, so each one is high exactly during its
// counts and never glitches. Outside a run the integrators are held in reset.
`timescale 1ns / 1ps

module cal_frame (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run_next,
    output logic [5:0] count,
    output logic       last,
    output logic       win1,
    output logic       win2,
    output logic       cmp_clk,
    output logic       cmp_rst
);

    logic       running;
    logic [5:0] count_next;

    assign count_next = running ? count + 6'd1 : 6'd0;
    assign last       = running && count == 6'd63;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            count   <= '0;
            win1    <= 1'b0;
            win2    <= 1'b0;
            cmp_clk <= 1'b0;
            cmp_rst <= 1'b1;
        end else if (!run_next) begin
            running <= 1'b0;
            count   <= '0;
            win1    <= 1'b0;
            win2    <= 1'b0;
            cmp_clk <= 1'b0;
            cmp_rst <= 1'b1;
        end else begin
            running <= 1'b1;
            count   <= count_next;
            win1    <= count_next <= 6'd23;
            win2    <= count_next >= 6'd32 && count_next <= 6'd55;
            cmp_clk <= count_next == 6'd57 || count_next == 6'd58;
            cmp_rst <= count_next >= 6'd59;
        end
    end

endmodule
