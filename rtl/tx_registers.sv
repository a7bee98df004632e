// Register block on ck312. Reads are combinational from the address. A write with a bit set
// outside the fields of its register, a write to a read-only address, and an FFE write outside
// the valid tap settings are ignored, and the register keeps its value. The driver codes are the
// search results loaded in FFE_LOAD, or the written codes while override is set.
`timescale 1ns / 1ps

module tx_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // sequencer and search
    input  logic        start_taken,
    input  logic        load_codes,
    input  logic [4:0]  search_pu,
    input  logic [4:0]  search_pd,
    input  logic [3:0]  state,
    input  logic        cal_done,
    input  logic        cal_fail_pu,
    input  logic        cal_fail_pd,
    input  logic        timeout,
    input  logic        codes_stale,
    input  logic        prbs_locked,
    input  logic [15:0] prbs_errors,
    output logic        start,
    output logic        idle,
    output logic        prbs,
    output logic        prbs15,
    output logic [7:0]  prbs_len,

    // lane
    output logic [4:0]  pub,
    output logic [4:0]  pd,
    output logic [7:0]  post_sel,
    output logic [4:0]  pre_sel
);

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] FFE      = 3'd1;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] PU_CODE  = 3'd3;
    localparam logic [2:0] PD_CODE  = 3'd4;
    localparam logic [2:0] PRBS_ERR = 3'd5;

    localparam logic [15:0] CTRL_FIELDS = 16'hFF1F;
    localparam logic [15:0] FFE_FIELDS  = 16'h00FF;
    localparam logic [15:0] CODE_FIELDS = 16'h001F;

    // tap limits, which keep the steady level at 8/48 of full swing or more
    localparam logic [4:0] PRE_MAX = 5'd8;
    localparam logic [4:0] TAP_SUM_MAX = 5'd20;

    logic       override;
    logic [3:0] h_post, h_pre;
    logic [4:0] pu_written, pd_written;
    logic [4:0] pu_cal, pd_cal;
    logic [4:0] pu_use, pd_use;

    // Both selects are thermometer codes. The driver takes post_sel from one end of the slice
    // row and pre_sel from the other, so no slice is ever given both.
    function automatic logic [7:0] post_select(input logic [3:0] setting);
        logic [7:0] select;
        for (int i = 0; i < 7; i++) select[i] = i < int'(setting[3:1]);
        select[7] = setting[0];
        return select;
    endfunction

    function automatic logic [4:0] pre_select(input logic [3:0] setting);
        logic [4:0] select;
        for (int i = 0; i < 4; i++) select[i] = i < int'(setting[3:1]);
        select[4] = setting[0];
        return select;
    endfunction

    function automatic logic in_fields(input logic [15:0] data, input logic [15:0] fields);
        return (data & ~fields) == 16'd0;
    endfunction

    function automatic logic ffe_valid(input logic [15:0] data);
        logic [4:0] pre = {1'b0, data[7:4]};
        logic [4:0] post = {1'b0, data[3:0]};
        return in_fields(data, FFE_FIELDS) && pre <= PRE_MAX && pre + post <= TAP_SUM_MAX;
    endfunction

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start      <= 1'b0;
            idle       <= 1'b0;
            prbs       <= 1'b0;
            prbs15     <= 1'b0;
            override   <= 1'b0;
            prbs_len   <= '0;
            h_post     <= 4'd8;
            h_pre      <= 4'd0;
            post_sel   <= post_select(4'd8);
            pre_sel    <= pre_select(4'd0);
            pu_written <= 5'd16;
            pd_written <= 5'd16;
        end else begin
            if (start_taken) start <= 1'b0;
            if (we) begin
                case (addr)
                    CTRL: if (in_fields(wdata, CTRL_FIELDS)) begin
                        start    <= wdata[0];
                        idle     <= wdata[1];
                        prbs     <= wdata[2];
                        prbs15   <= wdata[3];
                        override <= wdata[4];
                        prbs_len <= wdata[15:8];
                    end
                    FFE: if (ffe_valid(wdata)) begin
                        h_post   <= wdata[3:0];
                        h_pre    <= wdata[7:4];
                        post_sel <= post_select(wdata[3:0]);
                        pre_sel  <= pre_select(wdata[7:4]);
                    end
                    PU_CODE: if (in_fields(wdata, CODE_FIELDS)) pu_written <= wdata[4:0];
                    PD_CODE: if (in_fields(wdata, CODE_FIELDS)) pd_written <= wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // driver codes
    assign pu_use = override ? pu_written : pu_cal;
    assign pd_use = override ? pd_written : pd_cal;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_cal <= 5'd16;
            pd_cal <= 5'd16;
            pub    <= ~5'd16;
            pd     <= 5'd16;
        end else begin
            if (load_codes) begin
                pu_cal <= search_pu;
                pd_cal <= search_pd;
            end
            pub <= ~pu_use;
            pd  <= pd_use;
        end
    end

    // reads
    always_comb begin
        case (addr)
            CTRL:     rdata = {prbs_len, 3'd0, override, prbs15, prbs, idle, start};
            FFE:      rdata = {8'd0, h_pre, h_post};
            STATUS:   rdata = {6'd0, prbs_locked, codes_stale, timeout, cal_fail_pd, cal_fail_pu,
                               cal_done, state};
            PU_CODE:  rdata = {11'd0, ~pub};
            PD_CODE:  rdata = {11'd0, pd};
            PRBS_ERR: rdata = prbs_errors;
            default:  rdata = 16'd0;
        endcase
    end

endmodule
