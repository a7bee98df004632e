// Edge detector and activity flag for a synchronised toggling signal. The flag is running from
// the cycle in which an edge is seen until WINDOW clock cycles pass without one, so a divided
// clock that toggles every few cycles, with edges moved by a cycle through the synchroniser, reads
// as steadily running. The flag takes the edge itself, so a restarted clock is reported in the
// same cycle as its first synchronised edge.
`timescale 1ns / 1ps

module toggle_monitor #(
    parameter int WINDOW = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic edge_seen,
    output logic running
);

    localparam int WIDTH = $clog2(WINDOW + 1);

    logic             last;
    logic [WIDTH-1:0] quiet;

    assign edge_seen = in ^ last;
    assign running   = edge_seen || quiet < WIDTH'(WINDOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last  <= 1'b0;
            quiet <= WIDTH'(WINDOW);
        end else begin
            last <= in;
            if (edge_seen)                quiet <= '0;
            else if (quiet < WIDTH'(WINDOW)) quiet <= quiet + 1'b1;
        end
    end

endmodule
