# inseries build and test entry points
PYTHON ?= build/venv/bin/python
VENV_PACKAGES = numpy scikit-rf matplotlib pytest pytest-xdist pyibis-ami
export TMPDIR ?= /tmp

.PHONY: all venv build test lane signoff clean
all: build

venv: build/venv/.done
build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install -q $(VENV_PACKAGES)
	touch $@

-include channel/channel.mk
-include rtl/rtl.mk
-include circuits/circuits.mk
-include benches/benches.mk
-include model/model.mk
-include layout/layout.mk
-include ibis/ibis.mk
-include flow/flow.mk
-include ibis/ami.mk

build: venv channel rtl driver layout ibis ami

test: build
	$(PYTHON) -m pytest -q -n auto tests

# lane at tt through the sign-off simulator, with its plots
LANE_TT = build/signoff/inseries.sim.lane/spec/lane/tt
# signoff sim exits non-zero while the model rows it prints stay unmeasured, so the lane's own
# bit count decides here.
lane: build
	-signoff sim signoff/inseries.toml lane --corner tt
	grep -q "^bit_errors = 0$$" $(LANE_TT)/command.log
	$(PYTHON) benches/plot_eye.py $(LANE_TT)/far_end.npz doc/eye_tt.png \
		--title "far-end eye at tt, schematic lane, extracted mux4, make lane"
	$(PYTHON) -m channel.plot build/channel/channel.s4p doc/channel_loss.png

signoff: build
	signoff run signoff/inseries.toml

clean:
	rm -rf build
