// Self-checking testbench of tx_digital, with its loops closed around the real-number model
`timescale 1ns / 1ps

module logic_tb;

    `include "cal_params.svh"

    localparam real CK312_NS       = 3.2;
    localparam real WCLK_RETURN_NS = 1.0;
    localparam real CKMON_HALF_NS  = 6.4;

    // first ckmon edge after ck_en rises, as in the wake bench at ss: the routed output delay,
    // the wait for a ck0 fall, and the gated buffer and ckmon
    localparam real CKMON_FIRST_NS = 3.9;

    // counts of the tx_digital contract, in ck312 cycles
    localparam int RESET_COUNT        = 16;
    localparam int BIAS_COUNT         = 313;
    localparam int FRAME              = 64;
    localparam int SEARCH_FRAMES      = 6;
    localparam int FFE_LOAD_COUNT     = 8;
    localparam int MISSION_TIMEOUT    = 64;
    localparam int PRBS_UNIT          = 128;
    localparam int IDLE_ENTRY_TIMEOUT = 64;
    localparam int IDLE_COUNT         = 1 << 20;
    localparam int WAKE_TIMEOUT       = 64;
    localparam int WAKE_SETTLE        = 2;

    // Mission, PRBS and idle are held for twice the longest count that ends a state (BIAS). The
    // idle dwell and the PRBS run length are the very counts being held, so they are left out.
    localparam int HOLD        = 2 * BIAS_COUNT;
    localparam int START_LIMIT = RESET_COUNT + BIAS_COUNT + SEARCH_FRAMES * FRAME
                                 + FFE_LOAD_COUNT + 32;
    localparam int CAL_CYCLES  = BIAS_COUNT + SEARCH_FRAMES * FRAME + FFE_LOAD_COUNT;

    // PRBS run lengths, in units of 128 cycles: one well past the hold, one short
    localparam int HOLD_PRBS_LENGTH = 8;
    localparam int RUN_PRBS_LENGTH  = 2;
    // long enough for 2^16 errors at eight a byte
    localparam int SATURATE_PRBS_LENGTH = 70;

    // registers and states
    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] FFE      = 3'd1;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] PU_CODE  = 3'd3;
    localparam logic [2:0] PD_CODE  = 3'd4;
    localparam logic [2:0] PRBS_ERR = 3'd5;

    localparam logic [3:0] RESET      = 4'd0;
    localparam logic [3:0] BIAS       = 4'd1;
    localparam logic [3:0] CAL        = 4'd2;
    localparam logic [3:0] FFE_LOAD   = 4'd3;
    localparam logic [3:0] MISSION    = 4'd4;
    localparam logic [3:0] PRBS       = 4'd5;
    localparam logic [3:0] IDLE_ENTRY = 4'd6;
    localparam logic [3:0] IDLE       = 4'd7;
    localparam logic [3:0] WAKE       = 4'd8;
    localparam logic [3:0] HALT       = 4'd9;

    localparam logic [15:0] START   = 16'h0001;
    localparam logic [15:0] IDLE_ON = 16'h0002;
    localparam logic [15:0] PRBS_ON = 16'h0004;
    localparam logic [15:0] LONG    = 16'h0008;
    localparam logic [15:0] OVERRIDE = 16'h0010;

    localparam int OUTPUT_BITS = 67;

    // FFE settings and the slice row, one side
    localparam int PRE_MAX      = 8;
    localparam int TAP_SUM_MAX  = 20;
    localparam int WHOLE_SLICES = 23;
    localparam int VALID_PAIRS  = 6 * 16 + 15 + 14 + 13;
    localparam int INVALID_PAIRS = 7 * 16 + 1 + 2 + 3;

    // lane
    logic        ck312 = 1'b0;
    logic        rstb;
    logic [15:0] word = 16'hA5C3;
    logic        wclk, wclk_late, wclk_ret;
    logic [7:0]  d8, lb8, lb8_link;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        cal_en, cal_win1, cal_win2, cal_clk, cal_rst;
    logic        cmp_pu, cmp_pd, cmp_valid_pu, cmp_valid_pd, valid_pu, valid_pd;
    logic        decision_pu, decision_pd;
    logic [4:0]  rep_pub, rep_pd, pub, pd;
    logic        rep_halfb, rep_half;
    logic [7:0]  post_sel;
    logic [4:0]  pre_sel;
    logic        park, ck_en;
    logic        ckmon = 1'b0;

    // held-back events and injected errors
    bit          hold_valid_pu = 1'b0;
    bit          hold_valid_pd = 1'b0;
    bit          reverse_verify_pu = 1'b0;
    bit          reverse_verify_pd = 1'b0;
    bit          wclk_stopped = 1'b0;
    logic        wclk_stop_level = 1'b0;
    bit          ckmon_kept_running = 1'b0;
    bit          ckmon_kept_stopped = 1'b0;
    logic [7:0]  lb8_flip = 8'h00;

    tx_digital dut (
        .ck312(ck312), .rstb(rstb),
        .word(word), .wclk(wclk), .wclk_ret(wclk_ret), .d8(d8), .lb8(lb8),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2), .cal_clk(cal_clk),
        .cal_rst(cal_rst),
        .cmp_pu(cmp_pu), .cmp_pd(cmp_pd), .cmp_valid_pu(valid_pu), .cmp_valid_pd(valid_pd),
        .rep_pub(rep_pub), .rep_pd(rep_pd), .rep_halfb(rep_halfb), .rep_half(rep_half),
        .pub(pub), .pd(pd), .post_sel(post_sel), .pre_sel(pre_sel), .park(park), .ck_en(ck_en),
        .ckmon(ckmon)
    );

    cal_model cal (
        .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2), .cal_clk(cal_clk),
        .cal_rst(cal_rst), .rep_pub(rep_pub), .rep_pd(rep_pd), .rep_halfb(rep_halfb),
        .rep_half(rep_half),
        .cmp_pu(decision_pu), .cmp_pd(decision_pd), .cmp_valid_pu(cmp_valid_pu),
        .cmp_valid_pd(cmp_valid_pd)
    );

`ifdef LONG_IDLE
    // The long idle runs without the link model. The driver is parked all through it, and the
    // link's steps at the bit rate would take most of its CPU time.
    assign lb8_link = 8'h00;
`else
    link_model link (
        .ck312(ck312), .d8(d8), .pub(pub), .pd(pd), .post_sel(post_sel), .park(park),
        .lb8(lb8_link)
    );
