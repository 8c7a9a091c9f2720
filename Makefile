XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
BENCH ?= ota
CORNER ?= tt

.PHONY: all netlists main bench zero-code test pytest signoff clean

all: netlists logic-vvp

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@

include $(wildcard mk/*.mk)

# whole core at the typical corner, printing its SNDR, then the model's SNDR at the same corner
main: all
	signoff sim signoff/liamash.toml sine --corner tt --out build/signoff/main-sine
	signoff sim signoff/liamash.toml model --corner tt --out build/signoff/main-model

# one bench at one corner while designing
bench: all
	signoff sim signoff/liamash.toml $(BENCH) --corner $(CORNER)

# zero code of the test mode (tm = 01), ideally 0
# signoff exits 1 here, since the gain row has no figure in mode 01, so the code line decides
zero-code: all
	-signoff sim signoff/liamash.toml testmode --corner $(CORNER) --at tm_code=1 --out build/signoff/zero-code
	@grep -h '^code = ' build/signoff/zero-code/spec/testmode/*/post.log || { echo "zero-code: no code was read"; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
