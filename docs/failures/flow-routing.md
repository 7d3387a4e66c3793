# The logic's detailed routing took 13 minutes

**Found in** the clean-clone CI run of commit ac1067b (2026-12-26): the flow bench (scripts/flow.tcl,
the kit's stock OpenROAD flow on ivr_cal) ran 775 s, almost all of it in detailed routing, and was the
last bench to end (CI 2095 s). The router cleared all but 4 violations in a few iterations, then spent
more than 20 "guides" and "stubborn tiles" iterations on those 4 before it reached 0. The logic had
grown by the retry counter and the DUM check (docs/failures/logic-hang-and-open-dum.md); the first
flow run, on the logic before them, routed in 220 s with the same configuration (35 % utilisation,
placement density 0.6). A run by hand of the same configuration on the new logic was still at 4
violations in its 11th stubborn iteration when it was stopped: the end depends on the route's path.

**Cause.** A core too full for the cells' pin access at one spot: 600 cells at 35 % of a square core.

**Fix.** flow/ivr_cal/config.mk: 25 % utilisation and a placement density of 0.5. `signoff sim
signoff/invaric.toml flow` on the tree of this note's commit: 0 violations after the router's fifth
iteration, routing 172 s, the whole flow 255 s on one core; setup slack 37.58 ns and hold slack
0.095 ns at the slow and fast corners with the 5 % derate (flow/sta.tcl), no antenna violation,
25,985 um2 of core. A run of the flow by hand with the same settings, beside CI's run, ended in the
same database (the same checksum after routing). A router that does not end is still a failed bench, never a
pass: CI's time-out for the bench is 30 minutes.
