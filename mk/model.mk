MODEL_RUNS := build/model-runs
MODEL_JOBS ?= 3
MODEL_SAMPLES ?= 30

.PHONY: model-corners sndr-amplitude model-spectrum code-mismatch

# The model bench at the three corners, once for both plots; each run leaves its parameters
# beside its log. A corner that misses a row makes signoff exit 1, and the sweep then fails on
# its missing parameters.
model-corners: $(MODEL_RUNS)/corners/exit_status

$(MODEL_RUNS)/corners/exit_status:
	@signoff sim signoff/liamash.toml model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) --out $(MODEL_RUNS)/corners; \
		status=$$?; mkdir -p $(@D); echo $$status > $@

sndr-amplitude: netlists layout model-corners
	$(PYTHON) -m liamash.model_runs amplitude --runs $(MODEL_RUNS)/corners --png doc/sndr_amplitude.png

model-spectrum: netlists layout model-corners
	$(PYTHON) -m liamash.model_runs spectrum --runs $(MODEL_RUNS)/corners --png doc/spectrum.png

# Each sample runs the block decks of the model bench with its own mismatch, about 2.5 CPU
# minutes. A sample whose SNDR misses its row makes signoff exit 1, so its status is kept and
# the table script fails on any missing sample.
code-mismatch: netlists layout
	@signoff sim signoff/liamash.toml model --corner tt --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
		--out $(MODEL_RUNS)/samples; \
		status=$$?; mkdir -p $(MODEL_RUNS)/samples; echo $$status > $(MODEL_RUNS)/samples/exit_status
	$(PYTHON) -m liamash.model_runs codes --runs $(MODEL_RUNS)/samples --samples $(MODEL_SAMPLES)
