# IBIS tables from the driver at tt, ss and ff, and the .ibs beside the AMI model
IBIS_DIR = build/ibis
IBIS_RUNS = $(IBIS_DIR)/corners
IBIS_JOBS ?= 3
IBIS_TABLES = $(IBIS_RUNS)/spec/ibis/$(1)/ibis_tables.json
IBIS_INPUTS = $(wildcard circuits/*.sp model/*.sv rtl/*.sv benches/*.sp) circuits/driver_netlist.py \
	benches/lane.py benches/model.py benches/calibrate.py benches/measure.py benches/stimulus.py \
	model/cal.py model/link.py signoff/inseries.limits.toml ibis/ibis_bench.py ibis/ibis_writer.py

.PHONY: ibis

ibis: $(IBIS_DIR)/inseries.ibs

# One signoff sim runs the three corners side by side, each with its own model run for the codes.
$(IBIS_DIR)/inseries.ibs: $(IBIS_INPUTS) | venv channel rtl driver layout
	signoff sim signoff/inseries.toml ibis --corner tt,ss,ff -j $(IBIS_JOBS) --out $(IBIS_RUNS)
	$(PYTHON) ibis/ibis_writer.py --typ $(call IBIS_TABLES,tt) --min $(call IBIS_TABLES,ss) \
		--max $(call IBIS_TABLES,ff) -o $@
