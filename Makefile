# MIKAL build and benches
SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all test clean
all:

-include mk/*.mk

clean:
	rm -rf $(BUILD)
