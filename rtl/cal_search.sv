// Binary search of one replica code, one decision a frame. Five decisions set the code MSB first
// with the half leg off, and a bit stays set while the comparator reads the replica below its
// target. A sixth frame checks the ends of the bank: fail is set when the replica still reads
// above at code 0, or still below at code 31 with the half leg on. For any other code the
// frame's trial repeats a compare that the search has made (below at c for c < 16, above at
// c + 1 up to 30), and its decision is not used: two reads of one code differ only by the
// comparator's hysteresis and noise. The frame runs for every code, so the time is fixed.
`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       decide,
    input  logic       above,
    output logic [4:0] trial,
    output logic       half,
    output logic [4:0] code,
    output logic       verifying,
    output logic       done,
    output logic       fail
);

    logic [2:0] step;
    logic [4:0] bit_mask;
    logic [4:0] kept;

    assign verifying = step == 3'd5;
    assign bit_mask  = 5'b10000 >> step;
    assign kept      = above ? trial & ~bit_mask : trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step  <= '0;
            trial <= 5'd16;
            half  <= 1'b0;
            code  <= 5'd16;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else if (clear) begin
            step  <= '0;
            trial <= 5'd16;
            half  <= 1'b0;
            code  <= 5'd16;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else if (decide && !done) begin
            if (step < 3'd4) begin
                trial <= kept | (bit_mask >> 1);
                step  <= step + 3'd1;
            end else if (step == 3'd4) begin
                code <= kept;
                step <= 3'd5;

                // end check at 0 and 31; elsewhere a repeat whose decision is not used
                if (kept < 5'd16) begin
                    trial <= kept;
                end else if (kept < 5'd31) begin
                    trial <= kept + 5'd1;
                end else begin
                    trial <= kept;
                    half  <= 1'b1;
                end
            end else begin
                fail <= code == 5'd0 ? above : code == 5'd31 && !above;
                done <= 1'b1;
                half <= 1'b0;
            end
        end
    end

endmodule
