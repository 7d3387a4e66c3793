# The channel gates were nearly off at mid-rail on a low, cold supply

Seen: the ksupply bench at tt, 1.62 V, printed a force-gate drop v(tn) - v(sens) of 153 mV (half its
peak-to-peak over a period; 48 mV at 1.80 V, 18 mV at 1.98 V). A DC check of the transmission gate
(W=1 L=0.5, regular Vt) gave Ron = 1.4 MOhm at 0.9 V on ss, -20 C, 1.62 V: 0.7 V at 0.5 uA.

Cause: with regular-Vt devices on 1.62 V, neither half of a transmission gate is on near mid-rail when
cold (NMOS Vgs ~0.7 V against its threshold, PMOS Vsg ~0.7 V against ~0.9 V). The sense gates kept
the drop out of K (design review R1), but tn then swung far beyond the pin and ate the Io source's
headroom at the top of the window.

Fix: the force, sense and steering gates are lvt transmission gates (force and steering: N W=2 L=0.35
with P W=4 L=0.35; sense: half that). The same DC check gives under 5 kOhm from 0.63 to 1.25 V at
ss -20 C, ss 85 C and ff 85 C, with under 1 pA of off leakage at 0.3 V across.
