// Bench wrapper for ngspice's d_cosim (Icarus): one input vector and one output vector, so that the
// XSPICE node lists stay in a fixed order. Not part of the product logic.
// XSPICE lists: inputs  [clk rst_n osc]                     -> in[2:0], clk first (most significant)
//               outputs [seg6..seg0 bin2..bin0 trim5..trim0 sel_sens sel_ref sel_dum valid cal_err]
`timescale 1ns/1ps
module ivr_cal_cosim (
    input  logic [2:0]  in,
    output logic [20:0] out
);
    logic [6:0] seg;
    logic [2:0] bin;
    logic [5:0] trim;
    logic sel_sens, sel_ref, sel_dum, valid, cal_err;
    ivr_cal u_cal (.clk(in[2]), .rst_n(in[1]), .osc(in[0]), .seg(seg), .bin(bin), .trim(trim),
                   .sel_sens(sel_sens), .sel_ref(sel_ref), .sel_dum(sel_dum), .valid(valid),
                   .cal_err(cal_err));
    assign out = {seg, bin, trim, sel_sens, sel_ref, sel_dum, valid, cal_err};

    // progress for the bench's log (scripts/whole.tcl prints these lines as they come): each trial's
    // D against the target, then valid or cal_err; into cal_progress.txt in the run folder
    integer fp;
    initial fp = $fopen("cal_progress.txt", "w");
    always @(u_cal.d) if (u_cal.rst_i) begin  // a trial's end, not the reset
        $fdisplay(fp, "%0.1f us: trial at code %0d gave D %0d half-counts (target %0d)",
                  $realtime / 1000.0, trim, u_cal.d, u_cal.TARGET);
        $fflush(fp);
    end
    always @(posedge valid) begin
        $fdisplay(fp, "%0.1f us: valid with code %0d", $realtime / 1000.0, trim);
        $fflush(fp);
    end
    always @(posedge cal_err) begin
        $fdisplay(fp, "%0.1f us: cal_err with code %0d", $realtime / 1000.0, trim);
        $fflush(fp);
    end
endmodule
