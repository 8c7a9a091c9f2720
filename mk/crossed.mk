CROSSED_CONFIG := corners/crossed.toml
CROSSED_CORNERS := ss_85c_1v62,ss_m40c_1v98,ff_85c_1v62,ff_m40c_1v98,ss_m40c_1v62_rc_low,ff_85c_1v98_rc_high
CROSSED_BENCHES := ota settle sample comparator bias clockgen
CROSSED_JOBS ?= 2

.PHONY: crossed vcm-well comparator-mismatch code-extremes swing-records

# A bench that fails keeps its folder and exit status, and the table
# script then fails the target on its missing figures.
crossed: netlists layout
	@for bench in $(CROSSED_BENCHES); do \
		signoff sim $(CROSSED_CONFIG) $$bench --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) \
			--out build/crossed/$$bench; \
		status=$$?; mkdir -p build/crossed/$$bench; echo $$status > build/crossed/$$bench/exit_status; \
	done
	$(PYTHON) -m liamash.crossed crossed --runs build/crossed --corners $(CROSSED_CORNERS)

# The deck reads the junction currents of named devices, which only the schematic keeps, so it
# runs with --schematic.
vcm-well: netlists
	@signoff sim $(CROSSED_CONFIG) vcmwell --corner ss_cold,ff_hot --schematic -j $(CROSSED_JOBS) --out build/vcm-well; \
		status=$$?; mkdir -p build/vcm-well; echo $$status > build/vcm-well/exit_status
	$(PYTHON) -m liamash.crossed vcm-well --runs build/vcm-well

# 30 fixed-seed samples at tt, for the stage-1 and the flash setting
comparator-mismatch: netlists layout
	@signoff sim $(CROSSED_CONFIG) threshold -j $(CROSSED_JOBS) --out build/comparator-mismatch; \
		status=$$?; mkdir -p build/comparator-mismatch; echo $$status > build/comparator-mismatch/exit_status
	$(PYTHON) -m liamash.crossed mismatch --runs build/comparator-mismatch

# Both test codes and the stage-1 offset at the first CODE_SAMPLES mismatch samples at tt, which
# names the samples of most negative and most positive offset among them. signoff runs samples
# from the first only, and each sample costs two testmode records. A sample outside a row's bound
# makes signoff exit 1, and the table script then fails the target.
CODE_SAMPLES ?= 4

code-extremes: netlists layout logic-vvp
	@signoff sim signoff/liamash.toml offset --corner tt --samples $(CODE_SAMPLES) -j $(CROSSED_JOBS) \
		--out build/code-extremes/offset; \
		status=$$?; mkdir -p build/code-extremes/offset; echo $$status > build/code-extremes/offset/exit_status
	@signoff sim $(CROSSED_CONFIG) testmode --samples $(CODE_SAMPLES) -j $(CROSSED_JOBS) \
		--out build/code-extremes/testmode; \
		status=$$?; mkdir -p build/code-extremes/testmode; echo $$status > build/code-extremes/testmode/exit_status
	$(PYTHON) -m liamash.crossed codes --runs build/code-extremes --samples $(CODE_SAMPLES)

# The two 1024-clock sine records at the ends of the stage-1 swing, side by side.
SWING_RUNS := build/swing-records

swing-records: netlists layout logic-vvp
	@mkdir -p $(SWING_RUNS)
	@(signoff sim signoff/liamash.toml sine --corner ff_hot --at vdd=1.62 --out $(SWING_RUNS)/ff_hot_1v62 \
		>$(SWING_RUNS)/ff_hot_1v62.log 2>&1; echo $$? >$(SWING_RUNS)/ff_hot_1v62.status) & \
	(signoff sim signoff/liamash.toml sine --corner ss_cold --at level_dbfs=-1 --out $(SWING_RUNS)/ss_cold_m1dbfs \
		>$(SWING_RUNS)/ss_cold_m1dbfs.log 2>&1; echo $$? >$(SWING_RUNS)/ss_cold_m1dbfs.status) & \
	wait
	@for run in ff_hot_1v62 ss_cold_m1dbfs; do \
		mkdir -p $(SWING_RUNS)/$$run; cp $(SWING_RUNS)/$$run.status $(SWING_RUNS)/$$run/exit_status; \
	done
	$(PYTHON) -m liamash.crossed records --runs $(SWING_RUNS)
