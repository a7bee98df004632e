// Lane model: tx_digital as written, with the calibration, driver and channel models and the
// two signals that come back from outside the logic. wclk_ret is wclk through the core's launch
// flop, and ckmon is the gated-clock monitor, a divided 625 MHz phase that toggles every 6.4 ns
// while ck_en is high and is held low while it is low.
`timescale 1ns / 1ps

module model_top #(
    parameter real WCLK_RETURN_NS = 1.0,
    parameter real CKMON_HALF_NS  = 6.4,
    parameter real CKMON_FIRST_NS = 3.9      // ck_en to the first ckmon edge, wake bench at ss
) (
    input  logic        ck312,
    input  logic        rstb,
    input  logic [15:0] word,
    output logic        wclk,

    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [7:0]  d8,
    output logic [7:0]  lb8,
    output logic [4:0]  pub,
    output logic [4:0]  pd,
    output logic [7:0]  post_sel,
    output logic        park,
    output logic        ck_en
);

    logic       wclk_ret;
    logic       ckmon = 1'b0;
    logic       cal_en, cal_win1, cal_win2, cal_clk, cal_rst;
    logic       cmp_pu, cmp_pd, cmp_valid_pu, cmp_valid_pd;
    logic [4:0] rep_pub, rep_pd;
    logic       rep_halfb, rep_half;

    tx_digital lane_logic (
        .ck312(ck312), .rstb(rstb),
        .word(word), .wclk(wclk), .wclk_ret(wclk_ret), .d8(d8), .lb8(lb8),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2), .cal_clk(cal_clk),
        .cal_rst(cal_rst),
        .cmp_pu(cmp_pu), .cmp_pd(cmp_pd), .cmp_valid_pu(cmp_valid_pu),
        .cmp_valid_pd(cmp_valid_pd),
        .rep_pub(rep_pub), .rep_pd(rep_pd), .rep_halfb(rep_halfb), .rep_half(rep_half),
        .pub(pub), .pd(pd), .post_sel(post_sel), .pre_sel(), .park(park), .ck_en(ck_en), .ckmon(ckmon)
    );

    cal_model cal (
        .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2), .cal_clk(cal_clk),
        .cal_rst(cal_rst), .rep_pub(rep_pub), .rep_pd(rep_pd), .rep_halfb(rep_halfb),
        .rep_half(rep_half),
        .cmp_pu(cmp_pu), .cmp_pd(cmp_pd), .cmp_valid_pu(cmp_valid_pu),
        .cmp_valid_pd(cmp_valid_pd)
    );

    link_model link (
        .ck312(ck312), .d8(d8), .pub(pub), .pd(pd), .post_sel(post_sel), .park(park),
        .lb8(lb8)
    );

    // word clock back from the core
    assign #(WCLK_RETURN_NS) wclk_ret = wclk;

    // gated-clock monitor
    always @(ck_en) if (ck_en !== 1'b1) ckmon = 1'b0;

    always begin
        if (ck_en === 1'b1) begin
            #(CKMON_FIRST_NS);
            if (ck_en === 1'b1) ckmon = ~ckmon;
            while (ck_en === 1'b1) begin
                #(CKMON_HALF_NS);
                if (ck_en === 1'b1) ckmon = ~ckmon;
            end
        end else begin
            @(ck_en);
        end
    end

endmodule
