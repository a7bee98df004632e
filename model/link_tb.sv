// Standalone testbench of link_model: PRBS bytes on d8, lb8 checked against them.
`timescale 1ps / 1ps

module link_tb;

    localparam int CK312_PS   = 3200;
    localparam int PARK_BYTES = 8;
    localparam int MAX_BYTES  = 8192;
    localparam int MAX_LAG    = 16;

    logic       ck312 = 1'b0;
    logic [7:0] d8 = 8'd0;
    logic [4:0] pub, pd;
    logic [7:0] post_sel;
    logic       park = 1'b1;
    logic [7:0] lb8;

    int code_pu = 16;
    int code_pd = 16;
    int h = 8;
    int bytes = 1300;
    bit long_pattern = 1'b0;

    logic [14:0] history = '1;
    logic [7:0]  sent [MAX_BYTES];
    logic [7:0]  seen [MAX_BYTES + MAX_LAG + 16];
    int          first_sent = -1;
    int          cycle = 0;

    link_model link (
        .ck312(ck312), .d8(d8), .pub(pub), .pd(pd), .post_sel(post_sel), .park(park), .lb8(lb8)
    );

    always #(CK312_PS / 2) ck312 = ~ck312;

    // b[n] = b[n-7] ^ b[n-6] (PRBS7) or b[n-15] ^ b[n-14] (PRBS15), bit 0 first
    function automatic logic [7:0] prbs_byte();
        logic [7:0] out;
        logic       next;
        for (int i = 0; i < 8; i++) begin
            next = long_pattern ? history[13] ^ history[14] : history[5] ^ history[6];
            out[i] = next;
            history = {history[13:0], next};
        end
        return out;
    endfunction

    // $countones miscounts in Icarus in runs that write the samples file
    function automatic int ones(input logic [7:0] value);
        int total;
        total = 0;
        for (int i = 0; i < 8; i++) total += value[i];
        return total;
    endfunction

    function automatic void result(input string name, input real value);
        $display("link_tb %s %0g", name, value);
    endfunction

    // lb8 changes on the rise of ck312 and is read on the fall
    always @(negedge ck312) begin
        if (cycle < $size(seen)) seen[cycle] = lb8;
        cycle++;
    end

    initial begin
        int errors, best_errors, best_lag, checked, skip;

        // settings, and results as "link_tb NAME VALUE" lines
        void'($value$plusargs("code_pu=%d", code_pu));
        void'($value$plusargs("code_pd=%d", code_pd));
        void'($value$plusargs("h=%d", h));
        void'($value$plusargs("bytes=%d", bytes));
        long_pattern = $test$plusargs("prbs15");
        if (bytes > MAX_BYTES) $fatal(1, "link_tb: at most %0d bytes", MAX_BYTES);
        pub = ~5'(code_pu);
        pd = 5'(code_pd);
        post_sel = {1'(h % 2), 7'(2 ** (h / 2) - 1)};

        repeat (PARK_BYTES) @(posedge ck312);
        park = 1'b0;
        first_sent = cycle;
        for (int n = 0; n < bytes; n++) begin
            sent[n] = prbs_byte();
            d8 = sent[n];
            @(posedge ck312);
        end
        repeat (MAX_LAG + 4) @(posedge ck312);

        // lb8 against the bytes sent, at the lag that fits best; the first bytes still hold
        // the park and are left out
        skip = 8;
        best_errors = -1;
        best_lag = 0;
        checked = 0;
        for (int lag = 0; lag <= MAX_LAG; lag++) begin
            errors = 0;
            checked = 0;
            for (int n = skip; n < bytes; n++) begin
                errors += ones(seen[first_sent + n + lag] ^ sent[n]);
                checked += 8;
            end
            if (best_errors < 0 || errors < best_errors) begin
                best_errors = errors;
                best_lag = lag;
            end
        end
        result("bit_errors", best_errors);
        result("bits_checked", checked);
        result("latency_cycles", best_lag);
        result("violations", link.violations);
        result("code_warnings", link.code_warnings);
        $finish;
    end

endmodule
