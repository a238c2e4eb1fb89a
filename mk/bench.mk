# Benches, one at one corner: make bench-vco CORNER=ss

CORNER ?= tt
SIGNOFF_BENCHES := vco drift bias filter_ac model loop dac
BLOCK_BENCHES := divider retimer pump opamp outbuf

.PHONY: loop $(addprefix bench-,$(SIGNOFF_BENCHES) $(BLOCK_BENCHES))

# main job: the transistor loop at tt
loop: all
	signoff sim signoff/mikal.toml loop --corner tt

$(addprefix bench-,$(SIGNOFF_BENCHES)): bench-%: all
	signoff sim signoff/mikal.toml $* --corner $(CORNER)

# full block sweeps, longer than CI allows
$(addprefix bench-,$(BLOCK_BENCHES)): bench-%: all
	signoff sim bench/blocks.toml $* --corner $(CORNER)

# each block's shortest bench at one crossing: make crossing-bias CROSSING=ss_cold
CROSSING ?= ss_cold
CROSSING_BENCHES := vco drift bias filter_ac divider retimer pump opamp outbuf
.PHONY: $(addprefix crossing-,$(CROSSING_BENCHES))

$(addprefix crossing-,$(CROSSING_BENCHES)): crossing-%: all
	signoff sim bench/crossings.toml $* --corner $(CROSSING)

# the logic bench has no corner
.PHONY: bench-logic
bench-logic: all
	signoff sim signoff/mikal.toml logic
