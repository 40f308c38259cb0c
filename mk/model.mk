# VERILOG-A MODEL
OPENVAF ?= openvaf
MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/faiqua_model.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/faiqua_model.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@

# TYPICAL PARAMETERS
# The logic bench runs the model's replica with the parameters of the model bench at tt,
# kept in the project so that the bench needs no kit simulation. make model-parameters
# writes them again from a new run.
MODEL_PARAMETERS := model/faiqua_parameters_tt.json
MODEL_PARAMETERS_RUN := build/signoff/model_parameters

.PHONY: model-parameters

model-parameters: model cosim extracted
	$(SIGNOFF) sim signoff/faiqua.toml model --corner tt --out $(MODEL_PARAMETERS_RUN)
	$(PYTHON) -m faiqua.model keep $(MODEL_PARAMETERS_RUN)/spec/model/tt/model_parameters.json \
	  $(MODEL_PARAMETERS) --source "make model-parameters: signoff sim of the model bench at tt"
