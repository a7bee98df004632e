// Reset synchroniser: asynchronous assert, release two clock edges after rstb rises
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rstb,
    output logic rst_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) stages <= 2'b00;
        else       stages <= {stages[0], 1'b1};
    end

    assign rst_n = stages[1];

endmodule
