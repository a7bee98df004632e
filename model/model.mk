# real-number model at tt through the sign-off simulator, with its block parameters
.PHONY: model
model: build
	signoff sim signoff/inseries.toml model --corner tt
