// toggle_monitor: the flag rises in the cycle of the first synchronised edge and falls WINDOW
// quiet cycles after the last one. in changes just after a clock edge, as the synchroniser's
// output does.
`timescale 1ns / 1ps

module toggle_monitor_tb;

    localparam int WINDOW = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic in = 1'b0;
    logic edge_seen, running;
    int   checks = 0;
    int   errors = 0;
    int   quiet_cycles;

    toggle_monitor #(.WINDOW(WINDOW)) dut (
        .clk(clk), .rst_n(rst_n), .in(in), .edge_seen(edge_seen), .running(running)
    );

    always #1.6 clk = !clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #0.1 check(running === 1'b0, "running after reset with no edge");

        // an edge is seen, and reported, in its own cycle
        @(posedge clk);
        #0.1 in = 1'b1;
        #0.1 check(edge_seen === 1'b1 && running === 1'b1, "running in the cycle of the edge");

        // quiet: the flag falls on the WINDOW + 1st clock edge after the input's edge, the same
        // edge as when the flag rose a cycle later
        quiet_cycles = 0;
        while (running === 1'b1 && quiet_cycles < 4 * WINDOW) begin
            @(posedge clk);
            #0.2 quiet_cycles++;
        end
        check(quiet_cycles == WINDOW + 1,
              $sformatf("stopped %0d cycles after the edge", quiet_cycles));

        // a toggle every second cycle reads as running throughout
        repeat (12) begin
            @(posedge clk);
            #0.1 in = !in;
            #0.1 check(running === 1'b1, "running on the edge");
            @(posedge clk);
            #0.2 check(running === 1'b1, "running between edges");
        end

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
