// PRBS7 or PRBS15 checker on the loopback byte, bit 0 first. Until it locks it predicts each
// bit from the received ones, and it locks after two bytes of fill and four error-free bytes
// with a history that is not all zero. Locked, it runs free on its own history, so a flipped
// bit counts once and not once for each tap. The mismatches of a byte are counted in one cycle
// and added to the saturating 16-bit count in the next.
`timescale 1ns / 1ps

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        prbs15,
    input  logic [7:0]  byte_in,
    output logic        locked,
    output logic [15:0] errors
);

    localparam int FILL_BYTES  = 2;
    localparam int CLEAN_BYTES = 4;

    logic [14:0] history;
    logic        long_mode;
    logic [2:0]  settle;
    logic [14:0] history_next;
    logic [7:0]  mismatch;
    logic [3:0]  mismatch_count, counted;
    logic [16:0] errors_sum;
    logic        stuck;

    // Predict a byte, following the received bits until locked
    function automatic logic [22:0] predict(input logic [14:0] start, input logic [7:0] received,
                                            input logic free, input logic long);
        logic [14:0] bits;
        logic [7:0]  wrong;
        logic        expected;
        bits = start;
        for (int i = 0; i < 8; i++) begin
            expected = long ? bits[13] ^ bits[14] : bits[5] ^ bits[6];
            wrong[i] = expected ^ received[i];
            bits     = {bits[13:0], free ? expected : received[i]};
        end
        return {bits, wrong};
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] value);
        logic [3:0] total;
        total = '0;
        for (int i = 0; i < 8; i++) total = total + 4'(value[i]);
        return total;
    endfunction

    assign {history_next, mismatch} = predict(history, byte_in, locked, long_mode);
    assign mismatch_count = ones(mismatch);
    assign errors_sum = errors + 17'(counted);

    // An all-zero history predicts zeros for ever, so it is never locked on
    assign stuck = long_mode ? history_next == 15'd0 : history_next[6:0] == 7'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history   <= '0;
            long_mode <= 1'b0;
            settle    <= '0;
            locked    <= 1'b0;
            counted   <= '0;
            errors    <= '0;
        end else if (clear) begin
            history   <= '0;
            long_mode <= prbs15;
            settle    <= '0;
            locked    <= 1'b0;
            counted   <= '0;
            errors    <= '0;
        end else begin
            // The count of a byte is added a cycle later, so the prediction, the popcount and
            // the 17-bit add do not share a ck312 cycle.
            counted <= run && locked ? mismatch_count : 4'd0;
            errors  <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];

            if (run) history <= history_next;

            // lock
            if (run && !locked) begin
                if (settle < 3'(FILL_BYTES)) begin
                    settle <= settle + 3'd1;
                end else if (mismatch != 8'd0 || stuck) begin
                    settle <= 3'(FILL_BYTES);
                end else if (settle == 3'(FILL_BYTES + CLEAN_BYTES - 1)) begin
                    locked <= 1'b1;
                end else begin
                    settle <= settle + 3'd1;
                end
            end
        end
    end

endmodule
