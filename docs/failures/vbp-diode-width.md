# A wide reference diode set the mirror unit's current twice too high

Seen (mirror bench): with vbp from 24 devices of W=8 L=16 (96 units' worth of W/L), a W=2 L=16 unit
carried about 10.2 nA instead of Iref/96 = 5.2 nA.

Cause: in the kit's models the current per micron of width in weak inversion depends strongly on the
width (narrow-width threshold shift): W=8 and W=2 devices are not ratioed by W.

Fix: every copy of Iref is built from the unit itself: vbp's diode is 96 units of W=2 L=16, and the
ladder's copy is 96 units too. The mirror's io then lands within about 1 % of 500 nA at code 29.
