# readouts (C++17)

READOUT_BUILD := $(BUILD)/readout
READOUT_CXX ?= g++
READOUT_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
READOUT_HEADERS := $(wildcard $(ROOT)/readout/*.hpp)
SPUR_OBJECTS := $(addprefix $(READOUT_BUILD)/,waveform.o tone.o spur_readout.o)

.PHONY: readout readout-test
all: readout
test: readout-test

readout: $(READOUT_BUILD)/spur_readout $(READOUT_BUILD)/cycles

$(READOUT_BUILD)/spur_readout: $(SPUR_OBJECTS)
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -o $@ $^

$(READOUT_BUILD)/cycles: $(READOUT_BUILD)/cycles.o
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -o $@ $^

$(READOUT_BUILD)/%.o: $(ROOT)/readout/%.cpp $(READOUT_HEADERS)
	@mkdir -p $(@D)
	$(READOUT_CXX) $(READOUT_CXXFLAGS) -c -o $@ $<

readout-test: readout
	bash $(ROOT)/tests/readout/run.sh $(READOUT_BUILD)/spur_readout $(READOUT_BUILD)/test
	bash $(ROOT)/tests/readout/cycles.sh $(READOUT_BUILD)/cycles $(READOUT_BUILD)/test-cycles
