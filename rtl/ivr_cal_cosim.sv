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
endmodule
