Reading the settling error
==========================

Two traps were met in the settling bench. Reading v1 at the half-supply crossing of phi2
picked up the coupling of the gate edge, up to 0.13 % in some corners, so v1 is now read
0.5 ns before phi2 falls. A held copy with a lighter clock load than the measured copy
saw different edges and so different injected charge, a 0.2 % difference at ff_hot that
was not settling. Both copies are now the same circuit with the same loads.

Most of the error that remains is drift of the held copy, which moves by about 0.15 mV in
the 250 ns after it has reached the value of the measured copy (ss_cold, local run of
benches/settle.sp), so the printed error is on the safe side.
