# Event-driven loop model around the Verilated logic (C++17). It links the
# small-signal loop of the readouts, which mk/readout.mk builds in build/readout.

MODEL_BUILD := $(BUILD)/model
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
MODEL_RTL := $(wildcard $(ROOT)/rtl/mikal_*.sv)
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATOR_ROOT = $(shell verilator --getenv VERILATOR_ROOT)
MODEL_VERILATED_LIBS := $(MODEL_VERILATED)/libVmikal_top.a $(MODEL_VERILATED)/libverilated.a
MODEL_HEADERS := $(wildcard $(ROOT)/model/*.hpp) $(ROOT)/readout/loop.hpp $(ROOT)/readout/parameters.hpp
MODEL_LIBRARY := $(addprefix $(MODEL_BUILD)/,params.o ring.o filter.o logic.o model.o cases.o logic_cases.o match_case.o) \
	$(addprefix $(BUILD)/readout/,loop.o parameters.o)
MODEL_LINK := $(MODEL_LIBRARY) $(MODEL_VERILATED_LIBS) -pthread

.PHONY: model model-test
all: model
test: model-test

# the spur and noise cases call the readout tools
model: $(MODEL_BUILD)/mikal_model readout

# Verilated mikal_top, built as two libraries at -O2
$(MODEL_VERILATED)/built: $(MODEL_RTL)
	rm -rf $(MODEL_VERILATED)
	mkdir -p $(MODEL_VERILATED)
	verilator --cc --top-module mikal_top --Mdir $(MODEL_VERILATED) $(MODEL_RTL) \
		> $(MODEL_BUILD)/verilator.log 2>&1 || (tail -20 $(MODEL_BUILD)/verilator.log; false)
	$(MAKE) -j2 -C $(MODEL_VERILATED) -f Vmikal_top.mk OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
		>> $(MODEL_BUILD)/verilator.log 2>&1 || (tail -20 $(MODEL_BUILD)/verilator.log; false)
	touch $@

$(MODEL_VERILATED_LIBS): $(MODEL_VERILATED)/built

$(MODEL_BUILD)/logic.o: $(ROOT)/model/logic.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)/built
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I$(MODEL_VERILATED) -isystem $(MODEL_VERILATOR_ROOT)/include \
		-isystem $(MODEL_VERILATOR_ROOT)/include/vltstd -c -o $@ $<

$(MODEL_BUILD)/%.o: $(ROOT)/model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I$(ROOT)/readout -c -o $@ $<

$(MODEL_BUILD)/mikal_model: $(MODEL_BUILD)/main.o $(MODEL_LIBRARY) $(MODEL_VERILATED)/built
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_LINK)

# tests
$(MODEL_BUILD)/model_test: $(ROOT)/tests/model/model_test.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS) $(MODEL_VERILATED)/built
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I$(ROOT)/model -I$(ROOT)/readout -o $@ $< $(MODEL_LINK)

model-test: $(MODEL_BUILD)/mikal_model $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test $(ROOT)/tests/cases/model/params_tt.txt
	bash $(ROOT)/tests/model/params.sh $(MODEL_BUILD)/mikal_model $(ROOT)/tests/cases/model $(MODEL_BUILD)/test-params
	bash $(ROOT)/tests/model/match.sh $(MODEL_BUILD)/mikal_model $(ROOT)/tests/cases/model/params_tt.txt \
		$(MODEL_BUILD)/test-match
