Reset at time zero under d_cosim
================================

In benches/logicprobe.sp the selects were all low for the first 73 ns although rst_n was low from
time zero. ngspice hands d_cosim no edge at time zero, so the asynchronous reset of liamash_logic
first acts at the first falling clk edge. A bench must therefore hold rst_n low across at least one
falling clk edge, and the input mux sees no select until then.
