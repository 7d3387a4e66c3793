# The mirror's well had its n taps only at the edge

Seen (signoff run signoff/ivr_mirror.toml --only drawn, the placement script's first drawing): Magic's
rule LU.3, "P-diff distance to N-tap must be < 15.0um", failed on 409 shapes; the KLayout deck does not
check it. The unit array is 166 x 105 um, and the cascodes reach 19 um into the well from its ring.

Cause: the n-well's only taps were its n+ ring. Under the old row-based layout every row had a tap at
least every 12 um; the placement script drew the ring that the matching wants and nothing inside it.

Fix: six n+ tap strips cross the whole well, each a side of the ring (tap, li, metal 1 to VDD) joined to
its left and right sides, after array rows 5, 11, 16, 17, 22 and 28: symmetric about the middle row 17,
and none inside a two-row slice. Each adds 0.6 um to the pitch at its row boundary; every p diffusion
now lies within about 9 um of a tap, and DRC passes in both tools.
