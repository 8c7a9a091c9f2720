SCHEMATIC_PNGS := doc/liamash_ota.png doc/liamash_comparator.png

.PHONY: schematic-png

schematic-png: $(SCHEMATIC_PNGS)

# xschem draws only on a display, so the export runs under Xvfb; the margin is trimmed and the colours cut to a palette to keep each file small
$(SCHEMATIC_PNGS): doc/%.png: cells/%.sch
	@mkdir -p $(HOME)/.xschem
	@rm -f $@
	xvfb-run -a -s '-screen 0 3400x2400x24' xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0; set initial_geometry 3000x1900' --png --plotfile $(abspath $@) -q $<
	@test -s $@
	convert $@ -trim +repage -bordercolor white -border 20 -colors 64 PNG8:$@
