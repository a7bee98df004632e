// PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), eight bits a clock, bit 0 first
`timescale 1ns / 1ps

module prbs_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       run,
    input  logic       prbs15,
    output logic [7:0] byte_out
);

    // History of the last 15 bits, newest in bit 0
    logic [14:0] history;
    logic        long_mode;

    function automatic logic [22:0] advance(input logic [14:0] start, input logic long);
        logic [14:0] bits;
        logic [7:0]  out;
        logic        next;
        bits = start;
        for (int i = 0; i < 8; i++) begin
            next   = long ? bits[13] ^ bits[14] : bits[5] ^ bits[6];
            out[i] = next;
            bits   = {bits[13:0], next};
        end
        return {bits, out};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history   <= '1;
            long_mode <= 1'b0;
            byte_out  <= '0;
        end else if (load) begin
            long_mode <= prbs15;
            {history, byte_out} <= advance('1, prbs15);
        end else if (run) begin
            {history, byte_out} <= advance(history, long_mode);
        end
    end

endmodule
