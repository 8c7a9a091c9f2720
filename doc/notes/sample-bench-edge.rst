Sample bench segment edges
==========================

The first sample bench changed the pin levels and the selects on the falling clock edge, as the
logic drives the selects. The pin segments then read a gain error of about -1.4% at tt, while
the per-clock steps of v1 were within 0.1% of ideal. The last clock of each segment was the
cause. Its sampling gate opens about 1.5 ns after the falling edge, so that sample was taken
on an input that had already moved to the next level, and one wrong sample in 24 was enough.
Inputs and selects now change 20 ns into phi2, and the pins read within 0.1% FS at tt.

The logic changes the selects on the falling edge too, so the last sample before a change of
test mode can be taken partly on the new source. It is one sample, and the 16 flush clocks that
follow every change of tm discard it.
