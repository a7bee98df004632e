// Logic of the transmit lane on ck312: the 16:8 serializer, the sequencer, the calibration frame
// and the binary search for each replica, the PRBS generator and checker, and the register block.
// After reset it runs bias and calibration on its own, loads the codes while parked, and enters
// mission, or a PRBS run when CTRL.prbs is set.
`timescale 1ns / 1ps

module tx_digital #(
    parameter int RESET_COUNT        = 16,
    parameter int BIAS_COUNT         = 313,
    parameter int FFE_LOAD_COUNT     = 8,
    parameter int MISSION_TIMEOUT    = 64,
    parameter int PRBS_UNIT          = 128,
    parameter int IDLE_ENTRY_TIMEOUT = 64,
    parameter int IDLE_COUNT         = 1 << 20,
    parameter int WAKE_TIMEOUT       = 64,
    parameter int MONITOR_WINDOW     = 8
) (
    input  logic        ck312,
    input  logic        rstb,

    // data
    input  logic [15:0] word,
    output logic        wclk,
    input  logic        wclk_ret,
    output logic [7:0]  d8,
    input  logic [7:0]  lb8,

    // registers
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // tx_cal
    output logic        cal_en,
    output logic        cal_win1,
    output logic        cal_win2,
    output logic        cal_clk,
    output logic        cal_rst,
    input  logic        cmp_pu,
    input  logic        cmp_pd,
    input  logic        cmp_valid_pu,
    input  logic        cmp_valid_pd,
    output logic [4:0]  rep_pub,
    output logic [4:0]  rep_pd,
    output logic        rep_halfb,
    output logic        rep_half,

    // driver and clocks
    output logic [4:0]  pub,
    output logic [4:0]  pd,
    output logic [7:0]  post_sel,
    output logic [4:0]  pre_sel,
    output logic        park,
    output logic        ck_en,
    input  logic        ckmon
);

    logic        rst_n;
    logic [7:0]  ser_d8;
    logic [5:0]  synced;
    logic        q_pu, q_pd, valid_pu, valid_pd, ckmon_synced, wclk_synced;
    logic        ckmon_running, wclk_edge;
    logic [3:0]  state;
    logic        start, idle, prbs, prbs15, start_taken;
    logic [7:0]  prbs_len;
    logic        timeout, codes_stale;
    logic        cal_run_next, search_clear, decide, load_codes;
    logic        prbs_load, prbs_run;
    logic        frame_last;
    logic [4:0]  trial_pu, trial_pd, code_pu, code_pd;
    logic        half_pu, half_pd;
    logic        verifying;
    logic        done_pu, done_pd, fail_pu, fail_pd;
    logic [7:0]  prbs_byte, lb8_held;
    logic        prbs_locked;
    logic [15:0] prbs_errors;

    reset_sync reset (.clk(ck312), .rstb(rstb), .rst_n(rst_n));

    ser16to8 serializer (.clk(ck312), .rstb(rst_n), .word(word), .wclk(wclk), .d8(ser_d8));

    // asynchronous inputs
    bit_sync #(.WIDTH(6)) inputs (
        .clk(ck312), .rst_n(rst_n),
        .in({wclk_ret, ckmon, cmp_valid_pd, cmp_valid_pu, cmp_pd, cmp_pu}),
        .out(synced)
    );
    assign {wclk_synced, ckmon_synced, valid_pd, valid_pu, q_pd, q_pu} = synced;

    toggle_monitor #(.WINDOW(MONITOR_WINDOW)) ckmon_monitor (
        .clk(ck312), .rst_n(rst_n), .in(ckmon_synced),
        .edge_seen(), .running(ckmon_running)
    );

    toggle_monitor #(.WINDOW(MONITOR_WINDOW)) wclk_monitor (
        .clk(ck312), .rst_n(rst_n), .in(wclk_synced),
        .edge_seen(wclk_edge), .running()
    );

    tx_sequencer #(
        .RESET_COUNT(RESET_COUNT), .BIAS_COUNT(BIAS_COUNT), .FFE_LOAD_COUNT(FFE_LOAD_COUNT),
        .MISSION_TIMEOUT(MISSION_TIMEOUT), .PRBS_UNIT(PRBS_UNIT),
        .IDLE_ENTRY_TIMEOUT(IDLE_ENTRY_TIMEOUT), .IDLE_COUNT(IDLE_COUNT),
        .WAKE_TIMEOUT(WAKE_TIMEOUT)
    ) sequencer (
        .clk(ck312), .rst_n(rst_n),
        .start(start), .idle(idle), .prbs(prbs), .prbs_len(prbs_len),
        .start_taken(start_taken), .state(state), .timeout(timeout), .codes_stale(codes_stale),
        .frame_last(frame_last), .valid_pu(valid_pu), .valid_pd(valid_pd), .verifying(verifying),
        .cal_run_next(cal_run_next), .search_clear(search_clear), .decide(decide),
        .load_codes(load_codes),
        .ckmon_running(ckmon_running), .wclk_edge(wclk_edge),
        .prbs_load(prbs_load), .prbs_run(prbs_run),
        .park(park), .ck_en(ck_en), .cal_en(cal_en)
    );

    // calibration
    cal_frame frame (
        .clk(ck312), .rst_n(rst_n), .run_next(cal_run_next),
        .count(), .last(frame_last),
        .win1(cal_win1), .win2(cal_win2), .cmp_clk(cal_clk), .cmp_rst(cal_rst)
    );

    cal_search search_pu (
        .clk(ck312), .rst_n(rst_n), .clear(search_clear), .decide(decide), .above(q_pu),
        .trial(trial_pu), .half(half_pu), .code(code_pu),
        .verifying(verifying), .done(done_pu), .fail(fail_pu)
    );

    cal_search search_pd (
        .clk(ck312), .rst_n(rst_n), .clear(search_clear), .decide(decide), .above(q_pd),
        .trial(trial_pd), .half(half_pd), .code(code_pd),
        .verifying(), .done(done_pd), .fail(fail_pd)
    );

    assign rep_pub   = ~trial_pu;
    assign rep_halfb = ~half_pu;
    assign rep_pd    = trial_pd;
    assign rep_half  = half_pd;

    // PRBS
    prbs_gen prbs_generator (
        .clk(ck312), .rst_n(rst_n), .load(prbs_load), .run(prbs_run), .prbs15(prbs15),
        .byte_out(prbs_byte)
    );

    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n) lb8_held <= '0;
        else        lb8_held <= lb8;
    end

    prbs_check prbs_checker (
        .clk(ck312), .rst_n(rst_n), .clear(prbs_load), .run(prbs_run), .prbs15(prbs15),
        .byte_in(lb8_held), .locked(prbs_locked), .errors(prbs_errors)
    );

    // The retimer takes d8 on the fall of ck312 from its own clock pin, so d8 leaves from flops
    // with the select in front of them, a ck312 cycle after the serializer and the generator.
    always_ff @(posedge ck312 or negedge rst_n) begin
        if (!rst_n) d8 <= '0;
        else        d8 <= prbs_run ? prbs_byte : ser_d8;
    end

    tx_registers registers (
        .clk(ck312), .rst_n(rst_n),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .start_taken(start_taken), .load_codes(load_codes),
        .search_pu(code_pu), .search_pd(code_pd), .state(state),
        .cal_done(done_pu && done_pd), .cal_fail_pu(fail_pu), .cal_fail_pd(fail_pd),
        .timeout(timeout), .codes_stale(codes_stale),
        .prbs_locked(prbs_locked), .prbs_errors(prbs_errors),
        .start(start), .idle(idle), .prbs(prbs), .prbs15(prbs15), .prbs_len(prbs_len),
        .pub(pub), .pd(pd), .post_sel(post_sel), .pre_sel(pre_sel)
    );

endmodule
