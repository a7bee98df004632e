// One calibration frame on cal_model at a replica code given by +code=N, then a decision with
// cal_en low. Prints the decisions and the model's violation count.
`timescale 1ns / 1ps

module cal_model_tb;

    logic       cal_en = 1'b0, cal_win1 = 1'b0, cal_win2 = 1'b0, cal_clk = 1'b0, cal_rst = 1'b1;
    logic [4:0] rep_pub = 5'b11111, rep_pd = 5'd0;
    logic       rep_halfb = 1'b1, rep_half = 1'b0;
    logic       cmp_pu, cmp_pd, cmp_valid_pu, cmp_valid_pd;
    int         code;

    cal_model dut (.*);

    task automatic frame();
        cal_rst = 1'b0;
        cal_win1 = 1'b1;
        #76.8 cal_win1 = 1'b0;
        #25.6 cal_win2 = 1'b1;
        #76.8 cal_win2 = 1'b0;
        #3.2 cal_clk = 1'b1;
        #0.5 $display("cal_model_tb early %b %b", cmp_valid_pu, cmp_valid_pd);
        #5.9 cal_clk = 1'b0;
        $display("cal_model_tb decision %b %b %b %b", cmp_pu, cmp_pd, cmp_valid_pu,
                 cmp_valid_pd);
        cal_rst = 1'b1;
        #16.0;
        $display("cal_model_tb held %b %b", cmp_valid_pu, cmp_valid_pd);
    endtask

    initial begin
        if (!$value$plusargs("code=%d", code)) code = 16;
        #10 cal_en = 1'b1;
        rep_pub = ~5'(code);
        rep_pd = 5'(code);
        #100 frame();
        if ($test$plusargs("unknown")) rep_pd = 5'bx0000;
        if ($test$plusargs("disable")) cal_en = 1'b0;
        frame();
        $display("cal_model_tb violations %0d", dut.violations);
        $finish;
    end

endmodule
