// The wake bench's wrapper delays the logic's ck312 by CLOCK_DELAY, both edges
`timescale 1ns / 1ps

module wake_cosim_clock_tb;

    logic [1:0]  in = 2'b00;
    logic [18:0] out;
    realtime     rose = -1.0, fell = -1.0;

    wake_cosim #(.CLOCK_DELAY(0.365)) dut (.in(in), .out(out));

    always @(posedge dut.ck312) rose = $realtime;
    always @(negedge dut.ck312) fell = $realtime;

    initial begin
        #10.0 in[1] = 1'b1;
        #1.6  in[1] = 1'b0;
        #1.0  $display("RESULT rose=%0.3f fell=%0.3f", rose, fell);
        $finish;
    end

endmodule
