// Real-number model of the lane's link side: retimer, muxes, SST driver and channel. Each UI
// the driver launches the difference of the two pads' Thevenin voltages, set by the slice
// conductances at the codes, and the far-end differential voltage is the superposition of the
// launched levels through the channel's pulse response. The far end is sliced at 0 V once a UI
// and regrouped into bytes on ck312 for the PRBS checker.
`timescale 1ps / 1ps

module link_model (
    input  logic       ck312,
    input  logic [7:0] d8,
    input  logic [4:0] pub,
    input  logic [4:0] pd,
    input  logic [7:0] post_sel,
    input  logic       park,
    output logic [7:0] lb8
);

    localparam int FORMAT       = 1;
    localparam int CODES        = 32;
    localparam int WHOLE_SLICES = 23;
    localparam int HALF_SLICES  = 2;
    localparam int UI_PS        = 400;
    localparam int BYTE_UI      = 8;
    localparam int MAX_CURSORS  = 64;
    localparam int MAX_PHASES   = 32;
    localparam int QUEUE        = 8;

    // parameters
    real vdd;
    real start_ps;
    int  phases, cursors, main_cursor, main_phase, launch_delay_ps;
    int  pulse_code_pu, pulse_code_pd;
    real g_pu [CODES];
    real g_pd [CODES];
    real g_pu_half [CODES];
    real g_pd_half [CODES];
    real pulse [MAX_CURSORS * MAX_PHASES];

    // launched levels of the last MAX_CURSORS UIs, by UI index modulo MAX_CURSORS
    real level [MAX_CURSORS];
    int  ui = 0;
    int  last_launch = -MAX_CURSORS;
    logic previous_bit = 1'b0;

    // retimer
    logic [7:0] captured = 8'd0;
    logic [7:0] captured_before = 8'd0;

    // far-end bytes on their way to lb8
    logic [7:0] received = 8'd0;
    logic [7:0] queue_byte [QUEUE];
    realtime    queue_ready [QUEUE];
    int         queue_in = 0;
    int         queue_out = 0;

    int samples_file = 0;
    int violations = 0;
    int code_warnings = 0;
    realtime last_rise = -1.0;

    initial lb8 = 8'd0;

    function automatic void violation(input string what);
        violations++;
        $display("link_model violation at %0t ps: %s", $time, what);
    endfunction

    // parameter file, written by model/link.py and named by +link_params=FILE

    function automatic int words(input string text);
        int  count;
        bit  in_word, blank;
        byte character;
        count = 0;
        in_word = 1'b0;
        for (int i = 0; i < text.len(); i++) begin
            character = text[i];
            blank = character == 8'h20 || character == 8'h09 || character == 8'h0a
                    || character == 8'h0d;
            if (!blank && !in_word) count++;
            in_word = !blank;
        end
        return count;
    endfunction

    function automatic void load_parameters();
        string path, line, key;
        int    file, fields, index, seen_scalars, seen_tables, seen_pulse;
        bit    finished;
        real   value;
        if (!$value$plusargs("link_params=%s", path))
            $fatal(1, "link_model: no +link_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "link_model: cannot open %s", path);
        seen_scalars = 0;
        seen_tables = 0;
        seen_pulse = 0;
        finished = 1'b0;
        while (!finished && $fgets(line, file) != 0) begin
            key = "";
            fields = $sscanf(line, "%s", key);
            if (fields < 1 || key.substr(0, 0) == "#") continue;
            if (key == "end") begin
                finished = 1'b1;
                continue;
            end
            if (key == "g_pu" || key == "g_pd" || key == "g_pu_half" || key == "g_pd_half"
                || key == "pulse") begin
                fields = $sscanf(line, "%s %d %f", key, index, value);
                if (fields != 3 || words(line) != 3)
                    $fatal(1, "link_model: %s: unreadable line: %s", path, line);
                if (key == "pulse") begin
                    if (index < 0 || index >= MAX_CURSORS * MAX_PHASES)
                        $fatal(1, "link_model: %s: pulse index %0d out of range", path, index);
                    pulse[index] = value;
                    seen_pulse++;
                end else begin
                    if (index < 0 || index >= CODES)
                        $fatal(1, "link_model: %s: code %0d out of range", path, index);
                    if (!(value > 0.0))
                        $fatal(1, "link_model: %s: %s at code %0d is not a conductance", path, key,
                               index);
                    if (key == "g_pu") g_pu[index] = value;
                    else if (key == "g_pd") g_pd[index] = value;
                    else if (key == "g_pu_half") g_pu_half[index] = value;
                    else g_pd_half[index] = value;
                    seen_tables++;
                end
            end else begin
                fields = $sscanf(line, "%s %f", key, value);
                if (fields != 2 || words(line) != 2)
                    $fatal(1, "link_model: %s: unreadable line: %s", path, line);
                if (key == "format") begin
                    if (value != FORMAT) $fatal(1, "link_model: %s: format %0g", path, value);
                end else if (key == "ui_ps") begin
                    if (value != UI_PS) $fatal(1, "link_model: %s: UI of %0g ps", path, value);
                end
                else if (key == "vdd") vdd = value;
                else if (key == "samples_per_ui") phases = int'(value);
                else if (key == "cursors") cursors = int'(value);
                else if (key == "main_cursor") main_cursor = int'(value);
                else if (key == "main_phase") main_phase = int'(value);
                else if (key == "start_ps") start_ps = value;
                else if (key == "launch_delay_ps") launch_delay_ps = int'(value);
                else if (key == "pulse_code_pu") pulse_code_pu = int'(value);
                else if (key == "pulse_code_pd") pulse_code_pd = int'(value);
                else $fatal(1, "link_model: %s: unknown key %s", path, key);
                seen_scalars++;
            end
        end
        $fclose(file);
        if (!finished) $fatal(1, "link_model: %s ends before its end line", path);
        if (seen_scalars != 11)
            $fatal(1, "link_model: %s holds %0d settings, not 11", path, seen_scalars);
        if (seen_tables != 4 * CODES)
            $fatal(1, "link_model: %s: conductance tables incomplete", path);
        if (phases < 1 || phases > MAX_PHASES || cursors < 1 || cursors > MAX_CURSORS
            || seen_pulse != cursors * phases)
            $fatal(1, "link_model: %s: pulse response of %0d samples does not fit %0d x %0d", path,
                   seen_pulse, cursors, phases);
        if (main_cursor < 0 || main_cursor >= cursors || main_phase < 0 || main_phase >= phases)
            $fatal(1, "link_model: %s: main cursor outside the pulse response", path);
        if (launch_delay_ps <= 0 || launch_delay_ps >= BYTE_UI * UI_PS
            || launch_delay_ps % UI_PS == 0)
            $fatal(1, "link_model: %s: launch delay of %0d ps would race ck312", path,
                   launch_delay_ps);
        if (!(vdd > 0.0)) $fatal(1, "link_model: %s: vdd must be positive", path);
    endfunction

    // driver

    // Icarus miscounts $countones in runs that write the samples file, so the bits are counted
    // here.
    function automatic int ones(input logic [6:0] value);
        int total;
        total = 0;
        for (int i = 0; i < 7; i++) total += value[i];
        return total;
    endfunction

    // Thevenin voltage of one pad, with whole_up and half_up of its slices' inputs high
    function automatic real pad_voltage(input int whole_up, input int half_up, input int code_pu,
                                        input int code_pd);
        real up, down;
        up   = whole_up * g_pu[code_pu] + half_up * g_pu_half[code_pu];
        down = (WHOLE_SLICES - whole_up) * g_pd[code_pd]
               + (HALF_SLICES - half_up) * g_pd_half[code_pd];
        return vdd * up / (up + down);
    endfunction

    // Launched differential level: the P pad follows the main bit and the inverted post bit,
    // the N pad the opposite. Parked, every slice pulls down.
    function automatic real launch_level(input logic bit_now, input logic bit_before);
        int whole_post, half_post, whole_main, half_main, code_pu, code_pd;
        logic [4:0] pull_up_code;
        real pad_p, pad_n;
        if (park !== 1'b0) return 0.0;
        // Icarus misreads $isunknown of this concatenation, so the reduction is used.
        if ((^{pub, pd, post_sel, bit_now, bit_before}) === 1'bx) begin
            violation("unknown code, post select or data out of park");
            return 0.0;
        end
        whole_post = ones(post_sel[6:0]);
        half_post  = int'(post_sel[7]);
        whole_main = WHOLE_SLICES - whole_post;
        half_main  = HALF_SLICES - half_post;
        pull_up_code = ~pub;
        code_pu = int'(pull_up_code);
        code_pd = int'(pd);
        if (code_pu != pulse_code_pu || code_pd != pulse_code_pd) begin
            if (code_warnings == 0)
                $display("link_model: codes %0d/%0d, the pulse response is for %0d/%0d", code_pu,
                         code_pd, pulse_code_pu, pulse_code_pd);
            code_warnings++;
        end
        pad_p = pad_voltage(whole_main * bit_now + whole_post * !bit_before,
                            half_main * bit_now + half_post * !bit_before, code_pu, code_pd);
        pad_n = pad_voltage(whole_main * !bit_now + whole_post * bit_before,
                            half_main * !bit_now + half_post * bit_before, code_pu, code_pd);
        return pad_p - pad_n;
    endfunction

    // channel

    // far end at phase n of this UI: v = sum over j of level[ui - j] * pulse[j * phases + n]
    function automatic real far_end(input int phase);
        real sum;
        sum = 0.0;
        if (ui - last_launch >= cursors) return 0.0;
        for (int j = 0; j < cursors && j <= ui; j++)
            sum += level[(ui - j) % MAX_CURSORS] * pulse[j * phases + phase];
        return sum;
    endfunction

    // one UI

    task automatic send(input logic bit_now);
        real value, sample;
        int  sliced;
        value = launch_level(bit_now, previous_bit);
        level[ui % MAX_CURSORS] = value;
        if (value != 0.0) last_launch = ui;

        if (samples_file != 0) begin
            $fwrite(samples_file, "%0d %0d %0d", ui, park !== 1'b0, bit_now === 1'b1);
            for (int phase = 0; phase < phases; phase++) begin
                sample = far_end(phase);
                $fwrite(samples_file, " %.6e", sample);
            end
            $fwrite(samples_file, "\n");
        end

        // the main cursor of bit ui - main_cursor falls in this UI
        sliced = ui - main_cursor;
        if (sliced >= 0) begin
            sample = far_end(main_phase);
            received[sliced % BYTE_UI] = sample > 0.0;
            if (sliced % BYTE_UI == BYTE_UI - 1) begin
                queue_byte[queue_in % QUEUE]  = received;
                queue_ready[queue_in % QUEUE] = $realtime + start_ps + main_phase * UI_PS / phases;
                queue_in++;
            end
        end

        previous_bit = bit_now;
        ui++;
    endtask

    // The retimer captures d8 on the fall of ck312, and the muxes send bit 0 of that byte one
    // ck312 period later, followed by the driver's own delay.
    always @(negedge ck312) begin
        captured_before <= captured;
        captured <= d8;
    end

    initial begin : link
        string      samples_path;
        logic [7:0] byte_now;
        load_parameters();

        // every far-end sample, a row a UI, when +link_samples=FILE names a file
        if ($value$plusargs("link_samples=%s", samples_path)) begin
            samples_file = $fopen(samples_path, "w");
            if (samples_file == 0) $fatal(1, "link_model: cannot write %s", samples_path);
            $fwrite(samples_file, "# link_model far-end samples: UI, park, bit, samples\n");
            $fwrite(samples_file, "ui_ps %0d\nsamples_per_ui %0d\nstart_ps %.3f\ncursors %0d\n",
                    UI_PS, phases, start_ps, cursors);
            $fwrite(samples_file, "main_cursor %0d\nmain_phase %0d\n", main_cursor, main_phase);
        end
        @(negedge ck312);
        #(BYTE_UI * UI_PS + launch_delay_ps);
        forever begin
            byte_now = captured_before;
            for (int position = 0; position < BYTE_UI; position++) begin
                send(byte_now[position]);
                #(UI_PS);
            end
        end
    end

    final if (samples_file != 0) $fclose(samples_file);

    // bytes reach lb8 on the first rise of ck312 after their last bit is sliced
    always @(posedge ck312) begin
        if (queue_out != queue_in && queue_ready[queue_out % QUEUE] < $realtime) begin
            lb8 <= queue_byte[queue_out % QUEUE];
            queue_out++;
        end
    end

    // assertions
    always @(posedge ck312) begin
        if (last_rise >= 0.0 && $realtime - last_rise != BYTE_UI * UI_PS)
            violation($sformatf("ck312 period of %0t ps, not %0d", $realtime - last_rise,
                                BYTE_UI * UI_PS));
        last_rise = $realtime;
    end

    always @(post_sel or park) begin
        if (park === 1'b0 && post_sel[6:0] != 7'(2 ** ones(post_sel[6:0]) - 1))
            violation($sformatf("post_sel %b is not a thermometer code", post_sel));
    end

endmodule
