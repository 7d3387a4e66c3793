// ivr_model: real-number model of the invaric analog core (ivr_core), for Icarus.
//
// The timing node is the selected pin with the switch's own capacitance beside it, Ctot = Cpin + Cs
// (Cs while charging; Csdis while discharging, when the sink's drain has joined the node).
// Io charges it all the time; while OUT is high the sink, r(code) * Io, pulls beside it, so
//     charging     dV/dt = +(Io - If) / Ctot          (OUT low, until TS reaches vh)
//     discharging  dV/dt = -((r - 1) Io + If) / Ctot  (OUT high, until TS reaches vl)
// and each crossing reaches OUT td(S) later, S being the slope, the node running on meanwhile: OUT
// turns when the node reaches vh + S td(S) (vl - S td(S)). td(S), measured from the tap's crossing,
// holds the comparator's offset as Vos / S too (negative where the offset leads). With r = 2 and If << Io a period is
//     T = 2 (C + Cs) Vwin / Io * 1 / (1 - (If/Io)^2) + tau_d terms,   Vwin = vh - vl
// the leakage bend being (1/(Io - If) + 1/(Io + If)) Io / 2. Each OUT edge moves the switch's charge
// q_on (rise: the sink joins) or q_off (fall) into the node: dV = q / Ctot.
// Io(code) = io_tab[code]; td(S) is interpolated in 1/S between three measured slopes (clamped).
// Pins: a deselected pin keeps its voltage; on a switch the node's Cs shares its charge with the newly
// selected pin (V = (Cs V_tn + Cpin V_pin) / (Cs + Cpin)). Before ref_ok (the reference settled,
// from transistors) nothing moves: no current, OUT low. Every pin starts at 0 V.
//
// Parameters are loaded by load(file): one "name value" a line, SI units (A, V, F, C, s), written by
// the model bench (scripts/model.tcl) from its block runs; csens/cref/cdum are the pins' capacitors
// with their strays; a line that starts with '# ' and a word is a comment. set_csens() changes the sensor between
// measurements; short_pin[] and power_down() are the logic bench's faults and restarts.
`timescale 1ns/1ps
module ivr_model (
    input  logic       ref_ok,    // the reference has settled (the bench raises it)
    input  logic [6:0] seg,
    input  logic [2:0] bin,
    input  logic       sel_sens,
    input  logic       sel_ref,
    input  logic       sel_dum,
    output logic       out
);
    real io_tab [0:63];   // Io at each code (A)
    real r_tab  [0:63];   // sink ratio at each code
    real vh, vl, cs, csdis, i_f, q_on, q_off;
    real td_s [0:2];      // slopes (V/s), ascending
    real td_hi [0:2];     // hi comparator + latch delay (s) at those slopes
    real td_lo [0:2];
    real c_pin [0:2];     // 0 SENS, 1 REF, 2 DUM (F)
    real v_pin [0:2];     // the pins' voltages (the selected one follows the node)
    real v;               // the timing node = the selected pin (V)
    real t_last;          // time of v's last update (s)
    integer sel;          // 0, 1, 2 or -1 (none)
    logic   loaded = 1'b0;
    bit     stuck = 1'b0;   // OUT did not turn (forced by the bench)

    // ---- parameters
    task automatic load(input reg [8*256-1:0] fname);
        integer fd, n, k, idx;
        reg [8*200-1:0] line;
        reg [8*16-1:0] name;   // a parameter's name, right-aligned
        real val;
        fd = $fopen(fname, "r");
        if (fd == 0) begin $display("ivr_model: cannot open %0s", fname); $fatal(1); end
        n = 0;
        while ($fgets(line, fd)) begin
            k = $sscanf(line, "%s %f", name, val);
            if (k == 2 && name != "#") begin   // a comment line: '#', a space, then words
                n = n + 1;
                if ($sscanf(name, "io_%d", idx) == 1) io_tab[idx] = val;
                else if ($sscanf(name, "r_%d", idx) == 1) r_tab[idx] = val;
                else if (name == "vh") vh = val;
                else if (name == "vl") vl = val;
                else if (name == "cs") cs = val;
                else if (name == "csdis") csdis = val;
                else if (name == "i_f") i_f = val;
                else if (name == "q_on") q_on = val;
                else if (name == "q_off") q_off = val;
                else if (name == "td_s0") td_s[0] = val;
                else if (name == "td_s1") td_s[1] = val;
                else if (name == "td_s2") td_s[2] = val;
                else if (name == "td_hi0") td_hi[0] = val;
                else if (name == "td_hi1") td_hi[1] = val;
                else if (name == "td_hi2") td_hi[2] = val;
                else if (name == "td_lo0") td_lo[0] = val;
                else if (name == "td_lo1") td_lo[1] = val;
                else if (name == "td_lo2") td_lo[2] = val;
                else if (name == "csens") c_pin[0] = val;
                else if (name == "cref") c_pin[1] = val;
                else if (name == "cdum") c_pin[2] = val;
                else begin $display("ivr_model: unknown parameter %0s", name); $fatal(1); end
            end
        end
        $fclose(fd);
        if (n < 64 * 2 + 19) begin $display("ivr_model: %0s has %0d parameters", fname, n); $fatal(1); end
        loaded = 1'b1;
    endtask

    task automatic set_csens(input real c);  // the sensor with its stray (F)
        c_pin[0] = c;
    endtask

    // the bench's faults: a pin shorted to ground holds the node at 0 V while it is selected
    bit short_pin [0:2] = '{0, 0, 0};
    // back to power-up: every pin at 0 V, OUT low, nothing pending (the bench calls it with ref_ok low)
    bit restart = 0;
    task automatic power_down();
        restart = 1;
        wait (restart == 0);
    endtask

    // ---- the code the trim lines carry (thermometer segments of 8 units, binary 1, 2, 4)
    function automatic integer code_of();
        integer k, c;
        c = 0;
        for (k = 0; k < 7; k++) c = c + (seg[k] === 1'b1 ? 8 : 0);
        c = c + (bin[0] === 1'b1 ? 1 : 0) + (bin[1] === 1'b1 ? 2 : 0) + (bin[2] === 1'b1 ? 4 : 0);
        return c;
    endfunction
    function automatic integer sel_of();
        if (sel_sens === 1'b1 && sel_ref !== 1'b1 && sel_dum !== 1'b1) return 0;
        if (sel_ref === 1'b1 && sel_sens !== 1'b1 && sel_dum !== 1'b1) return 1;
        if (sel_dum === 1'b1 && sel_sens !== 1'b1 && sel_ref !== 1'b1) return 2;
        return -1;
    endfunction

    // the comparator and latch delay at slope s (V/s, magnitude), interpolated in 1/s
    function automatic real td_of(input real s, input bit hi);
        real x, x0, x1, y0, y1;
        integer k;
        if (s < td_s[0]) s = td_s[0];
        if (s > td_s[2]) s = td_s[2];
        k = (s <= td_s[1]) ? 0 : 1;
        x = 1.0 / s; x0 = 1.0 / td_s[k]; x1 = 1.0 / td_s[k + 1];
        y0 = hi ? td_hi[k] : td_lo[k];
        y1 = hi ? td_hi[k + 1] : td_lo[k + 1];
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // the node's slope now (V/s)
    function automatic real slope();
        real ct, io, r;
        integer c;
        if (ref_ok !== 1'b1) return 0.0;
        if (sel >= 0 && short_pin[sel]) return 0.0;
        if (stuck) return 0.0;
        c = code_of();
        io = io_tab[c]; r = r_tab[c];
        ct = (out ? csdis : cs) + ((sel >= 0) ? c_pin[sel] : 0.0);
        return out ? -((r - 1.0) * io + i_f) / ct : (io - i_f) / ct;
    endfunction

    // brings v up to now at the slope sl that held since t_last
    task automatic advance(input real sl);
        real now;
        now = $realtime * 1e-9;
        v = v + sl * (now - t_last);
        t_last = now;
        if (sel >= 0) v_pin[sel] = v;
    endtask

    // ---- the event loop: wait for the node to reach the point where OUT turns, or an input change
    real s, tc, vt;
    integer ns;
    logic out_was;
    realtime t_same = -1.0;
    integer n_same = 0;
    initial begin
        out = 1'b0; v = 0.0; t_last = 0.0; sel = -1;
        v_pin[0] = 0.0; v_pin[1] = 0.0; v_pin[2] = 0.0;
        wait (loaded);
        sel = sel_of();
        forever begin
            advance(0.0);
            s = slope();
            // OUT turns where the node has run td past the tap
            vt = out ? (vl + s * td_of(-s, 1'b0)) : (vh + s * td_of(s, 1'b1));
            if (s == 0.0) tc = 1.0;  // nothing moves: wait for an input
            else tc = (vt - v) / s;
            if (tc < 0.0) tc = 0.0;
            // a guard against a loop that makes no time: many passes at one instant stop the run
            if ($realtime == t_same) begin
                n_same = n_same + 1;
                if (n_same > 1000) begin
                    $display("ivr_model: 1000 passes at %t without time moving", $realtime); $fatal(1);
                end
            end else begin t_same = $realtime; n_same = 0; end
            fork : wait_event
                begin #(tc * 1e9); disable wait_event; end
                begin @(seg or bin or sel_sens or sel_ref or sel_dum or ref_ok or restart); disable wait_event; end
            join
            advance(s);   // the slope of the interval that ended, before the inputs changed it
            if (restart) begin
                v = 0.0; v_pin[0] = 0.0; v_pin[1] = 0.0; v_pin[2] = 0.0; out = 1'b0;
                stuck = 1'b0; restart = 0;
            end
            if (sel >= 0 && short_pin[sel]) begin v = 0.0; v_pin[sel] = 0.0; end
            // at the turning point, or within the time resolution (1 ps) of it
            if (s != 0.0 && (vt - v) / s <= 1e-12) begin
                out_was = out;
                out = ~out;
                // a bench that forces OUT (stuck high or low) keeps it: the node then rests there
                #0 if (out === out_was) stuck = 1'b1;
                v = v + (out ? q_on : q_off) / ((out ? csdis : cs) + ((sel >= 0) ? c_pin[sel] : 0.0));
                if (sel >= 0) v_pin[sel] = v;
            end
            ns = sel_of();
            if (ns != sel) begin
                // the node's own capacitance shares its charge with the newly selected pin
                if (ns >= 0 && short_pin[ns]) begin
                    v = 0.0;
                end else if (ns >= 0) begin
                    v = (cs * v + c_pin[ns] * v_pin[ns]) / (cs + c_pin[ns]);
                    v_pin[ns] = v;
                end
                sel = ns;
            end
        end
    end
endmodule