`endif

    always #(CK312_NS / 2) ck312 = ~ck312;

    // core: a new word where wclk rises, half a word before it is taken
    always @(posedge wclk) word <= {word[14:0], word[15] ^ word[13]};

    // event paths, each of which a case can hold back
    assign valid_pu = cmp_valid_pu && !hold_valid_pu;
    assign valid_pd = cmp_valid_pd && !hold_valid_pd;
    assign #(WCLK_RETURN_NS) wclk_late = wclk;
    assign wclk_ret = wclk_stopped ? wclk_stop_level : wclk_late;
    assign lb8 = lb8_link ^ lb8_flip;

    // gated-clock monitor: a divided gated phase while ck_en is high, held low in reset while
    // ck_en is low, so its first edge comes on the first gated rise after a restart
    function automatic bit ckmon_runs();
        return ckmon_kept_running || (ck_en === 1'b1 && !ckmon_kept_stopped);
    endfunction

    always @(ck_en) if (ck_en !== 1'b1 && !ckmon_kept_running) ckmon = 1'b0;

    always begin
        if (ckmon_runs()) begin
            #(CKMON_FIRST_NS);
            if (ckmon_runs()) ckmon = ~ckmon;
            while (ckmon_runs()) begin
                #(CKMON_HALF_NS);
                if (ckmon_runs()) ckmon = ~ckmon;
            end
        end else begin
            @(ck_en or ckmon_kept_running or ckmon_kept_stopped);
        end
    end

    // bookkeeping

    string case_name = "";
    int    checks = 0;
    int    failures = 0;
    int    cycle = 0;
    int    cycle_limit = 0;
    int    frames_seen = 0;
    int    frame_errors = 0;
    string frame_first = "";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("logic_fail %s %s", case_name, what);
        end
    endfunction

    function automatic void result(input string name, input real number);
        $display("logic_value %s %s %0.6g", case_name, name, number);
    endfunction

    function automatic void note(input string text);
        $display("logic_note %s %s", case_name, text);
    endfunction

    task automatic finish_case();
        if (frames_seen > 0)
            check(frame_errors == 0, $sformatf("%0d calibration frame errors, the first: %s",
                                               frame_errors, frame_first));
        $display("logic_case %s checks %0d failed %0d", case_name, checks, failures);
        $finish;
    endtask

    // A case that hangs ends here, as a failed check.
    always @(posedge ck312) begin
        cycle++;
        if (cycle_limit > 0 && cycle > cycle_limit) begin
            check(1'b0, $sformatf("ran past its limit of %0d cycles", cycle_limit));
            finish_case();
        end
    end

    // Calibration frames against the contract's table, and the trial codes against the search
    // rule with the decisions that the model gave. The frame starts where the state turns CAL.

    bit    in_cal = 1'b0;
    int    frame_cycle, frame_number;
    int    search_pu, search_pd;
    logic [5:0] trial_at_start_pu, trial_at_start_pd;

    // A case may reverse the comparator's decision in the verify frame, as its hysteresis or
    // noise can on a repeated compare of one code.
    assign cmp_pu = decision_pu ^ (reverse_verify_pu && in_cal && frame_number == 5);
    assign cmp_pd = decision_pd ^ (reverse_verify_pd && in_cal && frame_number == 5);

    function automatic void frame_error(input string what);
        if (frame_errors == 0) frame_first = $sformatf("%s at %0.1f ns", what, $realtime);
        frame_errors++;
    endfunction

    // trial code and half leg, half leg in bit 5
    function automatic logic [5:0] trial_pu();
        logic [4:0] code = ~rep_pub;
        return {~rep_halfb, code};
    endfunction

    function automatic logic [5:0] trial_pd();
        return {rep_half, rep_pd};
    endfunction

    function automatic logic [5:0] expected_trial(input int number, input int code);
        if (number < 5) return {1'b0, 5'(code | (16 >> number))};
        if (code < 16) return {1'b0, 5'(code)};
        if (code < 31) return {1'b0, 5'(code + 1)};
        return {1'b1, 5'd31};
    endfunction

    always @(posedge ck312) begin
        logic [3:0] phases, expected;
        #(0.5);
        if (dut.state === CAL) begin
            if (!in_cal) begin
                in_cal = 1'b1;
                frame_cycle = 0;
                frame_number = 0;
                search_pu = 0;
                search_pd = 0;
                frames_seen++;
            end else if (frame_cycle == FRAME - 1) begin
                frame_cycle = 0;
                frame_number++;
                frames_seen++;
            end else begin
                frame_cycle++;
            end

            phases = {cal_win1, cal_win2, cal_clk, cal_rst};
            expected = {frame_cycle <= 23, frame_cycle >= 32 && frame_cycle <= 55,
                        frame_cycle == 57 || frame_cycle == 58, frame_cycle >= 59};
            if (phases !== expected || cal_en !== 1'b1)
                frame_error($sformatf("count %0d: win1 win2 clk rst %b, cal_en %b", frame_cycle,
                                      phases, cal_en));

            if (frame_cycle == 0) begin
                trial_at_start_pu = trial_pu();
                trial_at_start_pd = trial_pd();
                if (frame_number > 5)
                    frame_error($sformatf("frame %0d: more than six frames", frame_number));
                else if (trial_at_start_pu !== expected_trial(frame_number, search_pu)
                         || trial_at_start_pd !== expected_trial(frame_number, search_pd))
                    frame_error($sformatf({"frame %0d: trials %0d/%0d and %0d/%0d (code/half leg), ",
                                           "the search rule gives %0d/%0d and %0d/%0d"},
                                          frame_number, trial_at_start_pu[4:0], trial_at_start_pu[5],
                                          trial_at_start_pd[4:0], trial_at_start_pd[5],
                                          expected_trial(frame_number, search_pu) & 6'h1F,
                                          expected_trial(frame_number, search_pu) >> 5,
                                          expected_trial(frame_number, search_pd) & 6'h1F,
                                          expected_trial(frame_number, search_pd) >> 5));
            end else if (trial_pu() !== trial_at_start_pu || trial_pd() !== trial_at_start_pd) begin
                frame_error($sformatf("count %0d: trial code moved inside a frame", frame_cycle));
            end

            // a bit stays set while the replica reads below
            if (frame_cycle == FRAME - 1 && frame_number < 5) begin
                if (cmp_pu === 1'b0) search_pu |= 16 >> frame_number;
                if (cmp_pd === 1'b0) search_pd |= 16 >> frame_number;
            end
        end else begin
            in_cal = 1'b0;
            if (dut.state === BIAS
                && ({cal_win1, cal_win2, cal_clk, cal_rst} !== 4'b0001 || cal_en !== 1'b1))
                frame_error("BIAS without cal_en and cal_rst alone");
        end
    end

    // unknown outputs

    wire [OUTPUT_BITS-1:0] outputs = {
        wclk, d8, reg_rdata, cal_en, cal_win1, cal_win2, cal_clk, cal_rst, rep_pub, rep_pd,
        rep_halfb, rep_half, pub, pd, post_sel, pre_sel, park, ck_en
    };

    // name of a bit of outputs, bit 0 being ck_en
    function automatic string output_name(input int index);
        string names [18] = '{"ck_en", "park", "pre_sel", "post_sel", "pd", "pub", "rep_half",
                              "rep_halfb", "rep_pd", "rep_pub", "cal_rst", "cal_clk", "cal_win2",
                              "cal_win1", "cal_en", "reg_rdata", "d8", "wclk"};
        int    widths [18] = '{1, 1, 5, 8, 5, 5, 1, 1, 5, 5, 1, 1, 1, 1, 1, 16, 8, 1};
        int    low = 0;
        for (int f = 0; f < 18; f++) begin
            if (index < low + widths[f])
                return widths[f] == 1 ? names[f] : $sformatf("%s[%0d]", names[f], index - low);
            low += widths[f];
        end
        return "?";
    endfunction

    // Bits are tested one by one, since Icarus misreads $isunknown of a concatenation.
    function automatic int unknown_count(input logic [OUTPUT_BITS-1:0] bits);
        int total = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) total++;
        return total;
    endfunction

    bit watch_outputs = 1'b0;
    bit unknown_seen = 1'b0;

    // The reduction is x when any bit is x or z, and is far cheaper than a loop per change.
    always @(outputs) begin
        if (watch_outputs && !unknown_seen && (^outputs) === 1'bx) begin
            unknown_seen = 1'b1;
            check(1'b0, $sformatf("an output is unknown at %0.1f ns: %b", $realtime, outputs));
        end
    end

    // register bus: STATUS stays addressed between accesses

    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge ck312);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ck312);
        reg_we    = 1'b0;
        reg_wdata = 16'd0;
        reg_addr  = STATUS;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge ck312);
        reg_addr = address;
        #(CK312_NS / 4);
        data = reg_rdata;
        reg_addr = STATUS;
    endtask

    // STATUS at the next falling edge
    task automatic poll(output logic [15:0] status);
        @(negedge ck312);
        status = reg_rdata;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached,
                              output int cycles);
        logic [15:0] status;
        reached = 1'b0;
        cycles = 0;
        while (!reached && cycles < limit) begin
            poll(status);
            cycles++;
            reached = status[3:0] == wanted;
        end
    endtask

    function automatic logic [3:0] state_of(input logic [15:0] status);
        return status[3:0];
    endfunction

    // reference search on the model's replica tables

    function automatic real bank(input bit pull_up, input int code, input bit half);
        return pull_up ? replica_table_pu(5'(code), half) : replica_table_pd(5'(code), half);
    endfunction

    // Replica conductance at which the model's comparator turns, its offset included. The
    // windows are equal, so the balance is where the replica current over the copy ratio
    // equals the reference current through the integrator's gain.
    function automatic real trip(input bit pull_up);
        if (pull_up)
            return CAL_COPY_PU * CAL_GAIN_PU * CAL_IREF * (1.0 + CAL_CMP_OFFSET / CAL_SWING_PU)
                   / CAL_VREP_PU;
        return CAL_COPY_PD * CAL_GAIN_PD * CAL_IREF * (1.0 + CAL_CMP_OFFSET / CAL_SWING_PD)
               / CAL_VREP_PD;
    endfunction

    function automatic real step_at(input bit pull_up, input int code);
        int low = code < 31 ? code : 30;
        return bank(pull_up, low + 1, 1'b0) - bank(pull_up, low, 1'b0);
    endfunction

    // table conductance at a fractional code, extrapolated with the end steps
    function automatic real conductance_at(input bit pull_up, input real position);
        int low;
        if (position < 0.0) low = 0;
        else if (position >= 31.0) low = 30;
        else low = int'($floor(position));
        return bank(pull_up, low, 1'b0) + (position - low) * step_at(pull_up, low);
    endfunction

    // scale that puts the replica's crossing of the trip point at a fractional code
    function automatic real scale_for(input bit pull_up, input real position);
        return trip(pull_up) / conductance_at(pull_up, position);
    endfunction

    function automatic int reference_code(input bit pull_up, input real scale);
        int code = 0;
        for (int k = 4; k >= 0; k--)
            if (scale * bank(pull_up, code | (1 << k), 1'b0) <= trip(pull_up)) code |= 1 << k;
        return code;
    endfunction

    // The flag marks a saturated code: still above at code 0, or still below at 31 with the
    // half leg on.
    function automatic bit reference_fail(input bit pull_up, input real scale, input int code);
        if (code == 0) return scale * bank(pull_up, 0, 1'b0) > trip(pull_up);
        if (code == 31) return scale * bank(pull_up, 31, 1'b1) <= trip(pull_up);
        return 1'b0;
    endfunction

    // distance from the trip point with the half leg on, in steps, positive when the replica
    // conducts less than the target
    function automatic real residual(input bit pull_up, input real scale, input int code);
        return (trip(pull_up) / scale - bank(pull_up, code, 1'b1)) / step_at(pull_up, code);
    endfunction

    // A target exactly on a table code is a tie, where either neighbour is a right answer;
    // the half leg's own distance from half a step is allowed there.
    function automatic real residual_bound(input bit pull_up, input int code);
        int low = code > 0 ? code - 1 : 0;
        real worst = 0.0;
        for (int c = low; c <= code; c++) begin
            real off = (bank(pull_up, c, 1'b1) - bank(pull_up, c, 1'b0)) / step_at(pull_up, c)
                       - 0.5;
            if (off < 0.0) off = -off;
            if (off > worst) worst = off;
        end
        return 0.5 + worst + 1e-3;
    endfunction

    function automatic string side_name(input bit pull_up);
        return pull_up ? "pu" : "pd";
    endfunction

    // lane steps

    function automatic logic [7:0] post_select(input int h);
        logic [7:0] select;
        for (int i = 0; i < 7; i++) select[i] = i < h / 2;
        select[7] = h % 2;
        return select;
    endfunction

    function automatic logic [4:0] pre_select(input int h);
        logic [4:0] select;
        for (int i = 0; i < 4; i++) select[i] = i < h / 2;
        select[4] = h % 2;
        return select;
    endfunction

    function automatic logic [15:0] ffe_word(input int h_pre, input int h_post);
        return 16'(16 * h_pre + h_post);
    endfunction

    function automatic bit ffe_valid(input int h_pre, input int h_post);
        return h_pre <= PRE_MAX && h_pre + h_post <= TAP_SUM_MAX;
    endfunction

    // The selects placed on one side's slice row, whole post slices from slice 0 up, whole pre
    // slices from slice 22 down, half A post and half B pre. Returns the first fault against
    // the setting, or an empty string.
    function automatic string row_fault(input logic [7:0] post, input logic [4:0] pre,
                                        input int h_pre, input int h_post);
        int tap [WHOLE_SLICES];
        int post_count = 0, pre_count = 0, main_count = 0, both = 0;
        int half_post, half_pre, half_main;
        if ((^post) === 1'bx || (^pre) === 1'bx)
            return $sformatf("unknown select bits, post_sel %b pre_sel %b", post, pre);

        // taps of the whole slices: bit 0 post, bit 1 pre
        foreach (tap[i]) tap[i] = 0;
        for (int i = 0; i < 7; i++) if (post[i]) tap[i] |= 1;
        for (int i = 0; i < 4; i++) if (pre[i]) tap[WHOLE_SLICES - 1 - i] |= 2;
        foreach (tap[i]) begin
            if (tap[i] == 3) both++;
            else if (tap[i] == 1) post_count++;
            else if (tap[i] == 2) pre_count++;
            else main_count++;
        end
        if (both > 0) return $sformatf("%0d slices on both post and pre", both);
        for (int i = 0; i < WHOLE_SLICES; i++)
            if ((tap[i] == 1) != (i < post_count)
                || (tap[i] == 2) != (i >= WHOLE_SLICES - pre_count))
                return $sformatf("slice %0d out of thermometer order, post_sel %b pre_sel %b", i,
                                 post, pre);
        if (post_count != h_post / 2 || pre_count != h_pre / 2
            || main_count != WHOLE_SLICES - h_pre / 2 - h_post / 2)
            return $sformatf("whole slices post %0d, pre %0d, main %0d", post_count, pre_count,
                             main_count);

        half_post = post[7];
        half_pre = pre[4];
        half_main = 2 - half_post - half_pre;
        if (half_post != h_post % 2 || half_pre != h_pre % 2
            || half_main != 2 - h_post % 2 - h_pre % 2)
            return $sformatf("half slices post %0d, pre %0d, main %0d", half_post, half_pre,
                             half_main);
        return "";
    endfunction

    // Reset is driven from x after time 0, so every flop sees a falling edge.
    task automatic power_up();
        #0.1;
        rstb = 1'b0;
        #0.4;
        watch_outputs = 1'b1;
        repeat (4) @(negedge ck312);
        rstb = 1'b1;
    endtask

    // from reset or start to mission; returns the codes in use
    task automatic reach_mission(input string when, output int code_pu, output int code_pd);
        bit          reached;
        int          cycles;
        logic [15:0] status, data;
        wait_state(MISSION, START_LIMIT, reached, cycles);
        check(reached, $sformatf("%s: no MISSION within %0d cycles", when, START_LIMIT));
        poll(status);
        check(status[4] === 1'b1, {when, ": cal_done low in mission"});
        check(status[8:7] === 2'b00, $sformatf("%s: timeout %b, codes_stale %b", when,
                                               status[7], status[8]));
        check(park === 1'b0 && ck_en === 1'b1, $sformatf("%s: park %b, ck_en %b in mission",
                                                         when, park, ck_en));
        read_register(PU_CODE, data);
        code_pu = data[4:0];
        read_register(PD_CODE, data);
        code_pd = data[4:0];
        check(pub === ~5'(code_pu) && pd === 5'(code_pd),
              $sformatf("%s: driver codes %b %b differ from PU_CODE %0d, PD_CODE %0d", when,
                        pub, pd, code_pu, code_pd));
    endtask

    function automatic int pu_in_use();
        logic [4:0] code = ~pub;
        return code;
    endfunction

    // a calibration with the given replica scales; returns codes and flags
    task automatic calibrate(input string when, input real scale_pu, input real scale_pd,
                             output int code_pu, output int code_pd,
                             output bit fail_pu, output bit fail_pd);
        bit          reached;
        int          cycles;
        logic [15:0] status;
        cal.scale_pu = scale_pu;
        cal.scale_pd = scale_pd;
        write_register(CTRL, START);
        wait_state(CAL, 4 + BIAS_COUNT + 4, reached, cycles);
        check(reached, {when, ": start did not reach CAL"});
        wait_state(MISSION, SEARCH_FRAMES * FRAME + FFE_LOAD_COUNT + 8, reached, cycles);
        check(reached, {when, ": no MISSION after the search"});
        poll(status);
        fail_pu = status[5];
        fail_pd = status[6];
        check(status[4] === 1'b1 && status[7] === 1'b0,
              $sformatf("%s: cal_done %b, timeout %b", when, status[4], status[7]));
        code_pu = pu_in_use();
        code_pd = pd;
    endtask

    // one side's result against the reference search
    function automatic void judge_search(input string when, input bit pull_up, input real scale,
                                         input int code, input bit failed,
                                         input bit rounding);
        // A target on a code boundary is a tie, where either neighbour is a right answer.
        int  below = reference_code(pull_up, scale * (1.0 - 1e-9));
        int  above = reference_code(pull_up, scale * (1.0 + 1e-9));
        bit  expected_fail = reference_fail(pull_up, scale, code);
        real error = residual(pull_up, scale, code);
        real bound = residual_bound(pull_up, code);
        string side = side_name(pull_up);
        check(code == below || code == above,
              $sformatf("%s %s: code %0d, the search on the tables gives %0d", when, side, code,
                        below));
        check(failed == expected_fail, $sformatf("%s %s: cal_fail %b at code %0d, expected %b",
                                                 when, side, failed, code, expected_fail));
        if (rounding)
            check(error <= bound && error >= -bound,
                  $sformatf("%s %s: code %0d leaves %0.3f LSB with the half leg on, over %0.3f",
                            when, side, code, error, bound));
        note($sformatf("%s %s scale %0.4f code %0d fail %b residual %0.3f", when, side, scale,
                       code, failed, error));
    endfunction

    // CTRL.idle from mission to IDLE; returns the cycles from park rising to ck_en falling
    task automatic enter_idle(input string when, output int lead);
        logic [15:0] status;
        int          cycles = 0, parked_at = -1, stopped_at = -1;
        write_register(CTRL, IDLE_ON);
        do begin
            poll(status);
            cycles++;
            if (parked_at < 0 && park === 1'b1) parked_at = cycles;
            if (stopped_at < 0 && ck_en !== 1'b1) stopped_at = cycles;
        end while (state_of(status) != IDLE && cycles < IDLE_ENTRY_TIMEOUT + 8);
        check(state_of(status) == IDLE, {when, ": no IDLE after CTRL.idle"});
        lead = stopped_at - parked_at;
        check(parked_at >= 0 && stopped_at >= 0 && lead >= 1,
              $sformatf("%s: park rose at cycle %0d of idle entry, ck_en fell at cycle %0d",
                        when, parked_at, stopped_at));
    endtask

    // held state: nothing may be raised; returns the cycles held
    task automatic hold_quiet(input string when, input logic [3:0] held, input bit parked,
                              input int cycles);
        logic [15:0] status;
        int          bad = 0;
        logic [4:0]  first_pub = pub, first_pd = pd;
        for (int k = 0; k < cycles; k++) begin
            poll(status);
            if (state_of(status) != held || status[8:7] != 2'b00 || park !== parked
                || pub !== first_pub || pd !== first_pd) begin
                if (bad == 0)
                    check(1'b0, $sformatf("%s: cycle %0d state %0d timeout %b codes_stale %b park %b codes %b %b",
                                          when, k, state_of(status), status[7], status[8], park,
                                          pub, pd));
                bad++;
            end
        end
        if (bad == 0) check(1'b1, when);
    endtask

    // cases

    // Icarus reset test: every register starts x, and every output must be 0 or 1 once rstb
    // is low, while it is held, and after its release.
    task automatic case_power_up();
        int          unknown_in_reset, unknown_held, unknown_released;
        logic [OUTPUT_BITS-1:0] seen = '0;
        logic [15:0] data;
        watch_outputs = 1'b0;
        #0.1;
        rstb = 1'b0;
        #0.4;
        for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
        unknown_in_reset = unknown_count(outputs);
        repeat (3) @(negedge ck312);
        for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
        unknown_held = unknown_count(outputs);
        #(CK312_NS / 4);
        rstb = 1'b1;
        repeat (8) @(negedge ck312);
        for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
        unknown_released = unknown_count(outputs);
        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (seen[i]) note({"unknown after rstb: ", output_name(i)});
        result("x_outputs", unknown_count(seen));
        check(unknown_in_reset == 0, $sformatf("%0d output bits unknown in reset", unknown_in_reset));
        check(unknown_held == 0, $sformatf("%0d output bits unknown with reset held", unknown_held));
        check(unknown_released == 0, $sformatf("%0d output bits unknown after release",
                                               unknown_released));
        watch_outputs = 1'b1;

        // reset values of the registers
        read_register(CTRL, data);
        check(data === 16'd0, $sformatf("CTRL %h after reset", data));
        read_register(FFE, data);
        check(data === 16'd8, $sformatf("FFE %h after reset", data));
        read_register(STATUS, data);
        check(data[15:4] === 12'd0 && (data[3:0] === RESET || data[3:0] === BIAS),
              $sformatf("STATUS %h after reset", data));
        read_register(PU_CODE, data);
        check(data === 16'd16, $sformatf("PU_CODE %h after reset", data));
        read_register(PD_CODE, data);
        check(data === 16'd16, $sformatf("PD_CODE %h after reset", data));
        read_register(PRBS_ERR, data);
        check(data === 16'd0, $sformatf("PRBS_ERR %h after reset", data));
        check(post_sel === post_select(8), $sformatf("post_sel %b after reset", post_sel));
        check(pre_sel === pre_select(0), $sformatf("pre_sel %b after reset", pre_sel));
        check(park === 1'b1, "park low after reset");
    endtask

    // state lengths from reset, with the lane controls of each state
    task automatic case_state_counts();
        logic [15:0] status;
        logic [3:0]  last = RESET;
        int          length = 0;
        int          lengths [10];
        bit          bias_ok = 1'b1, cal_ok = 1'b1, load_ok = 1'b1;
        int          code_pu, code_pd;
        foreach (lengths[i]) lengths[i] = 0;
        power_up();
        // the release counts from the synchroniser's output
        @(posedge dut.rst_n);
        while (last != MISSION) begin
            poll(status);
            if (state_of(status) == last) begin
                length++;
            end else begin
                lengths[last] = length;
                last = state_of(status);
                length = 1;
            end
            if (last == BIAS && !(cal_en === 1'b1 && cal_rst === 1'b1 && park === 1'b1)) bias_ok = 1'b0;
            if (last == CAL && !(cal_en === 1'b1 && park === 1'b1)) cal_ok = 1'b0;
            if (last == FFE_LOAD && park !== 1'b1) load_ok = 1'b0;
            if (length > 4 * START_LIMIT) break;
        end
        result("reset_cycles", lengths[RESET]);
        result("bias_cycles", lengths[BIAS]);
        result("cal_cycles", lengths[CAL]);
        result("ffe_load_cycles", lengths[FFE_LOAD]);
        check(lengths[RESET] == RESET_COUNT, $sformatf("RESET lasted %0d cycles", lengths[RESET]));
        check(lengths[BIAS] == BIAS_COUNT, $sformatf("BIAS lasted %0d cycles", lengths[BIAS]));
        check(lengths[CAL] == SEARCH_FRAMES * FRAME,
              $sformatf("CAL lasted %0d cycles, %0d frames expected", lengths[CAL], SEARCH_FRAMES));
        check(lengths[FFE_LOAD] == FFE_LOAD_COUNT,
              $sformatf("FFE_LOAD lasted %0d cycles", lengths[FFE_LOAD]));
        check(bias_ok, "BIAS without cal_en, cal_rst or park high");
        check(cal_ok, "CAL without cal_en or park high");
        check(load_ok, "FFE_LOAD not parked");
        reach_mission("from reset", code_pu, code_pd);
    endtask

    task automatic case_cal_nominal();
        int code_pu, code_pd;
        bit fail_pu, fail_pd;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        judge_search("from reset", 1'b1, 1.0, code_pu, reg_flag(5), 1'b1);
        judge_search("from reset", 1'b0, 1.0, code_pd, reg_flag(6), 1'b1);
        calibrate("after start", 1.0, 1.0, code_pu, code_pd, fail_pu, fail_pd);
        judge_search("after start", 1'b1, 1.0, code_pu, fail_pu, 1'b1);
        judge_search("after start", 1'b0, 1.0, code_pd, fail_pd, 1'b1);
    endtask

    function automatic bit reg_flag(input int index);
        return reg_addr == STATUS ? reg_rdata[index] : 1'bx;
    endfunction

    // replica crossing moved across one step in tenths, up and then back down
    task automatic case_round_sweep();
        int  code_pu, code_pd;
        bit  fail_pu, fail_pd;
        real   position, scale_pu, scale_pd;
        string when;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int pass = 0; pass < 2; pass++) begin
            for (int tenth = 0; tenth <= 10; tenth++) begin
                position = 16.0 + (pass == 0 ? tenth : 10 - tenth) / 10.0;
                scale_pu = scale_for(1'b1, position);
                scale_pd = scale_for(1'b0, position);
                // a ternary of two string literals pads the shorter one in Icarus
                if (pass == 0) when = $sformatf("crossing %0.1f up", position);
                else when = $sformatf("crossing %0.1f down", position);
                calibrate(when, scale_pu, scale_pd, code_pu, code_pd, fail_pu, fail_pd);
                judge_search(when, 1'b1, scale_pu, code_pu, fail_pu, 1'b1);
                judge_search(when, 1'b0, scale_pd, code_pd, fail_pd, 1'b1);
            end
        end
    endtask

    // The reach is where the verify still passes: the crossing from code 0 to code 31 with
    // the half leg on (31.5). Inside points keep 1.5 and 1 LSB from the ends, outside ones 1.
    task automatic case_reach(input bit outside);
        int    code_pu, code_pd;
        bit    fail_pu, fail_pd;
        real   low = outside ? -1.0 : 1.5;
        real   high = outside ? 32.5 : 30.5;
        real   scale_pu, scale_pd;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int pass = 0; pass < 2; pass++) begin
            scale_pu = scale_for(1'b1, pass == 0 ? low : high);
            scale_pd = scale_for(1'b0, pass == 0 ? high : low);
            result($sformatf("pu_resistance_pct_%0d", pass), 100.0 * (1.0 / scale_pu - 1.0));
            result($sformatf("pd_resistance_pct_%0d", pass), 100.0 * (1.0 / scale_pd - 1.0));
            calibrate($sformatf("pass %0d", pass), scale_pu, scale_pd, code_pu, code_pd, fail_pu,
                      fail_pd);
            check(fail_pu == outside, $sformatf("pu at crossing %0.1f: cal_fail_pu %b",
                                                pass == 0 ? low : high, fail_pu));
            check(fail_pd == outside, $sformatf("pd at crossing %0.1f: cal_fail_pd %b",
                                                pass == 0 ? high : low, fail_pd));
            judge_search($sformatf("pass %0d", pass), 1'b1, scale_pu, code_pu, fail_pu, !outside);
            judge_search($sformatf("pass %0d", pass), 1'b0, scale_pd, code_pd, fail_pd, !outside);
        end
    endtask

    // Interior codes with the comparator's decision reversed in the verify frame, each side
    // below 16 and above it: the codes stand and neither flag rises.
    task automatic case_verify_reversed();
        int  code_pu, code_pd;
        bit  fail_pu, fail_pd;
        real low = 13.5;
        real high = 20.5;
        real scale_pu, scale_pd;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        reverse_verify_pu = 1'b1;
        reverse_verify_pd = 1'b1;
        for (int pass = 0; pass < 2; pass++) begin
            scale_pu = scale_for(1'b1, pass == 0 ? high : low);
            scale_pd = scale_for(1'b0, pass == 0 ? low : high);
            calibrate($sformatf("pass %0d", pass), scale_pu, scale_pd, code_pu, code_pd, fail_pu,
                      fail_pd);
            check(!fail_pu, $sformatf("pu at crossing %0.1f, verify reversed: cal_fail_pu %b",
                                      pass == 0 ? high : low, fail_pu));
            check(!fail_pd, $sformatf("pd at crossing %0.1f, verify reversed: cal_fail_pd %b",
                                      pass == 0 ? low : high, fail_pd));
            judge_search($sformatf("pass %0d", pass), 1'b1, scale_pu, code_pu, fail_pu, 1'b1);
            judge_search($sformatf("pass %0d", pass), 1'b0, scale_pd, code_pd, fail_pd, 1'b1);
        end
        reverse_verify_pu = 1'b0;
        reverse_verify_pd = 1'b0;
    endtask

    // one replica 45 % off nominal resistance, the other nominal
    task automatic case_flag(input bit pull_up, input bit high);
        int  code_pu, code_pd;
        bit  fail_pu, fail_pd, flagged, other;
        real scale = 1.0 / (high ? 1.45 : 0.55);
        int  code;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        calibrate("45 % off", pull_up ? scale : 1.0, pull_up ? 1.0 : scale, code_pu, code_pd,
                  fail_pu, fail_pd);
        flagged = pull_up ? fail_pu : fail_pd;
        other = pull_up ? fail_pd : fail_pu;
        code = pull_up ? code_pu : code_pd;
        result("flagged", flagged);
        check(flagged, $sformatf("%s replica %s 45 %%: no cal_fail", side_name(pull_up),
                                 high ? "above" : "below"));
        check(!other, "the nominal replica raised cal_fail");
        check(code == (high ? 31 : 0), $sformatf("search ended at code %0d, not at the end of the bank", code));
        note($sformatf("scale %0.4f code %0d, crossing beyond code %0.1f", scale, code,
                       high ? 31.5 : 0.0));
    endtask

    // mission, PRBS and idle held for twice the longest count
    task automatic case_hold_mission();
        int          code_pu, code_pd;
        logic [15:0] data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        hold_quiet("mission held", MISSION, 1'b0, HOLD);
        read_register(PRBS_ERR, data);
        check(data === 16'd0, $sformatf("PRBS_ERR %0d in mission", data));
    endtask

    task automatic case_hold_prbs();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(CTRL, {8'(HOLD_PRBS_LENGTH), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no PRBS after start");
        check(HOLD + 8 < HOLD_PRBS_LENGTH * PRBS_UNIT, "hold is not below the run length");
        hold_quiet("PRBS held", PRBS, 1'b0, HOLD);
        read_register(PRBS_ERR, data);
        check(data === 16'd0, $sformatf("PRBS_ERR %0d during the run", data));
    endtask

    task automatic case_hold_idle();
        int          code_pu, code_pd, lead;
        bit          reached;
        int          cycles;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        enter_idle("idle", lead);
        check(ck_en === 1'b0, "ck_en high in IDLE");
        hold_quiet("idle held", IDLE, 1'b1, HOLD);
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no MISSION after wake");
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "codes changed over idle");
    endtask

    // comparator decision-valid held low on one side: time-out at the end of the frame, park,
    // HALT; start then runs again
    task automatic case_timeout_valid(input bit pull_up);
        int          code_pu, code_pd, cycles, elapsed, frame;
        bit          reached;
        logic [15:0] status;
        // the pull-up is held from the first frame, the pull-down from the third
        frame = pull_up ? 0 : 2;
        power_up();
        if (pull_up) hold_valid_pu = 1'b1;
        wait_state(CAL, START_LIMIT, reached, cycles);
        check(reached, "no CAL from reset");
        elapsed = 0;
        if (!pull_up) begin
            repeat (frame * FRAME - 1) @(negedge ck312);
            elapsed = frame * FRAME - 1;
            hold_valid_pd = 1'b1;
        end
        wait_state(HALT, 2 * FRAME, reached, cycles);
        elapsed += cycles;
        check(reached, "no HALT with decision-valid held low");
        check(elapsed == (frame + 1) * FRAME,
              $sformatf("HALT %0d cycles into CAL, %0d expected", elapsed, (frame + 1) * FRAME));
        poll(status);
        check(status[7] === 1'b1, "STATUS.timeout not set");
        check(status[4] === 1'b0, "cal_done set after a time-out");
        check(park === 1'b1, "not parked in HALT");
        repeat (2 * FRAME) begin
            poll(status);
            if (state_of(status) != HALT || park !== 1'b1) break;
        end
        check(state_of(status) == HALT && park === 1'b1, "left HALT without start");

        hold_valid_pu = 1'b0;
        hold_valid_pd = 1'b0;
        write_register(CTRL, START);
        reach_mission("start after the time-out", code_pu, code_pd);
        judge_search("start after the time-out", 1'b1, 1.0, code_pu, reg_flag(5), 1'b1);
        judge_search("start after the time-out", 1'b0, 1.0, code_pd, reg_flag(6), 1'b1);
    endtask

    // monitor still running after ck_en falls: time-out, parked, on to IDLE
    task automatic case_timeout_idle_entry();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] status;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        ckmon_kept_running = 1'b1;
        write_register(CTRL, IDLE_ON);
        wait_state(IDLE_ENTRY, 4, reached, cycles);
        check(reached, "no IDLE_ENTRY after CTRL.idle");
        wait_state(IDLE, 2 * IDLE_ENTRY_TIMEOUT, reached, cycles);
        check(reached, "no IDLE with the monitor running");
        check(cycles == IDLE_ENTRY_TIMEOUT, $sformatf("IDLE %0d cycles after IDLE_ENTRY, %0d expected",
                                                      cycles, IDLE_ENTRY_TIMEOUT));
        poll(status);
        check(status[7] === 1'b1, "STATUS.timeout not set");
        check(park === 1'b1 && ck_en === 1'b0, $sformatf("park %b, ck_en %b in IDLE", park, ck_en));
        ckmon_kept_running = 1'b0;
        hold_quiet_timeout("IDLE after the time-out", IDLE, 2 * IDLE_ENTRY_TIMEOUT);
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no wake after the idle entry time-out");
    endtask

    // held with timeout set and nothing else changing
    task automatic hold_quiet_timeout(input string when, input logic [3:0] held, input int cycles);
        logic [15:0] status;
        bit          ok = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            poll(status);
            if (state_of(status) != held || status[7] !== 1'b1 || status[8] !== 1'b0
                || park !== 1'b1)
                ok = 1'b0;
        end
        check(ok, {when, ": state, flags or park moved"});
    endtask

    // mission, idle, then CTRL.idle cleared with the monitor kept stopped, so WAKE waits
    task automatic wake_with_monitor_stopped(output int code_pu, output int code_pd);
        int cycles, lead;
        bit reached;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        enter_idle("idle", lead);
        ckmon_kept_stopped = 1'b1;
        write_register(CTRL, 16'd0);
        wait_state(WAKE, 4, reached, cycles);
        check(reached, "no WAKE after CTRL.idle cleared");
    endtask

    // monitor not restarting at wake: time-out, stays parked in WAKE
    task automatic case_timeout_wake();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] status;
        wake_with_monitor_stopped(code_pu, code_pd);
        for (cycles = 1; cycles <= WAKE_TIMEOUT + 4; cycles++) begin
            poll(status);
            if (status[7] === 1'b1) break;
        end
        check(status[7] === 1'b1, "STATUS.timeout not set in WAKE");
        check(cycles == WAKE_TIMEOUT, $sformatf("timeout %0d cycles after WAKE, %0d expected",
                                                cycles, WAKE_TIMEOUT));
        check(ck_en === 1'b1, "ck_en low in WAKE");
        hold_quiet_timeout("WAKE after the time-out", WAKE, 3 * WAKE_TIMEOUT);
        ckmon_kept_stopped = 1'b0;
        wait_state(MISSION, 4 * WAKE_TIMEOUT, reached, cycles);
        if (reached) note("with the monitor back, the lane went on to MISSION");
        else note("with the monitor back, the lane stayed in WAKE");
    endtask

    // word clock stopped in mission, low and then high: time-out and park while stopped,
    // park released when it returns, the flag kept until start
    task automatic case_timeout_wclk();
        int          code_pu, code_pd, cycles;
        logic [15:0] status;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int level = 0; level < 2; level++) begin
            @(negedge ck312);
            wclk_stop_level = level;
            wclk_stopped = 1'b1;
            for (cycles = 1; cycles <= 2 * MISSION_TIMEOUT; cycles++) begin
                poll(status);
                if (park === 1'b1) break;
            end
            check(park === 1'b1, $sformatf("not parked with wclk_ret stopped %0d", level));
            result($sformatf("park_after_stop_%0d_cycles", level), cycles);
            check(cycles >= MISSION_TIMEOUT && cycles <= MISSION_TIMEOUT + 5,
                  $sformatf("parked %0d cycles after wclk_ret stopped, %0d to %0d expected",
                            cycles, MISSION_TIMEOUT, MISSION_TIMEOUT + 5));
            poll(status);
            check(status[7] === 1'b1 && state_of(status) == MISSION,
                  $sformatf("state %0d, timeout %b with wclk_ret stopped", state_of(status), status[7]));
            hold_quiet_timeout("wclk_ret stopped", MISSION, 2 * MISSION_TIMEOUT);
            wclk_stopped = 1'b0;
            for (cycles = 1; cycles <= 8; cycles++) begin
                poll(status);
                if (park === 1'b0) break;
            end
            check(park === 1'b0, "still parked after wclk_ret returned");
            poll(status);
            check(state_of(status) == MISSION && status[7] === 1'b1,
                  $sformatf("state %0d, timeout %b after wclk_ret returned", state_of(status), status[7]));
            check(ck_en === 1'b1 && ~pub === 5'(code_pu) && pd === 5'(code_pd),
                  "clock or codes moved with the word clock");
        end
        write_register(CTRL, START);
        reach_mission("start after the time-out", code_pu, code_pd);
    endtask

    // PRBS run length: back to mission after exactly len x 128 cycles, count frozen there
    task automatic case_timeout_prbs();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] at_end, later;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(CTRL, {8'(RUN_PRBS_LENGTH), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no PRBS after start");
        wait_state(MISSION, 2 * RUN_PRBS_LENGTH * PRBS_UNIT, reached, cycles);
        check(reached && cycles == RUN_PRBS_LENGTH * PRBS_UNIT,
              $sformatf("PRBS lasted %0d cycles, %0d expected", cycles, RUN_PRBS_LENGTH * PRBS_UNIT));
        check(park === 1'b0, "parked after the PRBS run");
        read_register(PRBS_ERR, at_end);
        repeat (4) begin
            repeat (5) @(negedge ck312);
            lb8_flip = 8'hFF;
            @(negedge ck312);
            lb8_flip = 8'h00;
        end
        repeat (8) @(negedge ck312);
        read_register(PRBS_ERR, later);
        check(at_end === 16'd0 && later === at_end,
              $sformatf("PRBS_ERR %0d at the end, %0d after errors in mission", at_end, later));
    endtask

    // cycles in PRBS from its first one, a negedge into the run; CTRL is written at cycle
    // write_at of the run when that is positive
    task automatic time_prbs_run(input int write_at, input logic [15:0] control, input int limit,
                                 output int cycles);
        cycles = 0;
        while (dut.state === PRBS && cycles < limit) begin
            cycles++;
            if (cycles == write_at) begin
                reg_addr  = CTRL;
                reg_wdata = control;
                reg_we    = 1'b1;
            end else if (write_at > 0 && cycles == write_at + 1) begin
                reg_we    = 1'b0;
                reg_wdata = 16'd0;
                reg_addr  = STATUS;
            end
            @(negedge ck312);
        end
    endtask

    // CTRL.prbs_len written during a run: the run keeps the length it started with, and the
    // next run takes the new one
    task automatic case_prbs_length(input bit shorter);
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] status, data;
        int          first = shorter ? 8 : 2;
        int          second = shorter ? 4 : 8;
        int          write_at = shorter ? 600 : 100;
        int          limit = 4 * 8 * PRBS_UNIT;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(CTRL, {8'(first), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no PRBS after start");
        time_prbs_run(write_at, {8'(second), 8'd0} | PRBS_ON, limit, cycles);
        result("first_run_cycles", cycles);
        if (cycles >= limit) begin
            check(1'b0, $sformatf("with prbs_len %0d written at cycle %0d, the run of length %0d never ended (%0d cycles)",
                                  second, write_at, first, cycles));
            return;
        end
        check(cycles == first * PRBS_UNIT,
              $sformatf("with prbs_len %0d written at cycle %0d, the run of length %0d lasted %0d cycles, %0d expected",
                        second, write_at, first, cycles, first * PRBS_UNIT));
        poll(status);
        check(state_of(status) == MISSION && status[7] === 1'b0 && park === 1'b0,
              $sformatf("state %0d, timeout %b, park %b after the run", state_of(status),
                        status[7], park));
        read_register(CTRL, data);
        check(data[15:8] == 8'(second), $sformatf("CTRL %h after the run, prbs_len %0d written",
                                                  data, second));

        write_register(CTRL, {8'(second), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no second PRBS run");
        time_prbs_run(0, 16'd0, limit, cycles);
        result("second_run_cycles", cycles);
        check(cycles == second * PRBS_UNIT,
              $sformatf("the next run lasted %0d cycles, %0d expected", cycles,
                        second * PRBS_UNIT));
        read_register(PRBS_ERR, data);
        check(data === 16'd0 && dut.prbs_locked === 1'b1,
              $sformatf("PRBS_ERR %0d, locked %b after the next run", data, dut.prbs_locked));
    endtask

    // follows the state from a negedge until MISSION after a new BIAS; park must stay high
    // until then, and an FFE_LOAD that ends before that BIAS must go on to it
    task automatic follow_restart(input string when, input int limit, output bit reached);
        logic [3:0] previous = dut.state;
        logic [3:0] after_load = RESET;
        int         bias_entries = 0, cycles = 0, bias_at = -1;
        bit         unparked = 1'b0;
        reached = 1'b0;
        while (!reached && cycles < limit) begin
            @(negedge ck312);
            cycles++;
            if (dut.state === BIAS && previous !== BIAS) begin
                bias_entries++;
                bias_at = cycles;
            end
            if (previous === FFE_LOAD && dut.state !== FFE_LOAD && after_load == RESET
                && bias_entries == (dut.state === BIAS ? 1 : 0))
                after_load = dut.state;
            reached = dut.state === MISSION && bias_entries > 0;
            if (!reached && park !== 1'b1) unparked = 1'b1;
            previous = dut.state;
        end
        check(reached, $sformatf("%s: no MISSION after a new BIAS within %0d cycles", when, limit));
        check(!unparked, {when, ": park fell before the new calibration ended"});
        check(bias_entries == 1, $sformatf("%s: %0d entries into BIAS", when, bias_entries));
        if (after_load != RESET)
            check(after_load == BIAS, $sformatf("%s: FFE_LOAD went on to state %0d, not BIAS",
                                                when, after_load));
        if (reached)
            check(cycles - bias_at == CAL_CYCLES,
                  $sformatf("%s: %0d cycles from BIAS to MISSION, %0d expected", when,
                            cycles - bias_at, CAL_CYCLES));
    endtask

    // CTRL.start during calibration: the search and the load end, then a new BIAS, parked
    task automatic case_start_during_cal();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] data;
        power_up();
        wait_state(CAL, START_LIMIT, reached, cycles);
        check(reached, "no CAL from reset");
        repeat (FRAME) @(negedge ck312);
        write_register(CTRL, START);
        follow_restart("start in CAL", 2 * START_LIMIT, reached);
        reach_mission("after the start in CAL", code_pu, code_pd);
        judge_search("after the start in CAL", 1'b1, 1.0, code_pu, reg_flag(5), 1'b1);
        judge_search("after the start in CAL", 1'b0, 1.0, code_pd, reg_flag(6), 1'b1);
        read_register(CTRL, data);
        check(data[0] === 1'b0, "CTRL.start still set in MISSION");
    endtask

    // time of the last rise of park and fall of ck_en
    realtime park_rose_ns = -1.0;
    realtime ck_en_fell_ns = -1.0;
    always @(posedge park) park_rose_ns = $realtime;
    always @(negedge ck_en) ck_en_fell_ns = $realtime;

    // idle entry from mission: ck_en falls a ck312 cycle or more after park rises
    task automatic case_idle_park_lead();
        int  code_pu, code_pd, cycles, lead;
        bit  reached;
        real lead_ns;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        enter_idle("idle", lead);
        lead_ns = ck_en_fell_ns - park_rose_ns;
        result("park_lead_cycles", lead);
        result("park_lead_ns", lead_ns);
        check(park_rose_ns > 0.0 && ck_en_fell_ns > 0.0 && lead_ns > CK312_NS - 0.01,
              $sformatf("park rose at %0.2f ns and ck_en fell at %0.2f ns", park_rose_ns,
                        ck_en_fell_ns));
        check(park === 1'b1 && ck_en === 1'b0, $sformatf("park %b, ck_en %b in IDLE", park, ck_en));
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no wake");
    endtask

    // wake timed out with the monitor stopped: CTRL.start recalibrates with no reset
    task automatic case_restart_after_wake();
        int          code_pu, code_pd, cycles, lead;
        bit          reached;
        logic [15:0] status;
        wake_with_monitor_stopped(code_pu, code_pd);
        repeat (WAKE_TIMEOUT + 8) @(negedge ck312);
        poll(status);
        check(state_of(status) == WAKE && status[7] === 1'b1 && park === 1'b1,
              $sformatf("state %0d, timeout %b, park %b before the start", state_of(status),
                        status[7], park));

        write_register(CTRL, START);
        follow_restart("start after the wake time-out", START_LIMIT, reached);
        reach_mission("start after the wake time-out", code_pu, code_pd);
        judge_search("start after the wake time-out", 1'b1, 1.0, code_pu, reg_flag(5), 1'b1);
        judge_search("start after the wake time-out", 1'b0, 1.0, code_pd, reg_flag(6), 1'b1);

        // the monitor back, idle and wake work again
        ckmon_kept_stopped = 1'b0;
        repeat (8) @(negedge ck312);
        enter_idle("idle after the restart", lead);
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no wake after the restart");
    endtask

    // a long idle sets codes_stale at 2^20 cycles and nothing else
    task automatic case_long_idle();
        int          code_pu, code_pd, cycles, lead;
        bit          reached;
        logic [15:0] status, data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        enter_idle("idle", lead);
        repeat (IDLE_COUNT - 2) @(negedge ck312);
        poll(status);
        check(status[8] === 1'b0, "codes_stale before 2^20 cycles");
        poll(status);
        check(status[8] === 1'b1, "codes_stale not set after 2^20 cycles in IDLE");
        check(status[7] === 1'b0 && state_of(status) == IDLE,
              $sformatf("state %0d, timeout %b after a long idle", state_of(status), status[7]));
        check(park === 1'b1 && ck_en === 1'b0, "park or ck_en moved in a long idle");
        read_register(PU_CODE, data);
        check(data[4:0] == code_pu, "PU_CODE changed in a long idle");
        read_register(PD_CODE, data);
        check(data[4:0] == code_pd, "PD_CODE changed in a long idle");
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no wake after a long idle");
        poll(status);
        check(status[8] === 1'b1 && status[7] === 1'b0, "codes_stale cleared or timeout set by wake");
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "codes changed over a long idle");
        write_register(CTRL, START);
        reach_mission("start after a long idle", code_pu, code_pd);
    endtask

    // reset asserted in every state, mid-cycle
    task automatic reset_in(input logic [3:0] wanted);
        int          code_pu, code_pd, cycles, lead;
        bit          reached;
        logic [15:0] status;
        string       when = $sformatf("reset in state %0d", wanted);

        // get there
        case (wanted)
            RESET: begin
                repeat (4) @(negedge ck312);
            end
            BIAS, CAL, FFE_LOAD: begin
                wait_state(wanted, START_LIMIT, reached, cycles);
                check(reached, {when, ": state not reached"});
                if (wanted != FFE_LOAD) repeat (20) @(negedge ck312);
            end
            MISSION: begin
                reach_mission(when, code_pu, code_pd);
                repeat (20) @(negedge ck312);
            end
            PRBS: begin
                reach_mission(when, code_pu, code_pd);
                write_register(CTRL, 16'h0400 | PRBS_ON | START);
                wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
                check(reached, {when, ": state not reached"});
                repeat (20) @(negedge ck312);
            end
            IDLE_ENTRY, IDLE: begin
                reach_mission(when, code_pu, code_pd);
                write_register(CTRL, IDLE_ON);
                wait_state(wanted, IDLE_ENTRY_TIMEOUT, reached, cycles);
                check(reached, {when, ": state not reached"});
                if (wanted == IDLE) repeat (20) @(negedge ck312);
            end
            WAKE: begin
                reach_mission(when, code_pu, code_pd);
                enter_idle(when, lead);
                write_register(CTRL, 16'd0);
                wait_state(WAKE, 8, reached, cycles);
                check(reached, {when, ": state not reached"});
            end
            HALT: begin
                hold_valid_pd = 1'b1;
                wait_state(HALT, START_LIMIT, reached, cycles);
                check(reached, {when, ": state not reached"});
                hold_valid_pd = 1'b0;
                repeat (4) @(negedge ck312);
            end
        endcase
        poll(status);
        check(state_of(status) == wanted, $sformatf("%s: in state %0d", when, state_of(status)));

        // a changed FFE setting must go back to its reset value
        write_register(FFE, ffe_word(4, 13));
        check(post_sel === post_select(13) && pre_sel === pre_select(4),
              $sformatf("%s: post_sel %b pre_sel %b after writing h_pre 4, h_post 13", when,
                        post_sel, pre_sel));
        #(CK312_NS / 4);
        rstb = 1'b0;
        #0.2;
        check(state_of(reg_rdata) == RESET && reg_rdata[15:4] == 12'd0,
              $sformatf("%s: STATUS %h in reset", when, reg_rdata));
        check(park === 1'b1 && cal_en === 1'b0 && cal_rst === 1'b1
              && {cal_win1, cal_win2, cal_clk} === 3'b000,
              $sformatf("%s: park %b cal_en %b cal_rst %b windows %b%b%b", when, park, cal_en,
                        cal_rst, cal_win1, cal_win2, cal_clk));
        check(pub === ~5'd16 && pd === 5'd16 && rep_pub === ~5'd16 && rep_pd === 5'd16
              && rep_halfb === 1'b1 && rep_half === 1'b0,
              $sformatf("%s: codes pub %b pd %b rep %b %b half %b %b", when, pub, pd, rep_pub,
                        rep_pd, rep_halfb, rep_half));
        check(post_sel === post_select(8) && pre_sel === pre_select(0) && d8 === 8'h00
              && wclk === 1'b0,
              $sformatf("%s: post_sel %b pre_sel %b d8 %h wclk %b", when, post_sel, pre_sel, d8,
                        wclk));
        repeat (3) @(negedge ck312);
        rstb = 1'b1;
        reach_mission({when, ", after release"}, code_pu, code_pd);
        judge_search({when, ", after release"}, 1'b1, 1.0, code_pu, reg_flag(5), 1'b0);
        judge_search({when, ", after release"}, 1'b0, 1.0, code_pd, reg_flag(6), 1'b0);
        check(post_sel === post_select(8) && pre_sel === pre_select(0),
              $sformatf("%s: post_sel %b pre_sel %b after release", when, post_sel, pre_sel));
    endtask

    task automatic case_reset_states();
        power_up();
        for (int s = RESET; s <= HALT; s++) begin
            if (s != RESET) begin
                #(CK312_NS / 4);
                rstb = 1'b0;
                repeat (2) @(negedge ck312);
                rstb = 1'b1;
            end
            reset_in(4'(s));
        end
    endtask

    // CTRL.idle during calibration: the search ends and its codes are loaded, then idle
    task automatic case_idle_during_cal();
        int          code_pu, code_pd, cycles;
        bit          reached, early = 1'b0, unparked = 1'b0;
        logic [15:0] status, data;
        power_up();
        wait_state(CAL, START_LIMIT, reached, cycles);
        check(reached, "no CAL from reset");
        repeat (FRAME) @(negedge ck312);
        write_register(CTRL, IDLE_ON);
        cycles = 0;
        do begin
            poll(status);
            cycles++;
            if (ck_en !== 1'b1 && status[4] !== 1'b1) early = 1'b1;
            if (park === 1'b0) unparked = 1'b1;
        end while (state_of(status) != IDLE && cycles < START_LIMIT);
        check(state_of(status) == IDLE, "no IDLE after CTRL.idle in CAL");
        check(!early, "ck_en fell before the search ended");
        check(status[4] === 1'b1 && status[7] === 1'b0,
              $sformatf("cal_done %b, timeout %b in IDLE", status[4], status[7]));
        read_register(PU_CODE, data);
        code_pu = data[4:0];
        read_register(PD_CODE, data);
        code_pd = data[4:0];
        judge_search("idle during CAL", 1'b1, 1.0, code_pu, reg_flag(5), 1'b1);
        judge_search("idle during CAL", 1'b0, 1.0, code_pd, reg_flag(6), 1'b1);
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "driver codes not loaded before idle");
        check(!unparked, "park fell on the way from FFE_LOAD to IDLE_ENTRY");
        write_register(CTRL, 16'd0);
        wait_state(MISSION, WAKE_TIMEOUT, reached, cycles);
        check(reached, "no wake");
    endtask

    // wake: ck_en up, park released two ck312 cycles after the synchronised monitor runs
    task automatic case_wake();
        int          code_pu, code_pd, cycles, running_at, park_at, lead;
        logic [15:0] status;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        enter_idle("idle", lead);
        repeat (20) @(negedge ck312);
        check(dut.ckmon_running === 1'b0, "monitor reads running in IDLE");
        write_register(CTRL, 16'd0);
        running_at = -1;
        park_at = -1;
        for (cycles = 0; cycles < 2 * WAKE_TIMEOUT && park_at < 0; cycles++) begin
            poll(status);
            if (running_at < 0 && dut.ckmon_running === 1'b1) running_at = cycles;
            if (park === 1'b0) park_at = cycles;
        end
        check(running_at >= 0 && park_at >= 0, "monitor or park release never seen");
        result("park_after_monitor_cycles", park_at - running_at);
        check(park_at - running_at == WAKE_SETTLE,
              $sformatf("park released %0d cycles after the monitor ran, %0d expected",
                        park_at - running_at, WAKE_SETTLE));
        poll(status);
        check(state_of(status) == MISSION && status[8:7] == 2'b00 && ck_en === 1'b1,
              $sformatf("state %0d, flags %b, ck_en %b after wake", state_of(status), status[8:7], ck_en));
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "codes changed over idle and wake");
    endtask

    // every FFE setting in mission, and one during calibration
    task automatic case_ffe();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int h = 0; h < 16; h++) begin
            logic [7:0] previous = post_sel;
            @(negedge ck312);
            reg_addr = FFE;
            reg_wdata = 16'(h);
            reg_we = 1'b1;
            @(posedge ck312);
            check(post_sel === previous, $sformatf("h %0d: post_sel moved before the clock edge", h));
            @(negedge ck312);
            reg_we = 1'b0;
            reg_addr = STATUS;
            check(post_sel === post_select(h),
                  $sformatf("h %0d: post_sel %b, expected %b", h, post_sel, post_select(h)));
            check(pre_sel === pre_select(0), $sformatf("h %0d: pre_sel %b", h, pre_sel));
            read_register(FFE, data);
            check(data === 16'(h), $sformatf("h %0d: FFE reads %h", h, data));
        end
        write_register(CTRL, START);
        wait_state(CAL, BIAS_COUNT + 8, reached, cycles);
        write_register(FFE, 16'd5);
        check(post_sel === post_select(5), $sformatf("h 5 in CAL: post_sel %b", post_sel));
        reach_mission("after start", code_pu, code_pd);
        check(post_sel === post_select(5), "FFE setting lost over calibration");
    endtask

    // out-of-range and read-only writes, unused addresses, override, start self-clear
    task automatic case_registers();
        int          code_pu, code_pd;
        logic [15:0] data, status;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(FFE, 16'd3);

        // a bit outside the fields: ignored
        write_register(FFE, 16'h0103);
        read_register(FFE, data);
        check(data === 16'd3 && post_sel === post_select(3) && pre_sel === pre_select(0),
              $sformatf("FFE %h after an out-of-range write", data));
        write_register(FFE, 16'h8000);
        read_register(FFE, data);
        check(data === 16'd3, $sformatf("FFE %h after a write of bit 15", data));
        write_register(CTRL, 16'h0022);
        read_register(CTRL, data);
        check(data === 16'd0, $sformatf("CTRL %h after an out-of-range write", data));
        repeat (IDLE_ENTRY_TIMEOUT) @(negedge ck312);
        poll(status);
        check(state_of(status) == MISSION, "an out-of-range CTRL write took effect");
        write_register(CTRL, 16'h00E0);
        read_register(CTRL, data);
        check(data === 16'd0, $sformatf("CTRL %h after a write of bits 7 to 5", data));
        write_register(PU_CODE, 16'h0020);
        write_register(PD_CODE, 16'h0035);
        read_register(PU_CODE, data);
        check(data === 16'(code_pu), $sformatf("PU_CODE %h after an out-of-range write", data));
        read_register(PD_CODE, data);
        check(data === 16'(code_pd), $sformatf("PD_CODE %h after an out-of-range write", data));

        // read-only registers and unused addresses
        read_register(STATUS, status);
        write_register(STATUS, 16'h01F0);
        read_register(STATUS, data);
        check(data === status, $sformatf("STATUS %h after a write, %h before", data, status));
        write_register(PRBS_ERR, 16'h1234);
        read_register(PRBS_ERR, data);
        check(data === 16'd0, $sformatf("PRBS_ERR %h after a write", data));
        for (int address = 6; address < 8; address++) begin
            write_register(3'(address), 16'hFFFF);
            read_register(3'(address), data);
            check(data === 16'd0, $sformatf("address %0d reads %h", address, data));
        end

        // override: the written codes drive while it is set
        write_register(PU_CODE, 16'd5);
        write_register(PD_CODE, 16'd27);
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "written codes used without override");
        write_register(CTRL, OVERRIDE);
        @(negedge ck312);
        check(~pub === 5'd5 && pd === 5'd27, $sformatf("override: pub %b pd %b", pub, pd));
        read_register(PU_CODE, data);
        check(data === 16'd5, $sformatf("override: PU_CODE reads %h", data));
        read_register(PD_CODE, data);
        check(data === 16'd27, $sformatf("override: PD_CODE reads %h", data));
        read_register(CTRL, data);
        check(data === OVERRIDE, $sformatf("CTRL reads %h with override", data));
        write_register(CTRL, 16'd0);
        @(negedge ck312);
        check(~pub === 5'(code_pu) && pd === 5'(code_pd), "codes not back after override");

        // the run length reads back
        write_register(CTRL, 16'hA500);
        read_register(CTRL, data);
        check(data === 16'hA500, $sformatf("CTRL reads %h after a write of a500", data));
        write_register(CTRL, 16'd0);

        // start clears itself once taken
        write_register(CTRL, START);
        read_register(CTRL, data);
        check(data[0] === 1'b0, "CTRL.start still set after it was taken");
        reach_mission("after start", code_pu, code_pd);
    endtask

    // one FFE write in mission; moved is set when a select changed before the clock edge
    task automatic write_ffe_at_edge(input logic [15:0] data, output bit moved);
        logic [7:0] post_before = post_sel;
        logic [4:0] pre_before = pre_sel;
        @(negedge ck312);
        reg_addr = FFE;
        reg_wdata = data;
        reg_we = 1'b1;
        @(posedge ck312);
        moved = post_sel !== post_before || pre_sel !== pre_before;
        @(negedge ck312);
        reg_we = 1'b0;
        reg_wdata = 16'd0;
        reg_addr = STATUS;
    endtask

    // every valid (h_pre, h_post) in mission, the selects placed on the slice row
    task automatic case_ffe_pairs();
        int          code_pu, code_pd, pairs = 0, faults = 0;
        bit          moved;
        logic [15:0] data;
        string       fault;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int h_pre = 0; h_pre < 16; h_pre++) begin
            for (int h_post = 0; h_post < 16; h_post++) begin
                if (!ffe_valid(h_pre, h_post)) continue;
                pairs++;
                write_ffe_at_edge(ffe_word(h_pre, h_post), moved);
                read_register(FFE, data);
                fault = row_fault(post_sel, pre_sel, h_pre, h_post);
                if (fault == "" && moved) fault = "a select moved before the clock edge";
                if (fault == "" && (post_sel !== post_select(h_post) || pre_sel !== pre_select(h_pre)))
                    fault = $sformatf("post_sel %b pre_sel %b, expected %b %b", post_sel, pre_sel,
                                      post_select(h_post), pre_select(h_pre));
                if (fault == "" && data !== ffe_word(h_pre, h_post))
                    fault = $sformatf("FFE reads %h", data);
                if (fault != "") faults++;
                check(fault == "", $sformatf("h_pre %0d h_post %0d: %s", h_pre, h_post, fault));
            end
        end
        result("valid_pairs", pairs);
        result("row_faults", faults);
        check(pairs == VALID_PAIRS, $sformatf("%0d valid settings written, %0d expected", pairs,
                                              VALID_PAIRS));
    endtask

    // every invalid (h_pre, h_post) from the reset setting and from h_pre 8, h_post 12:
    // both fields and both selects held
    task automatic case_ffe_invalid();
        int          code_pu, code_pd, tried = 0;
        int          base_pre [2] = '{0, 8};
        int          base_post [2] = '{8, 12};
        logic [15:0] data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        for (int base = 0; base < 2; base++) begin
            if (base > 0) write_register(FFE, ffe_word(base_pre[base], base_post[base]));
            read_register(FFE, data);
            check(data === ffe_word(base_pre[base], base_post[base]),
                  $sformatf("FFE %h before the invalid writes", data));
            for (int h_pre = 0; h_pre < 16; h_pre++) begin
                for (int h_post = 0; h_post < 16; h_post++) begin
                    if (ffe_valid(h_pre, h_post)) continue;
                    tried++;
                    write_register(FFE, ffe_word(h_pre, h_post));
                    read_register(FFE, data);
                    check(data === ffe_word(base_pre[base], base_post[base])
                          && post_sel === post_select(base_post[base])
                          && pre_sel === pre_select(base_pre[base]),
                          $sformatf("h_pre %0d h_post %0d written over %0d, %0d: FFE %h, post_sel %b, pre_sel %b",
                                    h_pre, h_post, base_pre[base], base_post[base], data,
                                    post_sel, pre_sel));
                end
            end
        end
        result("invalid_writes", tried);
        check(tried == 2 * INVALID_PAIRS, $sformatf("%0d invalid writes, %0d expected", tried,
                                                    2 * INVALID_PAIRS));
    endtask

    // FFE writes in mission: the selects follow at the next edge, and for longer than the
    // watchdog after each write the lane stays in MISSION, unparked, with no time-out
    task automatic case_ffe_mission();
        int          code_pu, code_pd, bad;
        int          setting_pre [5] = '{2, 8, 0, 5, 0};
        int          setting_post [5] = '{8, 12, 0, 15, 8};
        bit          moved;
        logic [15:0] status;
        logic [4:0]  first_pub, first_pd;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        first_pub = pub;
        first_pd = pd;
        for (int k = 0; k < 5; k++) begin
            string when = $sformatf("h_pre %0d h_post %0d", setting_pre[k], setting_post[k]);
            write_ffe_at_edge(ffe_word(setting_pre[k], setting_post[k]), moved);
            check(!moved, {when, ": a select moved before the clock edge"});
            check(post_sel === post_select(setting_post[k]) && pre_sel === pre_select(setting_pre[k]),
                  $sformatf("%s: post_sel %b pre_sel %b at the next edge", when, post_sel, pre_sel));
            bad = 0;
            for (int cycles = 0; cycles < MISSION_TIMEOUT + 8; cycles++) begin
                poll(status);
                if (state_of(status) != MISSION || status[8:7] !== 2'b00 || park !== 1'b0
                    || ck_en !== 1'b1 || pub !== first_pub || pd !== first_pd
                    || post_sel !== post_select(setting_post[k])
                    || pre_sel !== pre_select(setting_pre[k])) begin
                    if (bad == 0)
                        check(1'b0, $sformatf("%s: cycle %0d state %0d timeout %b codes_stale %b park %b ck_en %b selects %b %b",
                                              when, cycles, state_of(status), status[7],
                                              status[8], park, ck_en, post_sel, pre_sel));
                    bad++;
                end
            end
            if (bad == 0) check(1'b1, when);
        end
    endtask

    // d8 against the PRBS polynomial, bit by bit: bit n = bit n-a ^ bit n-b
    bit         pattern_watch = 1'b0;
    int         pattern_a, pattern_b;
    logic [15:0] pattern_history;
    int         pattern_bits = 0;
    int         pattern_errors = 0;

    // Only bytes sent in PRBS count, and STATUS stays addressed through a run.
    always @(negedge ck312) begin
        if (pattern_watch && reg_addr == STATUS && reg_rdata[3:0] == PRBS) begin
            for (int i = 0; i < 8; i++) begin
                if (pattern_bits >= 16
                    && d8[i] !== (pattern_history[pattern_a - 1] ^ pattern_history[pattern_b - 1]))
                    pattern_errors++;
                pattern_history = {pattern_history[14:0], d8[i]};
                pattern_bits++;
            end
        end
    end

    // flips one byte of lb8 as tx_digital samples it
    task automatic inject_byte(input logic [7:0] mask, inout int injected);
        lb8_flip = mask;
        injected += $countones(mask);
        @(negedge ck312);
        lb8_flip = 8'h00;
    endtask

    // PRBS run through the model; flips are injected into lb8 after the checker has locked
    task automatic case_prbs(input bit long, input bit inject);
        int          code_pu, code_pd, cycles, injected = 0, length;
        bit          reached;
        logic [15:0] data;
        length = inject ? 2 : 8;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(CTRL, {8'(length), 8'd0} | (long ? LONG : 16'd0) | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no PRBS after start");
        pattern_a = long ? 15 : 7;
        pattern_b = long ? 14 : 6;
        pattern_watch = 1'b1;
        // one bit, two bits, a whole byte, then one bit in two bytes running
        if (inject) begin
            repeat (64) @(negedge ck312);
            inject_byte(8'h01, injected);
            repeat (10) @(negedge ck312);
            inject_byte(8'h81, injected);
            repeat (10) @(negedge ck312);
            inject_byte(8'hFF, injected);
            repeat (10) @(negedge ck312);
            inject_byte(8'h10, injected);
            inject_byte(8'h10, injected);
        end
        wait_state(MISSION, length * PRBS_UNIT + 8, reached, cycles);
        pattern_watch = 1'b0;
        check(reached, "no MISSION after the run");
        read_register(PRBS_ERR, data);
        result("errors", data);
        result("injected", injected);
        result("bits_sent", pattern_bits);
        check(data == injected, $sformatf("PRBS_ERR %0d, %0d injected", data, injected));
        check(dut.prbs_locked === 1'b1, "the checker never locked");
        check(pattern_errors == 0, $sformatf("d8 breaks the PRBS%0d polynomial at %0d bits",
                                             long ? 15 : 7, pattern_errors));
        check(pattern_bits >= 8 * (length * PRBS_UNIT - 2), $sformatf("only %0d bits sent", pattern_bits));
    endtask

    // every byte flipped after lock: the count stops at 0xFFFF; a new run clears it
    task automatic case_prbs_saturate();
        int          code_pu, code_pd, cycles;
        bit          reached;
        logic [15:0] data;
        power_up();
        reach_mission("from reset", code_pu, code_pd);
        write_register(CTRL, {8'(SATURATE_PRBS_LENGTH), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no PRBS after start");
        repeat (64) @(negedge ck312);
        lb8_flip = 8'hFF;
        wait_state(MISSION, SATURATE_PRBS_LENGTH * PRBS_UNIT, reached, cycles);
        lb8_flip = 8'h00;
        check(reached, "no MISSION after the run");
        read_register(PRBS_ERR, data);
        check(data === 16'hFFFF, $sformatf("PRBS_ERR %h after %0d flipped bytes", data,
                                           SATURATE_PRBS_LENGTH * PRBS_UNIT - 64));
        write_register(CTRL, {8'(RUN_PRBS_LENGTH), 8'd0} | PRBS_ON | START);
        wait_state(PRBS, CAL_CYCLES + 16, reached, cycles);
        check(reached, "no second PRBS run");
        wait_state(MISSION, RUN_PRBS_LENGTH * PRBS_UNIT + 8, reached, cycles);
        read_register(PRBS_ERR, data);
        check(data === 16'd0, $sformatf("PRBS_ERR %h after a clean run that followed", data));
    endtask

    initial begin
        string name;
        if (!$value$plusargs("case=%s", name)) name = "";
        case_name = name;
        $display("logic_start %s", case_name);
        cycle_limit = 40000;
`ifdef LONG_IDLE
        if (name != "long_idle") begin
            check(1'b0, "the image without the link model runs the long idle alone");
            finish_case();
        end
`endif
        if (name == "power_up") case_power_up();
        else if (name == "state_counts") case_state_counts();
        else if (name == "cal_nominal") case_cal_nominal();
        else if (name == "round_sweep") case_round_sweep();
        else if (name == "reach_inside") case_reach(1'b0);
        else if (name == "reach_outside") case_reach(1'b1);
        else if (name == "verify_reversed") case_verify_reversed();
        else if (name == "flag_pu_high") case_flag(1'b1, 1'b1);
        else if (name == "flag_pu_low") case_flag(1'b1, 1'b0);
        else if (name == "flag_pd_high") case_flag(1'b0, 1'b1);
        else if (name == "flag_pd_low") case_flag(1'b0, 1'b0);
        else if (name == "hold_mission") case_hold_mission();
        else if (name == "hold_prbs") case_hold_prbs();
        else if (name == "hold_idle") case_hold_idle();
        else if (name == "timeout_valid_pu") case_timeout_valid(1'b1);
        else if (name == "timeout_valid_pd") case_timeout_valid(1'b0);
        else if (name == "timeout_idle_entry") case_timeout_idle_entry();
        else if (name == "timeout_wake") case_timeout_wake();
        else if (name == "timeout_wclk") case_timeout_wclk();
        else if (name == "timeout_prbs") case_timeout_prbs();
        else if (name == "prbs_length_shorter") case_prbs_length(1'b1);
        else if (name == "prbs_length_longer") case_prbs_length(1'b0);
        else if (name == "start_during_cal") case_start_during_cal();
        else if (name == "idle_park_lead") case_idle_park_lead();
        else if (name == "restart_after_wake") case_restart_after_wake();
        else if (name == "long_idle") begin
            cycle_limit = IDLE_COUNT + 8000;
            case_long_idle();
        end
        else if (name == "reset_states") case_reset_states();
        else if (name == "idle_during_cal") case_idle_during_cal();
        else if (name == "wake") case_wake();
        else if (name == "ffe") case_ffe();
        else if (name == "registers") case_registers();
        else if (name == "ffe_pairs") case_ffe_pairs();
        else if (name == "ffe_invalid") case_ffe_invalid();
        else if (name == "ffe_mission") case_ffe_mission();
        else if (name == "prbs7_inject") case_prbs(1'b0, 1'b1);
        else if (name == "prbs15_inject") case_prbs(1'b1, 1'b1);
        else if (name == "prbs7_clean") case_prbs(1'b0, 1'b0);
        else if (name == "prbs15_clean") case_prbs(1'b1, 1'b0);
        else if (name == "prbs_saturate") case_prbs_saturate();
        else check(1'b0, $sformatf("unknown case '%s'", name));
        finish_case();
    end

endmodule
