NETLIST_FILES := spice/liamash_core.spice spice/liamash_int1.spice spice/liamash_int2.spice \
	spice/liamash_phase_gate.spice $(NETLISTS)
INT1_REPORT := build/signoff/liamash_int1/report.json

.PHONY: area

# area of the core: the drawn integrator from its signoff report, the rest from device footprints
# scaled by the ratio of drawn to footprint area of the integrator
area: netlists
	@test -s $(INT1_REPORT) || { echo "area: run signoff on signoff/liamash_int1.toml first"; exit 1; }
	$(PYTHON) -m liamash.area --drawn-um2 \
		$$($(PYTHON) -c "import json; print(json.load(open('$(INT1_REPORT)'))['figures']['liamash_int1.area_um2'])") \
		$(NETLIST_FILES)
