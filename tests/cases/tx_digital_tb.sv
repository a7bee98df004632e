// Self-checking testbench of tx_digital with ideal replicas
`timescale 1ns / 1ps

module tx_digital_tb;

    localparam real CLK_PERIOD = 3.2;

    logic        ck312 = 1'b0;
    logic        rstb;
    logic [15:0] word = 16'h0000;
    logic        wclk, wclk_ret;
    logic [7:0]  d8, lb8;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = 3'd2;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        cal_en, cal_win1, cal_win2, cal_clk, cal_rst;
    logic        cmp_pu = 1'b0, cmp_pd = 1'b0, cmp_valid_pu = 1'b0, cmp_valid_pd = 1'b0;
    logic [4:0]  rep_pub, rep_pd, pub, pd;
    logic        rep_halfb, rep_half;
    logic [7:0]  post_sel;
    logic [4:0]  pre_sel;
    logic        park, ck_en;
    logic        ckmon = 1'b0;

    tx_digital dut (
        .ck312(ck312), .rstb(rstb), .word(word), .wclk(wclk), .wclk_ret(wclk_ret), .d8(d8),
        .lb8(lb8), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .cal_en(cal_en), .cal_win1(cal_win1), .cal_win2(cal_win2),
        .cal_clk(cal_clk), .cal_rst(cal_rst), .cmp_pu(cmp_pu), .cmp_pd(cmp_pd),
        .cmp_valid_pu(cmp_valid_pu), .cmp_valid_pd(cmp_valid_pd), .rep_pub(rep_pub),
        .rep_pd(rep_pd), .rep_halfb(rep_halfb), .rep_half(rep_half), .pub(pub), .pd(pd),
        .post_sel(post_sel), .pre_sel(pre_sel), .park(park), .ck_en(ck_en), .ckmon(ckmon)
    );

    always #(CLK_PERIOD / 2) ck312 = ~ck312;

    int errors = 0;
    int checks = 0;

    task automatic expect_equal(string what, int got, int expected);
        checks++;
        if (got !== expected) begin
            $display("FAIL %s: %0d, expected %0d", what, got, expected);
            errors++;
        end
    endtask

    // Core: wclk comes back through the launch flops, while enabled
    bit core_running = 1'b1;
    always @(wclk) if (core_running) wclk_ret <= #0.7 wclk;
    initial wclk_ret = 1'b0;

    // Gated-clock monitor: one quarter-rate phase divided by 8 toggles every 6.4 ns
    bit ckmon_broken = 1'b0;
    initial forever begin
        #6.4;
        if (ck_en && !ckmon_broken) ckmon = ~ckmon;
    end

    // Ideal replicas: above the target when the code with its half leg exceeds the threshold
    real threshold_pu = 16.45, threshold_pd = 16.45;
    bit  valid_pu_enabled = 1'b1, valid_pd_enabled = 1'b1;

    always @(posedge cal_clk) begin
        cmp_valid_pu <= 1'b0;
        cmp_valid_pd <= 1'b0;
        #2.0;
        cmp_pu       <= real'(~rep_pub) + (rep_halfb ? 0.0 : 0.5) > threshold_pu;
        cmp_pd       <= real'(rep_pd) + (rep_half ? 0.5 : 0.0) > threshold_pd;
        cmp_valid_pu <= valid_pu_enabled;
        cmp_valid_pd <= valid_pd_enabled;
    end

    // Loopback with injected errors
    logic [7:0] loop_delay [4];
    logic [7:0] flip = 8'h00;
    always @(posedge ck312) begin
        loop_delay[0] <= d8;
        for (int i = 1; i < 4; i++) loop_delay[i] <= loop_delay[i - 1];
    end
    assign lb8 = loop_delay[3] ^ flip;

    // register bus
    task automatic write_register(int address, int data);
        @(negedge ck312);
        reg_we    = 1'b1;
        reg_addr  = 3'(address);
        reg_wdata = 16'(data);
        @(negedge ck312);
        reg_we    = 1'b0;
        reg_addr  = 3'd2;
    endtask

    // All registers read into regs, since a read waits for the combinational bus
    int regs [8];

    task automatic snapshot();
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.01;
            regs[address] = reg_rdata;
        end
        reg_addr = 3'd2;
    endtask

    task automatic wait_state(int wanted, int limit_cycles, string what);
        int cycles = 0;
        snapshot();
        while ((regs[2] & 15) != wanted && cycles < limit_cycles) begin
            @(negedge ck312);
            snapshot();
            cycles++;
        end
        if ((regs[2] & 15) != wanted) begin
            $display("FAIL %s: state %0d after %0d cycles, expected %0d", what, regs[2] & 15,
                     cycles, wanted);
            errors++;
        end
    endtask

    // Frame phases, sampled mid-cycle and counted from each rising edge of cal_win1
    int  frame_position = -1;
    int  frames_checked = 0;
    bit  last_win1 = 1'b0;
    int  bias_cycles = 0;
    bit  frames_ok = 1'b1;

    always @(negedge ck312) begin
        if (cal_en && !cal_win1 && frame_position < 0) bias_cycles++;
        if (cal_win1 && !last_win1) begin
            if (frame_position >= 0 && frame_position != 63) begin
                $display("FAIL frame length %0d", frame_position + 1);
                frames_ok = 1'b0;
            end
            if (frame_position < 0) begin
                $display("bias cycles %0d", bias_cycles);
                bias_cycles = 0;
            end
            frame_position = 0;
            frames_checked++;
        end else if (frame_position >= 0) begin
            frame_position++;
        end
        if (!cal_en) frame_position = -1;
        last_win1 = cal_win1;

        if (frame_position >= 0 && frame_position < 64) begin
            if (cal_win1 !== (frame_position <= 23) ||
                cal_win2 !== (frame_position >= 32 && frame_position <= 55) ||
                cal_clk !== (frame_position == 57 || frame_position == 58) ||
                cal_rst !== (frame_position >= 59)) begin
                $display("FAIL frame count %0d: win1 %b win2 %b clk %b rst %b", frame_position,
                         cal_win1, cal_win2, cal_clk, cal_rst);
                frames_ok = 1'b0;
            end
        end
    end

    // One calibration from start to mission, then the codes and flags
    task automatic calibrate(string name, real level_pu, real level_pd, int code_pu, int code_pd,
                             bit fail_pu, bit fail_pd);
        int status;
        threshold_pu = level_pu;
        threshold_pd = level_pd;
        write_register(0, 1);
        wait_state(1, 20, {name, " leaving mission"});
        wait_state(4, 2000, {name, " reaching mission"});
        status = regs[2];
        $display("CASE %s pu %0d pd %0d fail_pu %0d fail_pd %0d done %0d", name,
                 regs[3], regs[4], status >> 5 & 1, status >> 6 & 1,
                 status >> 4 & 1);
        expect_equal({name, " pull-up code"}, regs[3], code_pu);
        expect_equal({name, " pull-down code"}, regs[4], code_pd);
        expect_equal({name, " pub pin"}, 31 - pub, code_pu);
        expect_equal({name, " pd pin"}, pd, code_pd);
        expect_equal({name, " cal_done"}, status >> 4 & 1, 1);
        expect_equal({name, " cal_fail_pu"}, status >> 5 & 1, fail_pu);
        expect_equal({name, " cal_fail_pd"}, status >> 6 & 1, fail_pd);
        expect_equal({name, " timeout"}, status >> 7 & 1, 0);
        repeat (3) @(negedge ck312);
        expect_equal({name, " park in mission"}, park, 0);
    endtask

    // Data path: a word is taken on the ck312 edge where wclk falls. Its low byte is on d8 after
    // the next edge and its high byte after the one that takes the next word.
    logic [15:0] taken = '0, taken_before = '0;
    bit          watch_data = 1'b0;
    int          data_bytes = 0, data_bad = 0;

    always @(posedge ck312) begin
        if (wclk) begin
            taken_before = taken;
            taken        = word;
        end
    end

    always @(negedge ck312) begin
        if (watch_data) begin
            if (d8 !== (wclk ? taken[7:0] : taken_before[15:8])) data_bad++;
            data_bytes++;
            if (!wclk) word = {word[14:0], word[15] ^ word[13] ^ word[12] ^ word[10]};
        end
    end

    // PRBS reference: every bit against the recurrence of the earlier ones
    bit [14:0] sent_history;
    int        sent_bits = 0;
    int        sent_bad = 0;
    bit        watch_sent = 1'b0;
    bit        sent_long = 1'b0;

    always @(negedge ck312) begin
        if (watch_sent) begin
            for (int i = 0; i < 8; i++) begin
                if (sent_bits >= 15 &&
                    d8[i] !== (sent_long ? sent_history[13] ^ sent_history[14]
                                         : sent_history[5] ^ sent_history[6]))
                    sent_bad++;
                sent_history = {sent_history[13:0], d8[i]};
                sent_bits++;
            end
        end
    end

    // Bit positions of the injected errors, counted from the start of the run
    int inject_at [4];

    task automatic prbs_run(string name, bit long, int length, int expected_errors,
                            bit invert_all);
        int control, cycles;
        control = length << 8 | (long ? 8 : 0) | 4 | 1;
        write_register(0, control);
        wait_state(5, 2000, {name, " reaching PRBS"});
        sent_bits  = 0;
        sent_bad   = 0;
        sent_long  = long;
        watch_sent = 1'b1;
        cycles     = 0;
        while ((regs[2] & 15) == 5 && cycles < length * 128 + 10) begin
            @(posedge ck312);
            #0.1;
            snapshot();
            flip = invert_all && cycles >= 20 ? 8'hFF : 8'h00;
            for (int k = 0; k < 4; k++)
                if (inject_at[k] >= 0 && inject_at[k] / 8 == cycles) flip[inject_at[k] % 8] = 1'b1;
            cycles++;
        end
        flip       = 8'h00;
        watch_sent = 1'b0;
        snapshot();
        $display("CASE %s cycles %0d errors %0d locked %0d sent_bad %0d", name, cycles,
                 regs[5], regs[2] >> 9 & 1, sent_bad);
        expect_equal({name, " run length"}, cycles, length * 128);
        expect_equal({name, " back in mission"}, (regs[2] & 15), 4);
        expect_equal({name, " error count"}, regs[5], expected_errors);
        expect_equal({name, " locked"}, regs[2] >> 9 & 1, 1);
        expect_equal({name, " generator recurrence"}, sent_bad, 0);
        checks++;
        if (sent_bits < length * 128 * 8 - 16) begin
            $display("FAIL %s: only %0d bits watched", name, sent_bits);
            errors++;
        end

        // frozen once the run is over
        repeat (20) @(negedge ck312);
        snapshot();
        expect_equal({name, " frozen count"}, regs[5], expected_errors);
        write_register(0, 0);
    endtask

    initial begin
        int status;

        // Reset is driven from x after time 0, so the flops see a falling edge.
        #0.1;
        rstb = 1'b0;
        #10;
        rstb = 1'b1;

        // first calibration on its own from reset
        threshold_pu = 16.45;
        threshold_pd = 9.6;
        wait_state(1, 40, "reset to bias");
        wait_state(4, 2000, "first calibration");
        status = regs[2];
        $display("CASE reset pu %0d pd %0d fail_pu %0d fail_pd %0d done %0d", regs[3],
                 regs[4], status >> 5 & 1, status >> 6 & 1, status >> 4 & 1);
        expect_equal("reset pull-up code", regs[3], 16);
        expect_equal("reset pull-down code", regs[4], 9);
        expect_equal("reset flags", status >> 4 & 15, 1);

        // mission data, two words in before the bytes are compared
        word = 16'hACE1;
        repeat (4) @(negedge ck312);
        watch_data = 1'b1;
        repeat (40) @(negedge ck312);
        watch_data = 1'b0;
        word       = 16'h0000;
        $display("CASE data bytes %0d bad %0d", data_bytes, data_bad);
        expect_equal("data bytes on d8", data_bad, 0);

        // search results and both ends of the bank
        calibrate("middle", 5.3, 24.8, 5, 24, 0, 0);
        calibrate("top", 31.3, 0.3, 31, 0, 0, 0);
        calibrate("beyond", 31.7, -0.5, 31, 0, 1, 1);
        calibrate("low_half", 15.2, 16.9, 15, 16, 0, 0);
        expect_equal("frames in phase", frames_ok, 1);
        expect_equal("frames seen", frames_checked >= 30, 1);

        // a missing valid flag times the frame out to HALT, and start recovers
        valid_pd_enabled = 1'b0;
        write_register(0, 1);
        wait_state(9, 3000, "halt after a missing valid");
        status = regs[2];
        $display("CASE valid_missing state %0d timeout %0d park %0d", status & 15,
                 status >> 7 & 1, park);
        expect_equal("valid missing timeout", status >> 7 & 1, 1);
        expect_equal("valid missing park", park, 1);
        expect_equal("valid missing cal_en", cal_en, 0);
        valid_pd_enabled = 1'b1;
        calibrate("after_halt", 12.5, 20.5, 12, 20, 0, 0);

        // mission watchdog: park only while wclk_ret is stopped
        core_running = 1'b0;
        repeat (80) @(negedge ck312);
        snapshot();
        $display("CASE watchdog park %0d timeout %0d", park, regs[2] >> 7 & 1);
        expect_equal("watchdog park", park, 1);
        expect_equal("watchdog timeout", regs[2] >> 7 & 1, 1);
        core_running = 1'b1;
        repeat (8) @(negedge ck312);
        snapshot();
        expect_equal("watchdog release", park, 0);
        expect_equal("watchdog state", (regs[2] & 15), 4);

        // idle and wake on the gated-clock monitor
        write_register(0, 2);
        wait_state(7, 100, "idle");
        expect_equal("idle ck_en", ck_en, 0);
        expect_equal("idle park", park, 1);
        write_register(0, 0);
        wait_state(4, 100, "wake");
        expect_equal("wake park", park, 0);
        expect_equal("wake ck_en", ck_en, 1);

        // wake with a dead monitor stays parked in WAKE
        write_register(0, 2);
        wait_state(7, 100, "idle again");
        ckmon_broken = 1'b1;
        write_register(0, 0);
        repeat (100) @(negedge ck312);
        snapshot();
        $display("CASE wake_dead state %0d park %0d timeout %0d", (regs[2] & 15), park,
                 regs[2] >> 7 & 1);
        expect_equal("dead wake state", (regs[2] & 15), 8);
        expect_equal("dead wake park", park, 1);
        ckmon_broken = 1'b0;
        wait_state(4, 100, "late wake");

        // PRBS7 and PRBS15 with known errors, and the saturating count
        inject_at = '{323, 800, 807, 1203};
        prbs_run("prbs7", 0, 2, 4, 0);
        inject_at = '{400, 1001, 1802, -1};
        prbs_run("prbs15", 1, 2, 3, 0);
        inject_at = '{-1, -1, -1, -1};
        prbs_run("saturate", 0, 66, 65535, 1);

        // registers
        write_register(1, 5);
        snapshot();
        expect_equal("FFE h", regs[1], 5);
        expect_equal("post_sel for h = 5", post_sel, 8'b1000_0011);
        expect_equal("pre_sel for h_pre = 0", pre_sel, 5'b0_0000);
        write_register(1, 16'h0100);
        snapshot();
        expect_equal("FFE out of range", regs[1], 5);
        write_register(1, 16'h0035);
        snapshot();
        expect_equal("FFE h_pre 3, h_post 5", regs[1], 16'h0035);
        expect_equal("pre_sel for h_pre = 3", pre_sel, 5'b1_0001);
        expect_equal("post_sel beside h_pre = 3", post_sel, 8'b1000_0011);
        write_register(1, 16'h008C);
        snapshot();
        expect_equal("FFE h_pre 8, h_post 12", regs[1], 16'h008C);
        expect_equal("pre_sel for h_pre = 8", pre_sel, 5'b0_1111);
        expect_equal("post_sel for h_post = 12", post_sel, 8'b0011_1111);
        write_register(1, 16'h0090);
        snapshot();
        expect_equal("FFE h_pre 9 ignored", regs[1], 16'h008C);
        write_register(1, 16'h008D);
        snapshot();
        expect_equal("FFE sum 21 ignored", regs[1], 16'h008C);
        expect_equal("pre_sel kept", pre_sel, 5'b0_1111);
        expect_equal("post_sel kept", post_sel, 8'b0011_1111);
        write_register(1, 15);
        expect_equal("post_sel for h = 15", post_sel, 8'b1111_1111);
        expect_equal("pre_sel back to 0", pre_sel, 5'b0_0000);
        write_register(3, 21);
        write_register(4, 7);
        snapshot();
        expect_equal("codes without override", regs[3], 12);
        write_register(0, 16);
        repeat (2) @(negedge ck312);
        snapshot();
        expect_equal("override pull-up", regs[3], 21);
        expect_equal("override pull-down", regs[4], 7);
        expect_equal("override pub pin", pub, 31 - 21);
        write_register(0, 16'h0020);
        snapshot();
        expect_equal("CTRL out of range", regs[0], 16);
        write_register(2, 16'h0000);
        write_register(6, 16'hFFFF);
        snapshot();
        expect_equal("address 6", regs[6], 0);
        expect_equal("address 7", regs[7], 0);

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL testbench time limit");
        $display("RESULT checks=%0d errors=%0d", checks, errors + 1);
        $finish;
    end

endmodule
