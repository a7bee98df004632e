# tx_digital on the kit's stock OpenROAD flow, routed and timed at the slow and fast libraries.
# It stays out of `make build`: sign-off runs the same script as the flow bench.
FLOW_BUILD = build/flow

.PHONY: flow
flow: venv
	$(PYTHON) flow/run_flow.py --out $(FLOW_BUILD)
