# readouts (C++17)

READOUT_BUILD := $(BUILD)/readout
READOUT_CXX ?= g++
READOUT_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
READOUT_HEADERS := $(wildcard $(ROOT)/readout/*.hpp)
READOUT_LIBRARY := $(addprefix $(READOUT_BUILD)/,waveform.o tone.o spectrum.o phase_noise.o parameters.o loop.o command_line.o)
READOUT_TOOLS := $(addprefix $(READOUT_BUILD)/,spur_readout spur_search jitter_integrate jitter_budget cycles kicks)

.PHONY: readout readout-test
all: readout
test: readout-test

readout: $(READOUT_TOOLS)

$(READOUT_BUILD)/spur_readout $(READOUT_BUILD)/spur_search $(READOUT_BUILD)/jitter_integrate $(READOUT_BUILD)/jitter_budget: \
		$(READOUT_BUILD)/%: $(READOUT_BUILD)/%.o $(READOUT_LIBRARY)
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -o $@ $^

$(READOUT_BUILD)/cycles: $(READOUT_BUILD)/cycles.o
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -o $@ $^

$(READOUT_BUILD)/kicks: $(READOUT_BUILD)/kicks.o $(READOUT_BUILD)/command_line.o
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -o $@ $^

$(READOUT_BUILD)/%.o: $(ROOT)/readout/%.cpp $(READOUT_HEADERS)
	@mkdir -p $(@D)
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -c -o $@ $<

$(READOUT_BUILD)/spectrum_test: $(ROOT)/tests/readout/spectrum_test.cpp $(READOUT_LIBRARY) $(READOUT_HEADERS)
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -I$(ROOT)/readout -o $@ $< $(READOUT_LIBRARY)

readout-test: readout $(READOUT_BUILD)/spectrum_test
	bash $(ROOT)/tests/readout/run.sh $(READOUT_BUILD)/spur_readout $(READOUT_BUILD)/test
	bash $(ROOT)/tests/readout/cycles.sh $(READOUT_BUILD)/cycles $(READOUT_BUILD)/test-cycles
	$(READOUT_BUILD)/spectrum_test
	bash $(ROOT)/tests/readout/spurs.sh $(READOUT_BUILD)/spur_search $(READOUT_BUILD)/test-spurs
	bash $(ROOT)/tests/readout/kicks.sh $(READOUT_BUILD)/kicks $(READOUT_BUILD)/test-kicks
	bash $(ROOT)/tests/readout/jitter.sh $(READOUT_BUILD) $(ROOT)/tests/cases/readout $(READOUT_BUILD)/test-jitter
