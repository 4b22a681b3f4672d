# DRAWN CORE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUTS := build/layout/logpair.gds build/layout/wlr.gds

.PHONY: layout

layout: $(LAYOUTS)

# Magic in batch returns 0 even when the script stops on an error, so the
# target checks that the script ran to its GDS.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no GDS from $<"; exit 1; }

# Magic writes rhigh without its EXTBlock and nSD, so both are added to the GDS.
# Magic reports some faults only as "problems" in its log while it writes the
# GDS, so those stop the build too.
build/layout/wlr.gds: layout/wlr.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/wlr.log 2>&1 || { cat build/layout/wlr.log; exit 1; }
	@test -s $@ || { cat build/layout/wlr.log; echo "no GDS from $<"; exit 1; }
	@! grep -q "problems occurred" build/layout/wlr.log || { grep "problems occurred" build/layout/wlr.log; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py $@

# LAYOUT PICTURES
.PHONY: layout-picture

layout-picture: build/layout/logpair.gds build/layout/wlr.gds
	$(KLAYOUT_PYTHON) layout/logpair_png.py build/layout/logpair.gds doc/layout/logpair.png
	$(KLAYOUT_PYTHON) layout/wlr_png.py build/layout/wlr.gds doc/layout/wlr.png
