# mux4 layout, drawn by Magic from the kit's device generators, and its picture
PDK_ROOT ?= /opt/pdk
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout: build/layout/mux4.gds

# Magic goes on past an error in its script, so the GDS is removed first and must come back,
# and an error in the log fails the target.
build/layout/mux4.gds: layout/mux4.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/mux4.tcl \
		</dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@if grep -q "^Error" build/layout/magic.log; then cat build/layout/magic.log; exit 1; fi
	test -s $@

layout-png: build/layout/mux4.gds
	$(PYTHON_EXE) layout/png.py build/layout/mux4.gds doc/mux4_layout.png
