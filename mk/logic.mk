LOGIC_VVP := build/rtl/liamash_logic.vvp

.PHONY: logic-vvp
logic-vvp: $(LOGIC_VVP)

# d_cosim loads this file through libvvp: the module must be the only top and carry a timescale
$(LOGIC_VVP): rtl/liamash_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s liamash_logic -o $@ $<
