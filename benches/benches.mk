# lane bench on the behavioural stand-ins, and the far-end eye plot
LANE_STANDIN_DIR = build/lane_standin
EYE_DATA ?= $(LANE_STANDIN_DIR)/far_end.npz
EYE_PNG ?= $(LANE_STANDIN_DIR)/eye.png

.PHONY: lane-standin lane-eye

lane-standin: venv
	$(PYTHON) benches/lane.py --cells benches/standin/cells.sp \
		--header tests/cases/lane_standin_header.sp \
		--channel benches/standin/channel.sp --codes 16 16 --dir $(LANE_STANDIN_DIR)

lane-eye: venv
	$(PYTHON) benches/plot_eye.py $(EYE_DATA) $(EYE_PNG)

# block benches at the crossed corners, nominal, outside CI (doc/notes/crossed-corners.md)
CROSSED_CONFIG = benches/crossed/crossed.toml
CROSSED_DIR ?= build/crossed
CROSSED_CORNERS ?= ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs
CROSSED_BENCHES ?= ckbuf ckdiv ckmon retime mux4 predrv replica_sweep slice_rv pad_cap driver_cap \
	cal_opamp_unity cal_loop cal_integ cal_cmp imped model
CROSSED_LANE_CORNERS ?= ss_cold,ff_hot_low

.PHONY: crossed crossed-lane

crossed: build
	signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j 3 --out $(CROSSED_DIR)

crossed-lane: build
	signoff sim $(CROSSED_CONFIG) lane --corner $(CROSSED_LANE_CORNERS) -j 2 --out $(CROSSED_DIR)-lane

# the trim at ff, 1.26 V, 125 C with 20 mismatch samples, for the verify frame's flags, outside
# CI (doc/notes/cal-verify-repeat.md)
CROSSED_VERIFY_DIR ?= build/crossed-verify

.PHONY: crossed-verify

crossed-verify: build
	signoff sim $(CROSSED_CONFIG) imped --corner ff_hot --samples 20 -j 4 --out $(CROSSED_VERIFY_DIR)

# wake bench at tt and ff, printed figures outside CI (doc/notes/wake-bench.md)
WAKE_CORNERS_DIR ?= build/wake-corners

.PHONY: wake-corners

wake-corners: build
	signoff sim signoff/inseries.toml wake --corner tt,ff -j 2 --out $(WAKE_CORNERS_DIR)

# replica codes against time from the transistor trim at tt, plotted (doc/calibration_trace.png)
CAL_TRACE_DIR ?= build/caltrace
CAL_TRACE_PNG ?= doc/calibration_trace.png
CAL_TRACE_RUN = signoff sim signoff/inseries.toml imped --corner tt --samples 0

.PHONY: cal-trace

cal-trace: venv rtl layout
	$(CAL_TRACE_RUN) --out $(CAL_TRACE_DIR)
	$(PYTHON) benches/plot_cal_trace.py $(CAL_TRACE_DIR)/spec/imped/tt/cal_trace.txt \
		$(CAL_TRACE_PNG) --run "$(CAL_TRACE_RUN), commit $$(git describe --always --dirty 2>/dev/null || echo unknown)"
