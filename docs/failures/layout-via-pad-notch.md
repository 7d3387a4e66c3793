# A via pad beside a narrower wire left a notch under the metal spacing

Seen: the first drawings of ivr_latch and ivr_switch failed DRC (signoff run ... --only drawn) with
m2.2 in the latch (8 in KLayout's deck, 40 in Magic's) and m1.2 in the switch (16 and 96), each at a
via pad next to its own net's wire; LVS passed.

Cause: a via1 pad is 0.32 um square, while the jog or strap leaving it was 0.20 (metal 2) or 0.23 um
(metal 1) wide. Where a second piece of the same net stood 0.12 um or less beside the pad (the latch's
output vertical 0.6 um from its drain via; the switch's pin vertical beside an outer column), the part
of the pad that stands out past the wire faced it across a gap under 0.14 um: a notch, which both
decks count as a spacing error within one net.

Fix: the drain jogs (latch) and the source/drain straps (switch) are drawn as tall as the via pads,
0.32 um, so no pad stands out beside them; the straps moved 0.05 um to keep 0.18 um from the centre
columns, and the switch's p+ ring 0.1 um up. Both cells then pass DRC in both decks.
