# behavioural loop around the loop logic

BEHAVIOURAL_BUILD := $(BUILD)/behavioural

.PHONY: behavioural

behavioural: readout cosim
	bash $(ROOT)/bench/behavioural/loop.sh $(ROOT) $(BEHAVIOURAL_BUILD)
