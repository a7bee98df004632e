// Lane sequencer on ck312: reset, bias, calibration and FFE load, then mission or a PRBS run, with
// idle and wake from mission. Every state has a count in ck312 cycles, and the action at each
// time-out leaves a working lane running. A start is taken in every state after calibration and
// goes to bias with park held, and a PRBS run keeps the length it started with. The outputs are
// flops loaded from the next state, except ck_en, which leaves on the fall of the clock.
`timescale 1ns / 1ps

module tx_sequencer #(
    parameter int RESET_COUNT        = 16,
    parameter int BIAS_COUNT         = 313,
    parameter int FFE_LOAD_COUNT     = 8,
    parameter int MISSION_TIMEOUT    = 64,
    parameter int PRBS_UNIT          = 128,
    parameter int IDLE_ENTRY_TIMEOUT = 64,
    parameter int IDLE_COUNT         = 1 << 20,
    parameter int WAKE_TIMEOUT       = 64,
    parameter int WAKE_SETTLE        = 2
) (
    input  logic       clk,
    input  logic       rst_n,

    // register block
    input  logic       start,
    input  logic       idle,
    input  logic       prbs,
    input  logic [7:0] prbs_len,
    output logic       start_taken,
    output logic [3:0] state,
    output logic       timeout,
    output logic       codes_stale,

    // calibration
    input  logic       frame_last,
    input  logic       valid_pu,
    input  logic       valid_pd,
    input  logic       verifying,
    output logic       cal_run_next,
    output logic       search_clear,
    output logic       decide,
    output logic       load_codes,

    // events
    input  logic       ckmon_running,
    input  logic       wclk_edge,

    // PRBS and lane
    output logic       prbs_load,
    output logic       prbs_run,
    output logic       park,
    output logic       ck_en,
    output logic       cal_en
);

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

    localparam int COUNT_WIDTH = 21;
    localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;

    logic [3:0]             state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [COUNT_WIDTH-1:0] prbs_cycles, prbs_end_count;
    logic                   count_reload, count_last, count_expired, prbs_end;
    logic                   takes_start;
    logic [1:0]             settle;
    logic                   stalled, stalled_next;
    logic                   timeout_event, stale_event;
    logic                   both_valid;
    logic                   ck_en_next, ck_en_held, leaving_idle;

    function automatic logic [COUNT_WIDTH-1:0] last(input int cycles);
        return COUNT_WIDTH'(cycles - 1);
    endfunction

    // last count of each state; PRBS ends on its own compare
    function automatic logic [COUNT_WIDTH-1:0] final_count(input logic [3:0] of_state);
        case (of_state)
            RESET:      return last(RESET_COUNT);
            BIAS:       return last(BIAS_COUNT);
            FFE_LOAD:   return last(FFE_LOAD_COUNT);
            MISSION:    return last(MISSION_TIMEOUT);
            IDLE_ENTRY: return last(IDLE_ENTRY_TIMEOUT);
            IDLE:       return last(IDLE_COUNT);
            WAKE:       return last(WAKE_TIMEOUT);
            default:    return COUNT_MAX;
        endcase
    endfunction

    assign both_valid   = valid_pu && valid_pd;
    assign prbs_cycles  = COUNT_WIDTH'(prbs_len) * COUNT_WIDTH'(PRBS_UNIT);
    assign decide       = state == CAL && frame_last && both_valid;
    assign search_clear = state == BIAS;
    assign load_codes   = state == FFE_LOAD;
    assign cal_run_next = state_next == CAL;
    assign prbs_load    = state_next == PRBS && state != PRBS;
    assign prbs_run     = state == PRBS;

    // FFE load finishes its count first, so the codes are always loaded
    assign takes_start = !(state == RESET || state == BIAS || state == CAL
                           || (state == FFE_LOAD && !count_last));

    // next state
    always_comb begin
        state_next    = state;
        start_taken   = 1'b0;
        timeout_event = 1'b0;
        stale_event   = 1'b0;
        stalled_next  = 1'b0;

        if (start && takes_start) begin
            start_taken = 1'b1;
            state_next  = BIAS;
        end else case (state)
            RESET:
                if (count_last) state_next = BIAS;

            BIAS:
                if (count_last) state_next = CAL;

            CAL:
                if (frame_last) begin
                    if (!both_valid) begin
                        timeout_event = 1'b1;
                        state_next    = HALT;
                    end else if (verifying) begin
                        state_next = FFE_LOAD;
                    end
                end

            FFE_LOAD:
                if (count_last) begin
                    // An idle asked for during calibration goes straight on, so park never drops.
                    if (idle) state_next = IDLE_ENTRY;
                    else if (prbs) state_next = PRBS;
                    else state_next = MISSION;
                end

            // The count runs from the last wclk_ret edge, and park holds only while it is stopped.
            MISSION:
                if (idle) begin
                    state_next = IDLE_ENTRY;
                end else if (!wclk_edge && count_expired) begin
                    timeout_event = !stalled;
                    stalled_next  = 1'b1;
                end

            PRBS:
                if (prbs_end) state_next = MISSION;

            IDLE_ENTRY:
                if (!ckmon_running) begin
                    state_next = IDLE;
                end else if (count_last) begin
                    timeout_event = 1'b1;
                    state_next    = IDLE;
                end

            IDLE:
                if (!idle) state_next = WAKE;
                else if (count_last) stale_event = 1'b1;

            WAKE:
                if (ckmon_running && settle == 2'(WAKE_SETTLE - 1)) state_next = MISSION;
                else if (count_last) timeout_event = 1'b1;

            HALT: ;

            default:
                state_next = HALT;
        endcase

        count_reload = state_next != state || (state == MISSION && wclk_edge);
        if (count_reload) count_next = '0;
        else if (count != COUNT_MAX) count_next = count + 1'b1;
        else count_next = count;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= RESET;
            count          <= '0;
            count_last     <= last(RESET_COUNT) == '0;
            count_expired  <= last(MISSION_TIMEOUT) == '0;
            prbs_end       <= 1'b0;
            prbs_end_count <= COUNT_MAX - 1'b1;
            settle         <= '0;
            stalled        <= 1'b0;
            timeout        <= 1'b0;
            codes_stale    <= 1'b0;
            park           <= 1'b1;
            cal_en         <= 1'b0;
            ck_en_held     <= 1'b1;
        end else begin
            state   <= state_next;
            count   <= count_next;
            stalled <= stalled_next;

            // The time-outs are compared a cycle ahead, so the state decode does not wait on the
            // 21-bit compare. count_last holds count == the state's final count, count_expired
            // count >= the mission time-out's, and prbs_end count >= the run's last count.
            if (count_reload) begin
                count_last    <= final_count(state_next) == '0;
                count_expired <= last(MISSION_TIMEOUT) == '0;
                prbs_end      <= (prbs_cycles <= COUNT_WIDTH'(1));
            end else begin
                count_last    <= count == final_count(state) - 1'b1;
                count_expired <= count >= last(MISSION_TIMEOUT) - 1'b1;
                prbs_end      <= count >= prbs_end_count;
            end

            // A CTRL write during a run sets the length of the next run only.
            if (prbs_load) prbs_end_count <= prbs_cycles - COUNT_WIDTH'(2);

            // wake settling
            if (state == WAKE && ckmon_running) settle <= settle + 2'd1;
            else settle <= '0;

            // sticky flags
            if (start_taken) begin
                timeout     <= 1'b0;
                codes_stale <= 1'b0;
            end else begin
                if (timeout_event) timeout <= 1'b1;
                if (stale_event) codes_stale <= 1'b1;
            end

            // lane controls
            park   <= !(state_next == PRBS || (state_next == MISSION && !stalled_next));
            cal_en <= state_next == BIAS || state_next == CAL;

            ck_en_held <= ck_en_next;
        end
    end

    // ck_en leaves from a flop on the falling edge, so it rises half a cycle after the edge that
    // takes the wake command. At the slow corner its routed delay then brings it to the clock
    // buffers midway between two ck0 falls, the first gated ck0 rise is one on which ck312 falls,
    // and the monitor's edge lands midway between the synchroniser's sampling points. It falls
    // half a cycle after ck_en_held, a cycle and a half after park rises, so the driver is parked
    // before the last gated edges.
    assign ck_en_next = !((state == IDLE_ENTRY || state == IDLE)
                          && (state_next == IDLE_ENTRY || state_next == IDLE));

    // IDLE_ENTRY and IDLE are left only on a start or, from IDLE, when idle clears. The early
    // rise is decoded from those registers alone, so its half-cycle path stays short.
    assign leaving_idle = start || (state == IDLE && !idle);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ck_en <= 1'b1;
        else        ck_en <= ck_en_held || leaving_idle;
    end

endmodule
