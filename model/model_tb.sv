// Model bench: reset to calibrated codes, start to mission, then PRBS7 and PRBS15 runs set up
// through the registers. The codes the search may end at come in as +code_pu_min=N and so on.
// The checks up to mission and those after it are counted apart.
`timescale 1ns / 1ps

module model_tb;

    localparam real CK312_NS      = 3.2;
    localparam real RESET_NS      = 20.0;
    localparam real CAL_LIMIT_US  = 20.0;
    localparam int  MISSION_LIMIT = 200;
    localparam int  PRBS_LEN      = 10;
    localparam int  PRBS_UNIT     = 128;

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] PU_CODE  = 3'd3;
    localparam logic [2:0] PD_CODE  = 3'd4;
    localparam logic [2:0] PRBS_ERR = 3'd5;

    localparam logic [3:0] MISSION = 4'd4;
    localparam logic [3:0] PRBS    = 4'd5;
    localparam logic [3:0] HALT    = 4'd9;

    logic        ck312 = 1'b0;
    logic        rstb = 1'b0;
    logic [15:0] word = 16'hA5C3;
    logic        wclk;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic [7:0]  d8, lb8, post_sel;
    logic [4:0]  pub, pd;
    logic        park, ck_en;

    int  failures = 0;
    int  mission_failures = 0;
    int  cal_violations_at_mission = 0;
    int  link_violations_at_mission = 0;
    real released_ns;

    model_top lane (
        .ck312(ck312), .rstb(rstb), .word(word), .wclk(wclk),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .d8(d8), .lb8(lb8), .pub(pub), .pd(pd), .post_sel(post_sel), .park(park), .ck_en(ck_en)
    );

    always #(CK312_NS / 2) ck312 = ~ck312;

    // the core changes its word where wclk rises, half a word before it is taken
    always @(posedge wclk) word <= {word[14:0], word[15] ^ word[13]};

    function automatic void result(input string name, input real value);
        $display("model_tb %s %0.6f", name, value);
    endfunction

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("model_tb_failure %s", what);
        end
    endfunction

    // registers: STATUS stays addressed between accesses
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge ck312);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ck312);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge ck312);
        reg_addr = address;
        #(CK312_NS / 4);
        data = reg_rdata;
        reg_addr = STATUS;
    endtask

    function automatic logic [3:0] state();
        return reg_rdata[3:0];
    endfunction

    // waits on STATUS for a state, at most limit cycles; returns whether it came and the
    // cycles waited
    task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached,
                              output int cycles);
        reached = 1'b0;
        for (cycles = 0; cycles < limit && !reached; cycles++) begin
            @(negedge ck312);
            reached = reg_addr == STATUS && state() == wanted;
        end
    endtask

    task automatic expected_code(input string side, input logic [4:0] code);
        int low, high;
        if (!$value$plusargs({"code_", side, "_min=%d"}, low)
            || !$value$plusargs({"code_", side, "_max=%d"}, high)) begin
            check(1'b0, {"no expected ", side, " code given"});
        end else begin
            check(code >= low && code <= high,
                  $sformatf("%s code %0d outside %0d to %0d", side, code, low, high));
        end
    endtask

    task automatic prbs_run(input string name, input bit long_pattern);
        bit         reached;
        int         cycles;
        real        started, stopped;
        logic [15:0] errors, status;
        write_register(CTRL, {8'(PRBS_LEN), 4'd0, long_pattern, 1'b1, 1'b0, 1'b1});
        wait_state(PRBS, int'(CAL_LIMIT_US * 1000.0 / CK312_NS), reached, cycles);
        check(reached, {name, " run never started"});
        started = $realtime;
        if (reached) begin
            wait_state(MISSION, PRBS_LEN * PRBS_UNIT + 16, reached, cycles);
            check(reached, {name, " run never ended"});
            check(!reached || cycles == PRBS_LEN * PRBS_UNIT,
                  $sformatf("%s run lasted %0d cycles, %0d written", name, cycles,
                            PRBS_LEN * PRBS_UNIT));
        end
        stopped = $realtime;
        read_register(PRBS_ERR, errors);
        read_register(STATUS, status);
        check(status[9] === 1'b1, {name, " checker never locked"});
        result({name, "_start_ns"}, started);
        result({name, "_stop_ns"}, stopped);
        result({name, "_bits"}, PRBS_LEN * PRBS_UNIT * 8);
        result({name, "_errors"}, errors);
        result({name, "_locked"}, status[9]);
    endtask

    initial begin
        bit          calibrated, reached;
        int          cycles;
        real         cal_ns;
        logic [15:0] status, code_pu, code_pd;

        #(RESET_NS);
        @(negedge ck312);
        rstb = 1'b1;
        released_ns = $realtime;

        // reset to calibrated codes
        calibrated = 1'b0;
        cal_ns = CAL_LIMIT_US * 1000.0;
        while ($realtime - released_ns < CAL_LIMIT_US * 1000.0) begin
            @(negedge ck312);
            if (reg_rdata[4] && !reg_rdata[5] && !reg_rdata[6]) begin
                calibrated = 1'b1;
                cal_ns = $realtime - released_ns;
                break;
            end
            if (reg_rdata[4] || state() == HALT) break;
        end
        status = reg_rdata;
        result("cal_time_us", ($realtime - released_ns) / 1000.0);
        result("cal_limit_us", CAL_LIMIT_US);
        result("calibrated", calibrated);
        result("reset_to_cal_us", cal_ns / 1000.0);
        result("cal_done", status[4]);
        result("cal_fail_pu", status[5]);
        result("cal_fail_pd", status[6]);
        result("cal_timeout", status[7]);
        check(calibrated, "calibration did not end with both codes unflagged");

        // start to mission
        wait_state(MISSION, MISSION_LIMIT, reached, cycles);
        check(reached, "no MISSION after calibration");
        repeat (4) @(negedge ck312);
        status = reg_rdata;
        check(status[3:0] == MISSION, $sformatf("state %0d, not MISSION", status[3:0]));
        check(park === 1'b0, "park high in mission");
        check(ck_en === 1'b1, "ck_en low in mission");
        check(status[7] === 1'b0, "STATUS.timeout set");
        read_register(PU_CODE, code_pu);
        read_register(PD_CODE, code_pd);
        check(pub === ~code_pu[4:0] && pd === code_pd[4:0], "driver codes differ from the registers");
        expected_code("pu", code_pu[4:0]);
        expected_code("pd", code_pd[4:0]);
        result("code_pu", code_pu[4:0]);
        result("code_pd", code_pd[4:0]);
        check(lane.cal.violations == 0, "calibration model assertions");
        check(lane.link.violations == 0, "link model assertions");
        result("start_mission_failures", failures);
        mission_failures = failures;
        cal_violations_at_mission = lane.cal.violations;
        link_violations_at_mission = lane.link.violations;

        // PRBS through the registers
        prbs_run("prbs7", 1'b0);
        prbs_run("prbs15", 1'b1);

        check(lane.cal.violations == cal_violations_at_mission,
              "calibration model assertions after mission");
        check(lane.link.violations == link_violations_at_mission,
              "link model assertions after mission");
        result("cal_model_violations", lane.cal.violations);
        result("link_model_violations", lane.link.violations);
        result("after_mission_failures", failures - mission_failures);
        result("failures", failures);
        $display("model_tb_done");
        $finish;
    end

endmodule
