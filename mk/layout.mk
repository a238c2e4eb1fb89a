# drawn blocks: the retimer, written into build/layout/

PYTHON_EXE ?= python3
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout layout-png retimer-points wire-estimates
all: layout

layout: $(LAYOUT_BUILD)/retimer.gds $(LAYOUT_BUILD)/lvs/retimer.sp

$(LAYOUT_BUILD)/retimer.gds: $(ROOT)/layout/retimer.py $(ROOT)/ip/retimer.sp
	$(PYTHON_EXE) $(ROOT)/layout/retimer.py

# the schematic that LVS compares: the drawn block carries no wire estimates
$(LAYOUT_BUILD)/lvs/retimer.sp: $(ROOT)/ip/retimer.sp
	mkdir -p $(@D)
	grep -v '^cw_' $< > $@

# the committed picture in doc/
layout-png: $(ROOT)/layout/retimer.py $(ROOT)/ip/retimer.sp
	$(PYTHON_EXE) $(ROOT)/layout/retimer.py --png

# the arbiter's decision points on the extracted retimer, for the corner
# parameters of signoff/retimer.toml: make retimer-points CORNER=ss
retimer-points: layout
	signoff sim bench/drawn.toml retimer_points --corner $(CORNER)

# the schematic's cw_* estimates from the extracted block, after a change of the drawing
wire-estimates: layout
	signoff extract signoff/retimer.toml
	$(PYTHON_EXE) $(ROOT)/layout/wire_estimates.py
