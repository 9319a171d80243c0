# Real-number model: the tone, the sub-DAC full scales, long spectra and burst traffic on one
# parameter set, e.g. make model-spectrum PARAMETERS=tests/cases/model_nonideal.json

PYTHON ?= python3
MODEL_WORK := build/model_work
MODEL_RUNS := model-tone model-subdacs model-spectrum model-burst

.PHONY: $(MODEL_RUNS)

$(MODEL_RUNS):
	@test -n "$(PARAMETERS)" || { echo "$@ needs PARAMETERS=path of a model parameter JSON"; exit 1; }
	$(PYTHON) -m measure.model $(@:model-%=%) $(PARAMETERS) --folder $(MODEL_WORK)
