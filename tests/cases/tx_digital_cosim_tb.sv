// Bit order of tx_digital_cosim's vectors, from reset to mission with ideal replicas
`timescale 1ns / 1ps

module tx_digital_cosim_tb;

    logic [7:0]  in = 8'd0;
    logic [31:0] out;

    tx_digital_cosim dut (.in(in), .out(out));

    // input vector, first signal on top
    logic ck312 = 1'b0, rstb, cmp_pu = 1'b0, cmp_pd = 1'b0, valid_pu = 1'b0, valid_pd = 1'b0;
    logic wclk_ret = 1'b0;
    always_comb in = {ck312, rstb, cmp_pu, cmp_pd, valid_pu, valid_pd, 1'b0, wclk_ret};

    always #1.6 ck312 = ~ck312;
    always @(posedge ck312) wclk_ret <= #0.5 ~wclk_ret;

    // output vector
    logic       cal_en, cal_clk, rep_halfb, rep_half, cal_done, fail_pu, fail_pd, timeout, park;
    logic [4:0] rep_pub, rep_pd, pub, pd;
    assign cal_en    = out[31];
    assign cal_clk   = out[28];
    assign rep_pub   = {out[22], out[23], out[24], out[25], out[26]};
    assign rep_pd    = {out[17], out[18], out[19], out[20], out[21]};
    assign rep_halfb = out[16];
    assign rep_half  = out[15];
    assign pub       = {out[10], out[11], out[12], out[13], out[14]};
    assign pd        = {out[5], out[6], out[7], out[8], out[9]};
    assign cal_done  = out[4];
    assign fail_pu   = out[3];
    assign fail_pd   = out[2];
    assign timeout   = out[1];
    assign park      = out[0];

    // ideal replicas at 20.3 and 7.7 codes
    always @(posedge cal_clk) begin
        valid_pu <= 1'b0;
        valid_pd <= 1'b0;
        #2.0;
        cmp_pu   <= real'(~rep_pub) + (rep_halfb ? 0.0 : 0.5) > 20.3;
        cmp_pd   <= real'(rep_pd) + (rep_half ? 0.5 : 0.0) > 7.7;
        valid_pu <= 1'b1;
        valid_pd <= 1'b1;
    end

    int errors = 0;
    int cal_en_rise = -1, park_fall = -1, cycle = 0;
    always @(negedge ck312) begin
        cycle++;
        if (cal_en && cal_en_rise < 0) cal_en_rise = cycle;
        if (!park && park_fall < 0) park_fall = cycle;
    end

    initial begin
        #0.1;
        rstb = 1'b0;
        #10;
        rstb = 1'b1;
        #4000;
        $display("COSIM cal_en %0d park %0d pu %0d pd %0d done %b fail %b%b timeout %b park %b",
                 cal_en_rise, park_fall, 31 - pub, pd, cal_done, fail_pu, fail_pd, timeout, park);
        if (31 - pub != 20 || pd != 7) errors++;
        if ({cal_done, fail_pu, fail_pd, timeout, park} !== 5'b10000) errors++;
        $display("RESULT errors=%0d", errors);
        $finish;
    end

endmodule
