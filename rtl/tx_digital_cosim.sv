// tx_digital for ngspice's d_cosim on Icarus, with one input vector and one output vector.
// d_cosim maps the first node of an instance vector to the most significant bit, so the
// vectors are packed with the first signal on top, in the order of the instance line.
`timescale 1ns / 1ps

module tx_digital_cosim (
    input  logic [7:0]  in,
    output logic [31:0] out
);

    logic [15:0] status;
    logic [4:0]  rep_pub, rep_pd, pub, pd;
    logic        cal_en, cal_win1, cal_win2, cal_clk, cal_rst, rep_halfb, rep_half;
    logic        park;

    // The register bus is idle with STATUS addressed, so reg_rdata carries the flags.
    tx_digital lane_logic (
        .ck312(in[7]), .rstb(in[6]),
        .word(16'd0), .wclk(), .wclk_ret(in[0]), .d8(), .lb8(8'd0),
        .reg_we(1'b0), .reg_addr(3'd2), .reg_wdata(16'd0), .reg_rdata(status),
        .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2), .cal_clk(cal_clk),
        .cal_rst(cal_rst),
        .cmp_pu(in[5]), .cmp_pd(in[4]), .cmp_valid_pu(in[3]), .cmp_valid_pd(in[2]),
        .rep_pub(rep_pub), .rep_pd(rep_pd), .rep_halfb(rep_halfb), .rep_half(rep_half),
        .pub(pub), .pd(pd), .post_sel(), .pre_sel(), .park(park), .ck_en(), .ckmon(in[1])
    );

    // Codes go bit 0 first. ck_en is left out because an Icarus port carries at most 32 bits,
    // and with CTRL at zero it never falls.
    assign out = {cal_en, cal_win1, cal_win2, cal_clk, cal_rst,
                  rep_pub[0], rep_pub[1], rep_pub[2], rep_pub[3], rep_pub[4],
                  rep_pd[0], rep_pd[1], rep_pd[2], rep_pd[3], rep_pd[4],
                  rep_halfb, rep_half,
                  pub[0], pub[1], pub[2], pub[3], pub[4],
                  pd[0], pd[1], pd[2], pd[3], pd[4],
                  status[4], status[5], status[6], status[7], park};

endmodule
