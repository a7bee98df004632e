// Real-number model of tx_cal as tx_digital sees it. For each replica the integrating cap,
// held as its difference from the hold cap, gains the measured iref swing in win1 and loses
// the replica current over the copy ratio in win2, and the comparator reads its sign against
// the offset a decision time after cal_clk rises. The figures come from cal_params.svh, which
// model/cal.py writes from the block circuits at one corner.
`timescale 1ns / 1ps

module cal_model #(
    parameter real REP_SCALE_PU = 1.0,
    parameter real REP_SCALE_PD = 1.0
) (
    input  logic       cal_en,
    input  logic       cal_win1,
    input  logic       cal_win2,
    input  logic       cal_clk,
    input  logic       cal_rst,
    input  logic [4:0] rep_pub,
    input  logic [4:0] rep_pd,
    input  logic       rep_halfb,
    input  logic       rep_half,
    output logic       cmp_pu,
    output logic       cmp_pd,
    output logic       cmp_valid_pu,
    output logic       cmp_valid_pd
);

    `include "cal_params.svh"

    real    scale_pu = REP_SCALE_PU;
    real    scale_pd = REP_SCALE_PD;
    real    cap_pu = 0.0;
    real    cap_pd = 0.0;
    real    rate_pu = 0.0;
    real    rate_pd = 0.0;
    real    last_ns = 0.0;
    int     violations = 0;
    int     decisions = 0;
    bit     armed = 1'b0;
    bit     decision_pu, decision_pd;

    function automatic void violation(input string what);
        violations++;
        $error("cal_model: %s at %0.3f ns", what, $realtime);
    endfunction

    // Icarus reads $isunknown of a concatenation as true, so the reduction is used instead.
    function automatic bit unknown(input logic [16:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // Inputs are checked from 1 ns after the logic's reset first raises cal_rst, since its
    // flops settle in that same time step.
    always @(posedge cal_rst) if (!armed) #(1.0) armed = 1'b1;

    // Replica scale factors: +rep_scale_pu=F and +rep_scale_pd=F multiply a replica's
    // conductance, for the cases where calibration must fail or must just succeed.
    initial begin
        real value;
        if ($value$plusargs("rep_scale_pu=%f", value)) scale_pu = value;
        if ($value$plusargs("rep_scale_pd=%f", value)) scale_pd = value;
        cmp_pu = 1'b0;
        cmp_pd = 1'b0;
        cmp_valid_pu = 1'b0;
        cmp_valid_pd = 1'b0;
    end

    // replica currents
    function automatic real replica_current_pu();
        real conductance;
        conductance = replica_table_pu(~rep_pub, !rep_halfb);
        if (!(conductance > 0.0)) violation($sformatf("pull-up code %b, half %b outside the table",
                                                      ~rep_pub, !rep_halfb));
        if (!(scale_pu > 0.0)) violation($sformatf("pull-up replica scale %g", scale_pu));
        return conductance * scale_pu * CAL_VREP_PU;
    endfunction

    function automatic real replica_current_pd();
        real conductance;
        conductance = replica_table_pd(rep_pd, rep_half);
        if (!(conductance > 0.0)) violation($sformatf("pull-down code %b, half %b outside the table",
                                                      rep_pd, rep_half));
        if (!(scale_pd > 0.0)) violation($sformatf("pull-down replica scale %g", scale_pd));
        return conductance * scale_pd * CAL_VREP_PD;
    endfunction

    // The caps hold at their level between windows, and clip where the folds run out of
    // headroom, near the rails.
    function automatic real clip(input real cap, input real reset);
        if (cap < -reset) return -reset;
        if (cap > CAL_VDD - reset) return CAL_VDD - reset;
        return cap;
    endfunction

    // integration up to now, then the slopes for the new inputs
    task automatic advance();
        real now, span;
        now = $realtime;
        span = now - last_ns;
        cap_pu = clip(cap_pu + rate_pu * span, CAL_RESET_PU);
        cap_pd = clip(cap_pd + rate_pd * span, CAL_RESET_PD);
        last_ns = now;

        rate_pu = 0.0;
        rate_pd = 0.0;
        if (cal_rst === 1'b1) begin
            cap_pu = 0.0;
            cap_pd = 0.0;
        end else if (cal_en === 1'b1) begin
            if (cal_win1 === 1'b1) begin
                rate_pu += CAL_SWING_PU / CAL_WINDOW_NS;
                rate_pd += CAL_SWING_PD / CAL_WINDOW_NS;
            end
            if (cal_win2 === 1'b1) begin
                rate_pu -= CAL_SWING_PU / CAL_WINDOW_NS * replica_current_pu()
                           / (CAL_COPY_PU * CAL_GAIN_PU * CAL_IREF);
                rate_pd -= CAL_SWING_PD / CAL_WINDOW_NS * replica_current_pd()
                           / (CAL_COPY_PD * CAL_GAIN_PD * CAL_IREF);
            end
        end
    endtask

    always @(cal_en, cal_win1, cal_win2, cal_clk, cal_rst, rep_pub, rep_pd, rep_halfb,
             rep_half) begin
        advance();

        if (armed && unknown({cal_en, cal_win1, cal_win2, cal_clk, cal_rst, rep_pub, rep_pd,
                              rep_halfb, rep_half}))
            violation("unknown input after reset");
        if (cal_win1 === 1'b1 && cal_win2 === 1'b1)
            violation("both integration windows open");
        if (cal_win2 === 1'b1 && unknown({rep_pub, rep_pd, rep_halfb, rep_half}))
            violation("replica code unknown while it is integrated");
    end

    // comparators: sign at the rising edge, q and valid after the measured delays
    always @(posedge cal_clk) begin
        int edge_id;
        advance();
        if (cal_en !== 1'b1) violation("decision asked with cal_en low");
        if (armed && unknown({cal_en, cal_win1, cal_win2, cal_rst}))
            violation("unknown input after reset");

        decisions++;
        edge_id = decisions;
        decision_pu = -cap_pu > CAL_CMP_OFFSET;
        decision_pd = -cap_pd > CAL_CMP_OFFSET;

        // A clock pulse shorter than the decision resets the StrongARM before it decides, so
        // q holds and valid stays low.
        fork
            begin
                #(CAL_CMP_CLEAR_NS);
                if (edge_id == decisions) begin
                    cmp_valid_pu = 1'b0;
                    cmp_valid_pd = 1'b0;
                end
            end
            begin
                #(CAL_CMP_DECISION_NS);
                if (edge_id == decisions && cal_clk === 1'b1 && cal_en === 1'b1) begin
                    cmp_pu = decision_pu;
                    cmp_pd = decision_pd;
                end
            end
            begin
                #(CAL_CMP_VALID_NS);
                if (edge_id == decisions && cal_clk === 1'b1 && cal_en === 1'b1) begin
                    cmp_valid_pu = 1'b1;
                    cmp_valid_pd = 1'b1;
                end
            end
        join_none
    end

    // a flag that the circuit does not hold through the low phase clears as the clock falls
    always @(negedge cal_clk) begin
        if (!CAL_CMP_VALID_HELD) begin
            cmp_valid_pu = 1'b0;
            cmp_valid_pd = 1'b0;
        end
    end

endmodule
