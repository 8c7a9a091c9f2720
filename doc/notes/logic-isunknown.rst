Unknown-output check in Icarus
==============================

The reset check of the logic's first Icarus bench used ``$isunknown`` on a concatenation of the
outputs. Icarus Verilog 13.0 returned 1 for that concatenation although every bit was 0 or 1
(a four-line module reproduces it), so every clock was counted as an unknown output. The checks
of tests/cases/logic_tb.sv and tests/cases/logic_reset_tb.sv compare the reduction XOR of the
outputs with ``1'bx`` instead, which finds an X or Z in any bit.
