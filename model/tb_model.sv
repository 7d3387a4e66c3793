// tb_model: the model bench's Icarus top. ivr_cal (the RTL that the circuit runs) calibrates the model
// of the analog core (ivr_model) from power-up, or the model runs at a fixed code without the logic.
//
// Plusargs: +params=FILE (ivr_model's parameters), +mode=cal or +mode=fixed, +csens=F (the sensor,
// without its 3.3 pF stray; default 100 pF), +tref=S (the reference's start-up after VDD reaches 90 %,
// from the transistor run), +vdd=V, +code=N (fixed mode).
// cal:   VDD ramps over 10 us (90 % at 9 us); rst_n rises 10 us after VDD reaches 1.62 V; the 8 MHz
//        clock runs from 20 ns. Prints valid, cal_err, code, t_valid_us (from VDD reaching 90 %), then,
//        with the code the logic left and SENS selected, the period at 10, 22, 47, 68 and 100 pF and
//        their best-fit slope k_us_per_pf, lin_pct_fs and t0_us (the period with the stray alone).
//        A calibration that ends in neither valid nor cal_err within 3 ms prints hang = 1.
// fixed: code N, SENS selected, the reference on from the start; prints t_us, the period at csens
//        (the second whole period, from a pin at 0 V).
`timescale 1ns/1ps
module tb_model;
    logic clk = 1'b0, rst_n = 1'b0, ref_ok = 1'b0;
    logic [6:0] seg;
    logic [2:0] bin;
    logic [5:0] trim;
    logic sel_sens, sel_ref, sel_dum, valid, cal_err, out;
    logic [6:0] f_seg;
    logic [2:0] f_bin;
    logic fixed_mode = 1'b0;

    ivr_cal u_cal (.clk(clk), .rst_n(rst_n), .osc(out), .seg(seg), .bin(bin), .trim(trim),
                   .sel_sens(sel_sens), .sel_ref(sel_ref), .sel_dum(sel_dum), .valid(valid),
                   .cal_err(cal_err));
    // in fixed mode the trim lines come from the bench, SENS selected
    ivr_model u_mod (.ref_ok(ref_ok), .seg(fixed_mode ? f_seg : seg), .bin(fixed_mode ? f_bin : bin),
                     .sel_sens(fixed_mode ? 1'b1 : sel_sens), .sel_ref(fixed_mode ? 1'b0 : sel_ref),
                     .sel_dum(fixed_mode ? 1'b0 : sel_dum), .out(out));

    localparam real STRAY = 3.3e-12;
    real csens, tref, vdd, t90, tgood, t_valid;
    real tp [0:4];
    real cs_list [0:4];
    reg [8*256-1:0] pfile;
    reg [8*8-1:0] mode;
    integer code, k;

    initial begin #20; forever #62.5 clk = ~clk; end

    // the period between two rising OUT edges after skipping n of them (s)
    task automatic period(input integer skip, output real t);
        real ta;
        repeat (skip) @(posedge out);
        @(posedge out); ta = $realtime;
        @(posedge out); t = ($realtime - ta) * 1e-9;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", pfile)) begin $display("tb_model: no +params"); $fatal(1); end
        if (!$value$plusargs("mode=%s", mode)) mode = "cal";
        if (!$value$plusargs("csens=%f", csens)) csens = 100e-12;
        if (!$value$plusargs("tref=%f", tref)) tref = 50e-6;
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("code=%d", code)) code = 29;
        u_mod.load(pfile);
        u_mod.set_csens(csens + STRAY);
        if (mode == "fixed") begin
            fixed_mode = 1'b1;
            f_bin = code[2:0];
            for (k = 0; k < 7; k++) f_seg[k] = (code[5:3] > k);
            ref_ok = 1'b1;
            period(1, tp[0]);
            $display("t_us = %.6f", tp[0] * 1e6);
            $finish;
        end
        // ---- calibration from power-up
        t90 = 9e-6;
        tgood = 10e-6 * 1.62 / vdd;
        fork
            begin #((t90 + tref) * 1e9); ref_ok = 1'b1; end
            begin #((tgood + 10e-6) * 1e9); rst_n = 1'b1; end
        join_none
        fork : run
            begin wait (valid === 1'b1 || cal_err === 1'b1); disable run; end
            begin #3e6; disable run; end
        join
        if (valid !== 1'b1 && cal_err !== 1'b1) begin
            $display("hang = 1");
            $finish;
        end
        t_valid = $realtime * 1e-9 - t90;
        $display("hang = 0");
        $display("valid = %0d", valid === 1'b1);
        $display("cal_err = %0d", cal_err === 1'b1);
        $display("code = %0d", trim);
        $display("t_valid_us = %.3f", t_valid * 1e6);
        if (valid !== 1'b1) $finish;
        // ---- the transfer at the code it left, SENS selected (the logic's clock is gated)
        cs_list[0] = 10e-12; cs_list[1] = 22e-12; cs_list[2] = 47e-12; cs_list[3] = 68e-12;
        cs_list[4] = 100e-12;
        for (k = 0; k < 5; k++) begin
            u_mod.set_csens(cs_list[k] + STRAY);
            period(2, tp[k]);
            $display("t_%03dpf_us = %.6f", $rtoi(cs_list[k] * 1e12 + 0.5), tp[k] * 1e6);
        end
        begin : fit
            real sx, sy, sxx, sxy, b, a, w, res;
            sx = 0; sy = 0; sxx = 0; sxy = 0;
            for (k = 0; k < 5; k++) begin
                sx = sx + cs_list[k] * 1e12; sy = sy + tp[k] * 1e6;
                sxx = sxx + (cs_list[k] * 1e12) ** 2; sxy = sxy + cs_list[k] * 1e12 * tp[k] * 1e6;
            end
            b = (5 * sxy - sx * sy) / (5 * sxx - sx * sx);
            a = (sy - b * sx) / 5;
            w = 0;
            for (k = 0; k < 5; k++) begin
                res = tp[k] * 1e6 - (a + b * cs_list[k] * 1e12);
                if ((res < 0 ? -res : res) > (w < 0 ? -w : w)) w = res;
            end
            $display("k_us_per_pf = %.5f", b);
            $display("lin_pct_fs = %.4f", (w < 0 ? -w : w) / (tp[4] * 1e6) * 100);
        end
        u_mod.set_csens(STRAY);
        period(2, tp[0]);
        $display("t0_us = %.4f", tp[0] * 1e6);
        $finish;
    end
endmodule
