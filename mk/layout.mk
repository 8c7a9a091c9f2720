MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/liamash_int1.gds
LVS_NETLISTS := $(CELLS:%=build/xschem_lvs/%.spice)

.PHONY: layout layout-png lvs-netlists

all: layout

layout: $(LAYOUT_GDS) lvs-netlists build/lvs/liamash_int1.spice

$(LAYOUT_GDS): layout/liamash_int1.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/liamash_int1.log 2>&1
	@test -s $@

lvs-netlists: $(LVS_NETLISTS)

# the LVS view leaves out the wire loads marked lvs_ignore and keeps everything else
build/xschem_lvs/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@

# the integrator's schematic for the layout checks, with the LVS views of its leaf cells
INT1_LEAVES := liamash_ota liamash_tg liamash_dacdrv

build/lvs/liamash_int1.spice: spice/liamash_int1.spice $(INT1_LEAVES:%=build/xschem_lvs/%.spice)
	@mkdir -p $(@D)
	cat $^ >$@

layout-png: doc/liamash_int1_layout.png

doc/liamash_int1_layout.png: $(LAYOUT_GDS) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@
