# The NMOS sink's cascode bias gave a false operating point

Seen (mirror bench, first cut): with a res_xhigh_po resistor setting the cascode bias of the 1:2 NMOS
sink, some codes' operating point had a node near 1e9 V and 1.2 mA from the supply.

Cause: the kit's res_xhigh_po body is a behavioural source whose value depends on its own voltage;
Newton steps far outside the range let it settle on a non-physical solution (the trap that the tool
notes name).

Fix: the sink is a self-biased low-voltage cascode with no resistor (three branches, each a W=4 L=16
bottom under a W=160 L=2 top device). The mirror bench prints idd_spread_pct over all 64 codes so that
a false operating point at any code shows.
