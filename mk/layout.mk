# LAYOUT
LAYOUT_DIR := build/layout
LAYOUT_CELLS := faiqua_bias faiqua_capbank faiqua_comparator faiqua_opamp
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
LAYER_PROPERTIES ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout extracted layout-png

layout:
	$(LAYOUT_PYTHON) layout/faiqua_layout.py --out $(LAYOUT_DIR) $(addprefix --cell ,$(LAYOUT_CELLS))

# NETLISTS FOR SIMULATION
# Magic's extraction of each drawn cell (signoff extract, from the cell's own configuration),
# with each device's fingers merged into one instance; signoff/faiqua.toml simulates these.
MERGED_DIR := build/merged

extracted: layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell; \
	  PYTHONPATH=. $(PYTHON) -m faiqua.extracted build/extracted/$$cell.spice $(MERGED_DIR)/$$cell.spice; \
	done

# PICTURE
layout-png: layout
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_capbank.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_capbank_layout.png
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_opamp.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_opamp_layout.png -rd size=600,460
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_bias.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_bias_layout.png -rd size=560,480
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_comparator.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_comparator_layout.png -rd size=420,440
