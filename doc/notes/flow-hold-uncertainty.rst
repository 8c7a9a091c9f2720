Hold repair of the logic in the stock flow
==========================================

The first run of the stock flow on liamash_logic stopped in clock tree synthesis with RSZ-0060
(maximum buffer count reached). The SDC gave one clock uncertainty of 0.5 ns, which OpenSTA applies
to hold as well as to setup, and with a hold margin of 0.2 ns every register-to-register path of the
falling-edge pipeline (tm_meta to tm_sync, y1_out to y1_last) needed about 0.3 ns of added delay.
After 101 hold buffers the area had grown by 26% and 52 endpoints still missed.

The uncertainty is now 0.5 ns for setup and 0.1 ns for hold, with HOLD_SLACK_MARGIN at 0.1 ns.
The flow then inserts one hold buffer, and the worst hold slack at ff_n40C_1v95 with the 5%
derate is 0.088 ns. Setup keeps more than 39 ns of slack at ss_n40C_1v60, because every path has
half a clock period or more.
