# real-number model at tt through the sign-off simulator, with its block parameters
.PHONY: model
model: build
	signoff sim signoff/inseries.toml model --corner tt

# bathtub of the model's far end at tt, from a model bench run of its own
BATHTUB_RUN = build/budget/model/spec/model/tt
.PHONY: bathtub
bathtub: build
	signoff sim signoff/inseries.toml model --corner tt --out build/budget/model
	$(PYTHON) model/bathtub.py $(BATHTUB_RUN)/link_samples.txt --png doc/bathtub_tt.png \
		--run "model bench at tt by signoff sim, $(BATHTUB_RUN), commit $$(git describe --always --dirty)"
