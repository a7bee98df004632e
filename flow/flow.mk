# tx_digital on the kit's stock OpenROAD flow, routed and timed at the slow and fast libraries.
# It stays out of `make build`: sign-off runs the same script as the flow bench.
FLOW_BUILD = build/flow

.PHONY: flow
flow: venv
	$(PYTHON) flow/run_flow.py --out $(FLOW_BUILD)

# Port delays of the routed tx_digital at the slow, typical and fast libraries with no derate,
# which the wake bench gives its co-simulated logic. Run after `make flow`.
FLOW_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
FLOW_ODB = $(FLOW_BUILD)/work/results/ihp-sg13g2/tx_digital/base/5_route.odb

.PHONY: logic-delays
logic-delays:
	test -s $(FLOW_ODB)
	set -e; for corner in "slow slow_1p08V_125C 1.11" "typical typ_1p20V_25C 1.00" \
			"fast fast_1p32V_m40C 0.89"; do \
		set -- $$corner; name=$$1; library=$$2; scale=$$3; \
		echo "output_delays library $$name"; \
		FLOW_ODB=$(FLOW_ODB) FLOW_SDC=flow/tx_digital.sdc FLOW_SPEF=$(FLOW_BUILD)/delays_$$name.spef \
		FLOW_LIBERTY=$(FLOW_PLATFORM)/lib/sg13g2_stdcell_$$library.lib \
		FLOW_RCX_RULES=$(FLOW_PLATFORM)/rcx_patterns.rules FLOW_RC_SCALE=$$scale \
		openroad -no_init -no_splash -threads 1 -exit flow/output_delays.tcl \
			> $(FLOW_BUILD)/delays_$$name.log; \
		grep -v '^\[INFO' $(FLOW_BUILD)/delays_$$name.log; \
	done
