// ivr_cal: start-up calibration of the invaric converter (its operation: docs/logic.md).
`timescale 1ns/1ps
module ivr_cal #(
    parameter int WAIT_CYC    = 800,   // 100 us at 8 MHz: the reference's 50 us twice, the taps' 60 us
    parameter int TIMEOUT_CYC = 2048,  // 256 us: longer than any period the trim range can give
    parameter int HOLDOFF_CYC = 8,     // 1 us after a switch before the counters arm (< shortest period)
    parameter int TARGET      = 384,   // 12 us a period, 2 periods, 62.5 ns half-counts
    parameter int H           = 4,     // search threshold: centres the bracket over m = 0.70 ... 1.35
    parameter int ERR_TOL     = 7,     // confirm: |D - TARGET| <= 7 half-counts (2 % of 384 = 7.68)
    parameter int RETRIES     = 3      // waits for the first OUT edge before that is a fault
) (
    input  logic       clk,      // 8 MHz
    input  logic       rst_n,    // from the system's power-on reset: high only once VDD >= 1.62 V
    input  logic       osc,      // OUT of the analog core: rises when the sensed pin reaches VH
    output logic [6:0] seg,      // thermometer segments of 8 units (trim[5:3])
    output logic [2:0] bin,      // binary units 1, 2, 4 (trim[2:0])
    output logic [5:0] trim,     // read-back of the code in use
    output logic       sel_sens,
    output logic       sel_ref,
    output logic       sel_dum,
    output logic       valid,
    output logic       cal_err
);
    // ---- reset: asynchronous assert, synchronous release
    logic rst_s1, rst_s2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};
    wire rst_i = rst_s2;  // active-low internal reset

    // ---- clock gate (stops the logic once calibration has ended, so no clock edge disturbs the core)
    logic run_en;
    logic gclk;
    ivr_icg u_icg (.clk(clk), .en(run_en), .gclk(gclk));

    // ---- period counters, one in each clock-edge domain
    logic arm;
    logic [11:0] cnt_p, cnt_n;
    logic done_p, done_n, rise_p, edge_p;
    // 1: count between falling OUT edges (REF), 0: between rising ones (DUM). Each switch comes just
    // after a counted edge, so the new channel's first counted edge comes at its own slope about
    // 1.5 us later, and no whole period is discarded (power-up at 100 pF, docs/logic.md)
    logic fall_cnt;
    ivr_cal_ctr #(.NEG(0)) u_ctr_p (.clk(gclk), .rst_n(rst_i), .osc(osc), .arm(arm), .fall(fall_cnt),
                                     .cnt(cnt_p), .done(done_p), .rise(rise_p), .edge_any(edge_p));
    ivr_cal_ctr #(.NEG(1)) u_ctr_n (.clk(gclk), .rst_n(rst_i), .osc(osc), .arm(arm), .fall(fall_cnt),
                                     .cnt(cnt_n), .done(done_n), .rise(), .edge_any());
    logic done_n_q;  // negedge result seen on the posedge, half a cycle later
    always_ff @(posedge gclk or negedge rst_i)
        if (!rst_i) done_n_q <= 1'b0; else done_n_q <= done_n;

    // ---- control
    typedef enum logic [3:0] {
        S_WAIT,      // settle after reset, SENS selected, top code
        S_EDGE0,     // first edge on REF (R7: time-out restarts the wait)
        S_REF,       // REF selected: holdoff, then 2 periods counted between falling edges
        S_DUM,       // DUM selected: holdoff, then 2 periods counted between rising edges
        S_DECIDE,
        S_SENS,      // SENS selected again: wait one OUT edge
        S_END
    } state_t;
    state_t st;

    logic [11:0] tmr;           // wait, holdoff and time-out timer (restarts at each OUT edge)
    logic [5:0]  code, result;
    logic [2:0]  bitn;          // bit under trial, 6 = confirming trial
    logic [12:0] dref;          // REF half-counts
    logic signed [13:0] d;      // REF - DUM
    logic [1:0]  sel;           // 0 SENS, 1 REF, 2 DUM
    logic [1:0]  retry;         // waits for the first edge that timed out (R7)

    always_ff @(posedge gclk or negedge rst_i) begin
        if (!rst_i) begin
            st <= S_WAIT; tmr <= '0; code <= 6'd63; result <= '0; bitn <= 3'd5;
            dref <= '0; d <= '0; sel <= 2'd0; arm <= 1'b0; retry <= '0;
            valid <= 1'b0; cal_err <= 1'b0; run_en <= 1'b1;
        end else begin
            case (st)
            S_WAIT: begin  // SENS selected at the top code: a discharged pin charges fastest
                sel <= 2'd0; code <= 6'd63; arm <= 1'b0;
                if (tmr == 12'(WAIT_CYC - 1)) begin
                    // 6-bit successive approximation from the MSB; each trial selects REF first
                    tmr <= '0; sel <= 2'd1; code <= 6'd32; result <= '0; bitn <= 3'd5;
                    st <= S_EDGE0;
                end else tmr <= tmr + 12'd1;
            end
            S_EDGE0: begin  // REF at the first trial code: its first edge starts the trial
                if (rise_p) begin tmr <= '0; st <= S_REF; end
                else if (tmr == 12'(TIMEOUT_CYC - 1)) begin
                    // R7: the supply or the reference may not have been ready: wait again, at most
                    // RETRIES times; then no OUT edge is a fault (REF shorted, OUT stuck), not a hang
                    tmr <= '0;
                    if (retry == 2'(RETRIES)) begin cal_err <= 1'b1; sel <= 2'd0; st <= S_END; end
                    else begin retry <= retry + 2'd1; st <= S_WAIT; end
                end else tmr <= tmr + 12'd1;
            end
            S_REF, S_DUM: begin
                if (!arm) begin
                    // an edge that the switch itself makes (the node jumping through a threshold)
                    // falls inside the holdoff and is not counted
                    if (tmr == 12'(HOLDOFF_CYC - 1)) begin arm <= 1'b1; tmr <= '0; end
                    else tmr <= tmr + 12'd1;
                end else if (done_p && done_n_q) begin
                    arm <= 1'b0; tmr <= '0;
                    if (st == S_REF) begin
                        // both clock edges count: half-counts of 62.5 ns, D = REF - DUM = K * 10 pF
                        dref <= 13'(cnt_p) + 13'(cnt_n);
                        sel <= 2'd2; st <= S_DUM;      // switch just after REF's last counted edge
                    end else begin
                        d <= 14'(dref) - 14'(cnt_p) - 14'(cnt_n);
                        st <= S_DECIDE;
                    end
                end else if (edge_p) tmr <= '0;
                else if (tmr == 12'(TIMEOUT_CYC - 1)) begin  // no OUT edge for 256 us: open or short
                    cal_err <= 1'b1; arm <= 1'b0; sel <= 2'd0; st <= S_END;
                end else tmr <= tmr + 12'd1;
            end
            S_DECIDE: begin  // still just after DUM's last counted edge
                tmr <= '0;
                if (bitn == 3'd6) begin
                    // off TARGET, or DUM's count under a quarter of REF's (DUM open: its pin stray
                    // gone, REF against the switch's node alone; the two are about 1 : 2.75)
                    if (d > TARGET + ERR_TOL || d < TARGET - ERR_TOL
                        || ((14'(dref) - 14'(d)) << 2) < 14'(dref)) cal_err <= 1'b1;
                    sel <= 2'd0; st <= S_SENS;
                end else begin
                    logic [5:0] keep;
                    keep = (d > TARGET - H) ? code : (code & ~(6'd1 << bitn));  // D long: K too large, keep the bit (m up)
                    if (bitn == 3'd0) begin  // last bit decided: the confirming trial at the code
                        result <= keep; code <= keep; bitn <= 3'd6;
                    end else begin
                        result <= keep; code <= keep | (6'd1 << (bitn - 3'd1)); bitn <= bitn - 3'd1;
                    end
                    sel <= 2'd1; st <= S_REF;  // code changes with the switch to REF: the sink's bias
                end                                // (about 0.7 us) settles before the first discharge
            end
            S_SENS: begin  // R11: SENS must oscillate before valid
                if (rise_p && tmr > 12'(HOLDOFF_CYC)) begin
                    valid <= ~cal_err; st <= S_END;
                end else if (tmr == 12'(TIMEOUT_CYC - 1)) begin
                    cal_err <= 1'b1; st <= S_END;
                end else tmr <= tmr + 12'd1;
            end
            S_END: run_en <= 1'b0;  // every end (valid or cal_err) stops the clock: no hang
            default: st <= S_END;
            endcase
        end
    end

    assign trim     = code;
    assign bin      = code[2:0];
    for (genvar k = 0; k < 7; k++) begin : g_seg
        assign seg[k] = (code[5:3] > 3'(k));
    end
    assign fall_cnt = (st == S_REF);
    assign sel_sens = (sel == 2'd0);
    assign sel_ref  = (sel == 2'd1);
    assign sel_dum  = (sel == 2'd2);
endmodule

// One clock-edge domain's period counter. While arm is low it is cleared. Once armed, it counts the
// OUT edges of one polarity (falling when fall is 1, else rising) seen through its own two-flop
// synchroniser: after the first such edge it counts clock cycles until the third (two periods), then
// holds done. rise and edge_any flag a synchronised rising edge and an edge of either polarity.
module ivr_cal_ctr #(parameter bit NEG = 0) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        arm,
    input  logic        fall,
    output logic [11:0] cnt,
    output logic        done,
    output logic        rise,
    output logic        edge_any
);
    logic s1, s2, s3;
    logic [1:0] ne;
    wire ck = NEG ? ~clk : clk;
    wire fell = ~s2 & s3;
    wire hit  = fall ? fell : rise;
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            {s3, s2, s1} <= 3'b000; ne <= '0; cnt <= '0;
        end else begin
            {s3, s2, s1} <= {s2, s1, osc};
            if (!arm) begin
                ne <= '0; cnt <= '0;
            end else begin
                if (hit && ne != 2'd3) ne <= ne + 2'd1;
                if ((ne == 2'd1 || ne == 2'd2) && cnt != 12'hfff)  // edge #1 to edge #3
                    cnt <= cnt + 12'd1;
            end
        end
    end
    assign rise     = s2 & ~s3;
    assign edge_any = s2 ^ s3;
    assign done     = (ne == 2'd3);
endmodule

// Clock gate: a latch transparent while clk is low and an AND, as the kit's integrated clock-gating
// cell sky130_fd_sc_hd__dlclkp does; the flow maps it to that cell.
module ivr_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef IVR_KIT_ICG
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif
endmodule
