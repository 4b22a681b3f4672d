# DRAWN CORE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# The GDS fixes and the pictures need KLayout's Python module, which comes with the Python
# that PYTHON_EXE names.
define need_klayout_python
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: it must name the Python that has the klayout module"; exit 1; }
endef
LAYOUTS := build/layout/logpair.gds build/layout/wlr.gds

.PHONY: layout

layout: $(LAYOUTS)

# Magic in batch returns 0 even when the script stops on an error, and reports
# some faults only as "problems" in its log while it writes the GDS, so the
# recipe checks both.
define magic_gds
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > $(@:.gds=.log) 2>&1 || { cat $(@:.gds=.log); exit 1; }
	@test -s $@ || { cat $(@:.gds=.log); echo "no GDS from $<"; exit 1; }
	@! grep -q "problems occurred" $(@:.gds=.log) || { grep "problems occurred" $(@:.gds=.log); rm -f $@; exit 1; }
endef

build/layout/%.gds: layout/%.tcl
	$(magic_gds)

# Magic writes rhigh without its EXTBlock and nSD, so both are added to the GDS.
build/layout/wlr.gds: layout/wlr.tcl layout/rhigh_marks.py
	$(need_klayout_python)
	$(magic_gds)
	$(KLAYOUT_PYTHON) layout/rhigh_marks.py $@

# LAYOUT PICTURES
.PHONY: layout-picture

layout-picture: build/layout/logpair.gds build/layout/wlr.gds
	$(need_klayout_python)
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/logpair.gds doc/layout/logpair.png
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/wlr.gds doc/layout/wlr.png
