# LAYOUT
LAYOUT_DIR := build/layout
LAYOUT_CELLS := faiqua_capbank faiqua_opamp
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
LAYER_PROPERTIES ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout layout-png

layout:
	$(LAYOUT_PYTHON) layout/faiqua_layout.py --out $(LAYOUT_DIR) $(addprefix --cell ,$(LAYOUT_CELLS))

# PICTURE
layout-png: layout
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_capbank.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_capbank_layout.png
	$(KLAYOUT) -zz -r layout/faiqua_picture.py -rd gds=$(LAYOUT_DIR)/faiqua_opamp.gds \
	  -rd lyp=$(LAYER_PROPERTIES) -rd png=doc/faiqua_opamp_layout.png -rd size=600,460
