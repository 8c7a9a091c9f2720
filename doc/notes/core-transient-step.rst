Whole-core transient step
=========================

The first idd deck ran ``tran 200p 6.01u``. ngspice takes the print step as the largest time step
when no maximum is given, so every clock was cut into at least 625 points. With stand-in amplifier
cells from the design scratch area, 48 clocks took 9 min 19 s of CPU at tt (11.6 s a clock), which
would have put the 1024-clock sine record near three and a half hours. The whole-core decks now run
``tran 1n ... 0 5n``: about 95 accepted points a clock, nearly all of them within 5 ns of a clock
edge, and 2.9 s a clock on the same stand-ins. Tighter tolerances (reltol, vntol), the gear method
and the sparse solver were each tried on 12 clocks and none was faster.
