// tx_digital for the wake bench's d_cosim on Icarus. The wrapper resets the logic and runs it on
// a fast clock of its own through bias, calibration and FFE load into mission, where a write of
// CTRL.idle at IDLE_AT takes it to idle. After the sequencer reaches idle and ck312 has fallen
// once, the logic runs on the lane's ck312 alone. The wake command is the write that clears
// CTRL.idle, on the first ck312 rise after WAKE_AT. The serializer takes WORD in every word
// period, and its d8 and wclk are held low until the switch. The logic's ck312 is the input
// delayed by CLOCK_DELAY, to where its synchroniser takes mon. The times are in ns.
`timescale 1ns / 1ps

module wake_cosim #(
    parameter logic [15:0] WORD    = 16'd0,
    parameter realtime     IDLE_AT = 0.0,
    parameter realtime     WAKE_AT = 0.0,
    parameter realtime     CLOCK_DELAY = 0.0
) (
    input  logic [1:0]  in,
    output logic [18:0] out
);

    localparam realtime FAST_HALF = 0.002;
    localparam logic [3:0] IDLE = 4'd7;
    localparam logic [2:0] CTRL = 3'd0;

    logic        ck312_port, ck312, mon;
    logic        request = 1'b0;
    logic        ticks = 1'b0;
    logic        rstb = 1'b0;
    logic        fast = 1'b0;
    logic        loaded = 1'b0;
    logic        ck312_fell = 1'b0;
    logic        handed = 1'b0;
    logic        clk;
    logic        request_seen = 1'b0;
    logic        reg_we;
    logic        wclk;
    logic [7:0]  d8;
    logic        ck_en, park;

    assign {ck312_port, mon} = in;

    // The delay is made here and not by a digital delay in the deck, because d_cosim lost an
    // output change of the logic when a delayed input event came between that change and its
    // report.
    assign #(CLOCK_DELAY) ck312 = ck312_port;
    assign clk = handed ? ck312 : fast;

    // reset, then the fast clock until the switch to ck312
    initial #(4 * FAST_HALF) rstb = 1'b1;

    initial begin
        while (!handed) begin
            #FAST_HALF fast = 1'b1;
            #FAST_HALF fast = 1'b0;
        end
    end

    // The fast clock runs on in idle, so the monitor also takes the last mon edge of idle entry.
    // The switch is made on a fall of the fast clock while ck312 is low, so the logic sees no
    // extra edge.
    always @(posedge fast) if (lane_logic.state == IDLE) loaded <= 1'b1;
    always @(negedge ck312) if (loaded) ck312_fell <= 1'b1;
    always @(negedge fast) if (ck312_fell && !ck312) handed <= 1'b1;

    // The request is made here and not by a bridge from the deck, because ngspice lost that
    // bridge's single event in the lane's transient.
    initial begin
        #(IDLE_AT) request = 1'b1;
        #(WAKE_AT - IDLE_AT) request = 1'b0;
    end

    // one CTRL write for each change of the request
    always @(posedge clk) request_seen <= request;
    assign reg_we = request != request_seen;

    // The comparators read valid in every frame, so calibration runs its six frames and ends.
    tx_digital lane_logic (
        .ck312(clk), .rstb(rstb),
        .word(WORD), .wclk(wclk), .wclk_ret(wclk), .d8(d8), .lb8(8'd0),
        .reg_we(reg_we), .reg_addr(CTRL), .reg_wdata({14'd0, request, 1'b0}),
        .reg_rdata(),
        .cal_en(), .cal_win1(), .cal_win2(), .cal_clk(), .cal_rst(),
        .cmp_pu(1'b0), .cmp_pd(1'b0), .cmp_valid_pu(1'b1), .cmp_valid_pd(1'b1),
        .rep_pub(), .rep_pd(), .rep_halfb(), .rep_half(),
        .pub(), .pd(), .post_sel(), .pre_sel(), .park(park), .ck_en(ck_en), .ckmon(mon)
    );

    // ticks toggles on every ck312 rise that the logic takes, for the bench to count
    always @(posedge clk) if (handed) ticks <= !ticks;

    assign out = {ck_en, park, wclk && handed,
                  d8[0] && handed, d8[1] && handed, d8[2] && handed, d8[3] && handed,
                  d8[4] && handed, d8[5] && handed, d8[6] && handed, d8[7] && handed,
                  lane_logic.state, lane_logic.ckmon_running, lane_logic.timeout, handed, ticks};

endmodule
