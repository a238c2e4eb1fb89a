# Logic bench's listed misses: the matcher's known answers and a planted worse figure

.PHONY: logic-test
test: logic-test

logic-test: $(BUILD)/model/mikal_model
	bash $(ROOT)/tests/logic/misses.sh $(ROOT)/bench/logic/misses.awk $(BUILD)/logic-test/misses
	bash $(ROOT)/tests/logic/worse_figure.sh $(ROOT) $(BUILD)/logic-test/worse_figure
