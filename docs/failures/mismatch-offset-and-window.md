# Under mismatch: comparator offsets of up to 21 mV, and a window spread of 4 %

Seen (own rows of part 3 of the corners issue, 30 fixed seeds at tt, schematic, the clean-clone CI run
on commit ff4eb17):
- compcal: the hi comparator's offset spans -19.07 ... +21.08 mV, the lo one's -13.41 ... +18.96 mV,
  8 of 30 outside +-10 mV each (comp_offset_hi_mm, comp_offset_lo_mm). Nominal offsets are under
  0.2 mV at every corner.
- refblk: the window VH - VL spans 267.4 ... 312.8 mV (290.5 nominal), 2 of 30 under 270
  (ref_window_mm); VL spreads with about 30 mV sigma.

Why they matter: both comparators' offsets and the window's spread change K by their share of the
window (20 mV is 7 %). Calibration takes that out, but only while the trim can reach it on top of Rw's
silicon spread: m = 0.74 ... 1.29 is needed there (design review R2) and 0.698 ... 1.354 is built, a
margin of about 5 %. VL's spread also eats the 2Io sink's headroom at ss (VL 0.63 V nominal).

Causes:
- ivr_comp: the input pair is W=5 L=0.5 (2.5 um2 each) and its lvt loads W=1 L=0.5 (0.5 um2 each);
  the loads' mismatch, referred to the input, dominates.
- ivr_ref: vbp's current (which feeds the ladder and every Io unit) is set by the vbn diode M1, a
  single W=2 L=4 device, against its 4-unit copy Mv. Its spread (ivbp 4.0 % sigma against Iref's
  1.9 %) reaches the window; K itself does not see it, since the Io arrays hang on the same vbp.

Fix: not made yet; both rows stay pending. ivr_ref: M1 and Mv as composites of identical units (series
and parallel, so that vbn and the ratios to the other vbn mirrors stay), before ivr_ref is drawn.

ivr_comp, attempt 1 (the drawn core's issue, before drawing; scratch copy of the tree, compcal on the
schematic, `signoff sim ... compcal --samples 30` at tt and nominal runs at ss and ff):

| | pair | loads (M3, M4) | offsets, 30 seeds (hi; lo), mV | samples outside +-10 mV (hi; lo) | comp_r6 tt / ss / ff (ns) |
|---|---|---|---|---|---|
| as built | W=5 L=0.5 | W=1 L=0.5 | -19.07 ... +21.08; -13.41 ... +18.96 | 8; 8 | 29.28 / 33.04 / 36.92 |
| attempt 1 | W=10 L=1 (4x area) | W=2 L=1 (4x area, same W/L) | -10.08 ... +11.33; -27.83 ... +10.27 | 2; 2 | 48.72 / 58.08 / 30.88 |

The spread about halved (as 4x the area should give), but the tails stay outside +-10 mV (the lo
comparator's -27.83 mV in one sample: the stage-2 devices and the clamps, W=0.42 to 1, are not
resized), and comp_r6 grew by two thirds at tt and ss from the larger load on x. Not kept: the drawn
comparator keeps the first sizing, and both offset rows stay pending. The drawn comparator's routing
capacitance (docs/failures/comp-routing-capacitance.md) now weighs more on R6 than this sizing did.

Follow-up (ivr_comp, the note "Comparator offset and R6: from the three-stage mirror comparator to
resistor-loaded stages"): the mirror loads are gone; the input stage is an lvt pair W=10 L=1 on matched
res_xhigh_po loads, with no added capacitance on a slewing node, and later stages' mismatch divided by
the gain before them.
