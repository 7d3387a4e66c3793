// tb_rtl: the logic's self-checking bench. ivr_cal (rtl/ivr_cal.sv) around the real-number model of the
// analog core (ivr_model), one case after another in one Icarus run, each from power-up.
//
// Plusargs: +pc0=FILE .. +pc3=FILE, the model's parameters at tt, ss, ss_hot and ff (written by the
// model bench, kept in tests/cases/), +tref=S (the reference's start-up after VDD reaches 90 %).
//
// Each case ends with valid or with cal_err, within 3 ms of the supply's ramp, or it is a hang (a
// failure). A case that should calibrate must end with valid, no cal_err, and K at the code it left
// (from the model's periods at 10 and 100 pF) within 2 % of 1.2 us/pF; a case with a fault must end with
// cal_err and no valid. The cases:
//   corner_tt, _ss, _ss_hot, _ff   each corner's parameters, 100 pF on SENS
//   trim_low, trim_high            the window scaled so that m = 0.70 and 1.35 of nominal are needed
//                                  (the trim range's ends)
//   ref_open, dum_open, sens_open  a pin with nothing on it (REF open: REF and DUM alike)
//   ref_short, dum_short, sens_short   a pin shorted to ground
//   out_low, out_high              OUT stuck low or high from the start
//   clock_stop                     the clock stops for 200 us in the middle of the search, then runs:
//                                  valid with K right, or cal_err (the trial it cut is wrong)
//   reset_mid                      rst_n pulses low in the middle of the search
//   ramp_1ms                       a 1 ms supply ramp (the reference and rst_n follow it)
// Then the reset test: from power-up with no reset (every register unknown), rst_n goes low with the
// clock running; every output bit that is x or z, then and 4 clock cycles later, counts in reset_x.
// Prints one line a case (case NAME: pass|FAIL ...), then failures = N, cases = N, reset_x = N.
`timescale 1ns/1ps
module tb_rtl;
    logic clk = 1'b0, rst_n = 1'b0, ref_ok = 1'b0, clk_en = 1'b1;
    logic [6:0] seg;
    logic [2:0] bin;
    logic [5:0] trim;
    logic sel_sens, sel_ref, sel_dum, valid, cal_err, out;

    ivr_cal u_cal (.clk(clk), .rst_n(rst_n), .osc(out), .seg(seg), .bin(bin), .trim(trim),
                   .sel_sens(sel_sens), .sel_ref(sel_ref), .sel_dum(sel_dum), .valid(valid),
                   .cal_err(cal_err));
    ivr_model u_mod (.ref_ok(ref_ok), .seg(seg), .bin(bin), .sel_sens(sel_sens), .sel_ref(sel_ref),
                     .sel_dum(sel_dum), .out(out));

    initial begin #20; forever #62.5 if (clk_en) clk = ~clk; else clk = 1'b0; end

    localparam real STRAY = 3.3e-12;
    real tref = 50e-6;
    integer failures = 0, cases = 0, reset_x = 0;
    reg [8*256-1:0] pf [0:3];
    reg [8*256-1:0] path;

    // the period between two rising OUT edges after skipping two (s); 0 if OUT stops for 1 ms
    task automatic period(output real t);
        real ta;
        t = 0.0;
        fork : pw
            begin
                repeat (2) @(posedge out);
                @(posedge out); ta = $realtime;
                @(posedge out); t = ($realtime - ta) * 1e-9;
                disable pw;
            end
            begin #1e6; disable pw; end
        join
    endtask

    // one case from power-up: tramp the supply's ramp (s); stim 0 none, 1 clock stop, 2 reset pulse
    task automatic run_case(input reg [8*16-1:0] name, input integer expect_valid, input real tramp,
                            input integer stim);
        real t90, tgood, t10, t100, k, t0;
        bit ok;
        reg [8*80-1:0] why;
        cases = cases + 1;
        // power-down: logic in reset, reference off, every pin to 0 V
        rst_n = 1'b0; ref_ok = 1'b0; clk_en = 1'b1;
        u_mod.power_down();
        #1000;
        t0 = $realtime;
        t90 = 0.9 * tramp;
        tgood = tramp * 1.62 / 1.8;
        fork
            begin #((t90 + tref) * 1e9); ref_ok = 1'b1; end
            begin #((tgood + 10e-6) * 1e9); rst_n = 1'b1; end
            begin
                if (stim == 1) begin   // the clock stops in the search's third trial, for 200 us
                    #((tgood + 10e-6 + 100e-6 + 200e-6) * 1e9); clk_en = 1'b0;
                    #200e3; clk_en = 1'b1;
                end else if (stim == 2) begin   // rst_n pulses low in the search
                    #((tgood + 10e-6 + 100e-6 + 250e-6) * 1e9); rst_n = 1'b0;
                    #2000; rst_n = 1'b1;
                end
            end
        join_none
        fork : wait_end
            begin
                #((tgood + 20e-6) * 1e9);
                wait (valid === 1'b1 || cal_err === 1'b1);
                disable wait_end;
            end
            begin #((tramp + 3e-3) * 1e9); disable wait_end; end
        join
        ok = 1'b1; why = "";
        if (valid !== 1'b1 && cal_err !== 1'b1) begin ok = 1'b0; why = "hang: neither valid nor cal_err"; end
        else if (expect_valid == 2 && cal_err === 1'b1 && valid !== 1'b1) begin
            // either ending is right here: cal_err flags the corrupted trial
        end else if (expect_valid != 0) begin
            if (valid !== 1'b1 || cal_err !== 1'b0) begin ok = 1'b0; why = "cal_err where valid was due"; end
            else begin
                u_mod.set_csens(10e-12 + STRAY); period(t10);
                u_mod.set_csens(100e-12 + STRAY); period(t100);
                k = (t100 - t10) / 90e-12 * 1e-6;
                if (k < 1.176 || k > 1.224) begin ok = 1'b0; why = "K off 1.2 us/pF by more than 2 %"; end
                $display("case %0s: code %0d, K %.4f us/pF, valid at %.1f us", name, trim, k,
                         ($realtime - t0) * 1e-3);
            end
        end else if (cal_err !== 1'b1 || valid === 1'b1) begin
            ok = 1'b0; why = "valid where cal_err was due";
        end
        if (ok) $display("case %0s: pass (valid %b, cal_err %b, code %0d)", name, valid, cal_err, trim);
        else begin
            failures = failures + 1;
            $display("case %0s: FAIL: %0s (valid %b, cal_err %b, code %0d)", name, why, valid, cal_err, trim);
        end
        disable fork;
        release u_mod.out;
        clk_en = 1'b1;
        u_mod.short_pin[0] = 0; u_mod.short_pin[1] = 0; u_mod.short_pin[2] = 0;
    endtask

    // the x or z bits of the logic's outputs
    function automatic integer xbits();
        reg [20:0] o;
        integer k, n;
        o = {seg, bin, trim, sel_sens, sel_ref, sel_dum, valid, cal_err};
        n = 0;
        for (k = 0; k < 21; k++) if (o[k] === 1'bx || o[k] === 1'bz) n = n + 1;
        return n;
    endfunction

    real vh0, vl0;
    integer c;
    initial begin
        // ---- the reset test first: from an unknown state, rst_n low with the clock running
        rst_n = 1'bx;
        #3000;
        rst_n = 1'b0;
        #1;
        reset_x = reset_x + xbits();
        repeat (4) @(posedge clk);
        #1;
        reset_x = reset_x + xbits();
        $display("reset: %0d output bits unknown after reset", reset_x);

        if (!$value$plusargs("pc0=%s", path)) begin $display("tb_rtl: no +pc0"); $fatal(1); end
        pf[0] = path;
        if (!$value$plusargs("pc1=%s", path)) begin $display("tb_rtl: no +pc1"); $fatal(1); end
        pf[1] = path;
        if (!$value$plusargs("pc2=%s", path)) begin $display("tb_rtl: no +pc2"); $fatal(1); end
        pf[2] = path;
        if (!$value$plusargs("pc3=%s", path)) begin $display("tb_rtl: no +pc3"); $fatal(1); end
        pf[3] = path;
        if (!$value$plusargs("tref=%f", tref)) tref = 50e-6;
        // ---- each corner's parameters
        for (c = 0; c < 4; c++) begin
            u_mod.load(pf[c]);
            u_mod.set_csens(100e-12 + STRAY);
            case (c)
                0: run_case("corner_tt", 1, 10e-6, 0);
                1: run_case("corner_ss", 1, 10e-6, 0);
                2: run_case("corner_ss_hot", 1, 10e-6, 0);
                3: run_case("corner_ff", 1, 10e-6, 0);
            endcase
        end
        // ---- the rest at tt
        u_mod.load(pf[0]);
        vh0 = u_mod.vh; vl0 = u_mod.vl;
        // the trim range's ends: K = 2 Rw / m, so a window scaled by f needs m scaled by f
        u_mod.vh = vl0 + (vh0 - vl0) * 0.70; u_mod.set_csens(100e-12 + STRAY);
        run_case("trim_low", 1, 10e-6, 0);
        u_mod.vh = vl0 + (vh0 - vl0) * 1.35; u_mod.set_csens(100e-12 + STRAY);
        run_case("trim_high", 1, 10e-6, 0);
        u_mod.vh = vh0;
        // open pins: nothing on the pin but its own node
        u_mod.c_pin[1] = 0.0; run_case("ref_open", 0, 10e-6, 0); u_mod.c_pin[1] = 10e-12 + STRAY;
        u_mod.c_pin[2] = 0.0; run_case("dum_open", 0, 10e-6, 0); u_mod.c_pin[2] = STRAY;
        u_mod.set_csens(0.0); run_case("sens_open", 1, 10e-6, 0); u_mod.set_csens(100e-12 + STRAY);
        // shorted pins
        u_mod.short_pin[1] = 1; run_case("ref_short", 0, 10e-6, 0);
        u_mod.short_pin[2] = 1; run_case("dum_short", 0, 10e-6, 0);
        u_mod.short_pin[0] = 1; run_case("sens_short", 0, 10e-6, 0);
        // OUT stuck
        force u_mod.out = 1'b0; run_case("out_low", 0, 10e-6, 0);
        force u_mod.out = 1'b1; run_case("out_high", 0, 10e-6, 0);
        // the clock stopping, a reset in the search, a slow supply
        run_case("clock_stop", 2, 10e-6, 1);
        run_case("reset_mid", 1, 10e-6, 2);
        run_case("ramp_1ms", 1, 1e-3, 0);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("reset_x = %0d", reset_x);
        $finish;
    end
endmodule
