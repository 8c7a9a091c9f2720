LOGIC_VVP := build/rtl/liamash_logic.vvp

.PHONY: logic-vvp
logic-vvp: $(LOGIC_VVP)

# d_cosim loads this file through libvvp: the module must be the only top and carry a timescale
$(LOGIC_VVP): rtl/liamash_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s liamash_logic -o $@ $<

.PHONY: logic-bench logic-reset logic-flow

# the logic's Icarus benches and its OpenROAD flow, each as signoff runs it
logic-bench:
	signoff sim signoff/liamash.toml logic --out build/signoff/logic-bench

logic-reset:
	signoff sim signoff/liamash.toml reset --out build/signoff/logic-reset

logic-flow:
	signoff sim signoff/liamash.toml flow --out build/signoff/logic-flow
